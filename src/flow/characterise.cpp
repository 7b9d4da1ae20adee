// =============================================================================
// characterise.cpp  Cells at one corner, from netlist to Liberty
// =============================================================================
#include "flow/characterise.hpp"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <chrono>
#include <exception>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <memory>
#include <mutex>
#include <optional>
#include <sstream>
#include <thread>

#include <toml++/toml.hpp>

#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/extract.hpp"
#include "csm/logic.hpp"
#include "csm/pin_capacitance.hpp"
#include "csm/structure.hpp"
#include "csm/transient.hpp"
#include "flow/misses.hpp"
#include "kit/header.hpp"
#include "liberty/writer.hpp"
#include "timing/nldm.hpp"
#include "verify/compare.hpp"

namespace isocsm::flow {

namespace fs = std::filesystem;

namespace {

// -----------------------------------------------------------------------------
// Configuration files
// -----------------------------------------------------------------------------

toml::table parse_toml(const fs::path& path)
{
    try {
        return toml::parse_file(path.string());
    } catch (const toml::parse_error& error) {
        std::ostringstream text;
        text << path.string() << ":" << error.source().begin.line << ": " << error.description();
        throw Error(text.str());
    }
}

double number_in(const toml::table& table, const char* key, const fs::path& file)
{
    if (auto value = table[key].value<double>())
        return *value;
    throw Error(file.string() + ": corner without a numeric " + key);
}

// Visits a configuration file after the files that it includes, which are
// named relative to the project root
using Visitor = std::function<void(const fs::path& file, const toml::table& table)>;

void walk_config(const fs::path& root, const fs::path& file, const Visitor& visit, int depth)
{
    if (depth > 8)
        throw Error(file.string() + ": includes nest too deep");
    auto table = parse_toml(root / file);

    if (auto include = table["include"]) {
        std::vector<std::string> names;
        if (auto one = include.value<std::string>())
            names.push_back(*one);
        else if (auto list = include.as_array())
            for (const auto& item : *list)
                names.push_back(item.value<std::string>().value_or(""));
        else
            throw Error(file.string() + ": include is neither a file name nor a list of them");
        for (const auto& name : names) {
            if (name.empty())
                throw Error(file.string() + ": include is not a file name");
            walk_config(root, name, visit, depth + 1);
        }
    }
    visit(file, table);
}

void collect_corners(const fs::path& file, const toml::table& table, std::map<std::string, CornerRequest>& corners,
                     std::map<std::string, bool>& checks)
{
    if (auto list = table["corner"].as_array()) {
        for (const auto& item : *list) {
            const auto* entry = item.as_table();
            auto name = entry ? (*entry)["name"].value<std::string>() : std::nullopt;
            if (!name)
                throw Error(file.string() + ": a [[corner]] has no name");
            if ((*entry)["process"]) {
                CornerRequest request;
                request.name = *name;
                request.process = (*entry)["process"].value_or(std::string());
                request.vdd = number_in(*entry, "vdd", file);
                request.temp = number_in(*entry, "temp", file);
                corners[*name] = request;
            }
            if (auto libs = (*entry)["lib"].as_array())
                for (const auto& lib : *libs)
                    if (lib.value_or(std::string()).rfind("build/check/", 0) == 0)
                        checks[*name] = true;
        }
    }
}

// Smallest value of a [limits] key over the files; a value that is not a
// positive number is an Error even where another file holds a smaller one
void collect_limit(const fs::path& file, const toml::table& table, const char* key, std::optional<double>& least)
{
    auto limits = table["limits"];
    if (!limits)
        return;
    if (!limits.as_table())
        throw Error(file.string() + ": limits is not a table");
    auto entry = limits[key];
    if (!entry)
        return;
    auto value = entry.value<double>();
    if (!value || !std::isfinite(*value) || !(*value > 0))
        throw Error(file.string() + ": [limits] " + key + " is not a positive number");
    if (!least || *value < *least)
        least = *value;
}

// -----------------------------------------------------------------------------
// Work pool
// -----------------------------------------------------------------------------

// Runs body(i) for every index on jobs threads; the exception of each index
// is kept, never rethrown
std::vector<std::exception_ptr> parallel(std::size_t count, int jobs, const std::function<void(std::size_t)>& body)
{
    std::vector<std::exception_ptr> failures(count);
    std::atomic<std::size_t> next{0};
    auto worker = [&] {
        for (std::size_t i = next++; i < count; i = next++) {
            try {
                body(i);
            } catch (...) {
                failures[i] = std::current_exception();
            }
        }
    };
    std::vector<std::thread> threads;
    std::size_t workers = std::min<std::size_t>(std::max(jobs, 1), std::max<std::size_t>(count, 1));
    for (std::size_t k = 0; k < workers; ++k)
        threads.emplace_back(worker);
    for (auto& thread : threads)
        thread.join();
    return failures;
}

std::string message_of(const std::exception_ptr& failure)
{
    try {
        std::rethrow_exception(failure);
    } catch (const std::exception& error) {
        return error.what();
    } catch (...) {
        return "unknown failure";
    }
}

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// -----------------------------------------------------------------------------
// Cell state through the flow
// -----------------------------------------------------------------------------

struct ModelJob {
    std::size_t cell = 0;          // index into the cell list
    csm::ArcState arc;
    csm::Stage stage;
    std::string sense;             // of the input
    bool positive = false;         // output follows the input
    kit::Grid grid;                // the kit cell's own grid of this arc
    csm::Model model;
    timing::ArcTables rise, fall;  // output rising and falling
};

struct CellWork {
    std::string name;
    std::string family, output;
    csm::Setup setup;
    csm::Logic logic;
    std::map<std::string, csm::PinCapacitance> pins;
    std::string miss;              // empty while the cell passes
    double extract_seconds = 0;
};

// Table entry at a grid point that the refinement kept
timing::Point table_point(const timing::ArcTables& tables, double slew, double load)
{
    auto index = [](const std::vector<double>& axis, double value, const char* name) {
        for (std::size_t i = 0; i < axis.size(); ++i)
            if (std::abs(axis[i] - value) <= 1e-9 * std::abs(value))
                return i;
        throw Error(std::string("the timed table lost its kit ") + name + " point");
    };
    std::size_t s = index(tables.delay.slews, slew, "slew"), l = index(tables.delay.loads, load, "load");
    return {tables.delay.values.at(s).at(l), tables.transition.values.at(s).at(l)};
}

std::string kind_of(const std::string& cell)
{
    return cell.substr(0, cell.find('_'));
}

}  // namespace

// -----------------------------------------------------------------------------
// Corners and cells
// -----------------------------------------------------------------------------

std::vector<CornerRequest> corners_of_config(const fs::path& root, const fs::path& config)
{
    std::map<std::string, CornerRequest> corners;
    std::map<std::string, bool> checks;
    walk_config(
        root, config,
        [&](const fs::path& file, const toml::table& table) { collect_corners(file, table, corners, checks); }, 0);
    std::vector<CornerRequest> list;
    for (auto& [name, request] : corners) {
        request.against_kit = checks.count(name) > 0;
        list.push_back(request);
    }
    if (list.empty())
        throw Error(config.string() + ": no corner with process, vdd and temp");
    return list;
}

verify::ArcBound arc_bound_of_config(const fs::path& root, const fs::path& config)
{
    std::optional<double> percent, picoseconds;
    walk_config(
        root, config,
        [&](const fs::path& file, const toml::table& table) {
            collect_limit(file, table, "arc_error_pct", percent);
            collect_limit(file, table, "arc_error_ps", picoseconds);
        },
        0);
    if (!percent || !picoseconds)
        throw Error(config.string() + ": no [limits] " + (percent ? "arc_error_ps" : "arc_error_pct") +
                    " in the configuration or its includes");
    return {*percent / 100, *picoseconds * 1e-12};
}

std::vector<CornerRequest> default_corners(const fs::path& root)
{
    fs::path file = "cells/corners.toml";
    auto table = parse_toml(root / file);
    std::vector<CornerRequest> list;
    if (auto corners = table["corner"].as_array()) {
        for (const auto& item : *corners) {
            const auto& entry = *item.as_table();
            CornerRequest request;
            request.process = entry["process"].value_or(std::string());
            request.vdd = number_in(entry, "vdd", file);
            request.temp = number_in(entry, "temp", file);
            request.against_kit = entry["against_kit"].value_or(false);
            list.push_back(request);
        }
    }
    if (list.empty())
        throw Error(file.string() + ": no [[corner]]");
    return list;
}

std::vector<std::string> default_cells(const fs::path& root)
{
    auto table = parse_toml(root / "cells/cells.toml");
    std::vector<std::string> cells;
    if (auto list = table["default"]["cells"].as_array())
        for (const auto& item : *list)
            cells.push_back(item.value_or(std::string()));
    if (cells.empty())
        throw Error("cells/cells.toml: no [default] cells");
    return cells;
}

// -----------------------------------------------------------------------------
// Characterisation
// -----------------------------------------------------------------------------

GridPoint slowest_lightest(const kit::Grid& grid)
{
    if (grid.slews.empty() || grid.loads.empty())
        throw Error("empty kit grid");
    return {*std::max_element(grid.slews.begin(), grid.slews.end()),
            *std::min_element(grid.loads.begin(), grid.loads.end())};
}

int characterise(const corner::Corner& corner, const Options& options)
{
    auto start = std::chrono::steady_clock::now();
    verify::check_bound(options.arc_bound);
    auto kit = kit::KitPaths::from_environment();
    fs::path build = options.root / "build";
    spice::RunOptions run;
    run.cache_root = build / "cache";
    run.jobs = 1;
    run.progress = false;
    auto kinds = parse_toml(options.root / "cells/cells.toml");

    // This run's cells replace the corner's rows of both records before any
    // work, so that a run that stops half way leaves no misses of an older run
    std::vector<CellRecord> attempted, misses;
    for (const auto& name : options.cells)
        attempted.push_back({corner.name(), name, ""});
    replace_records(build / "attempted.txt", Record::attempted, corner.name(), attempted);
    replace_records(build / "misses.txt", Record::misses, corner.name(), {});

    // cells, logic and CSM nodes
    std::vector<CellWork> cells;
    std::vector<ModelJob> jobs;
    kit::Header header;
    bool have_header = false;
    for (const auto& name : options.cells) {
        CellWork cell;
        cell.name = name;
        try {
            auto kind = kinds["kind"][kind_of(name)];
            cell.family = kind["family"].value_or(std::string());
            cell.output = kind["output"].value_or(std::string());
            if (cell.family.empty() || cell.output.empty())
                throw Error("cells/cells.toml has no kind " + kind_of(name));

            auto flavour = kit::flavour_of(name);
            auto kit_file = kit::kit_library(kit, cell.family, flavour, corner.kit_check ? corner.process : "tt");
            auto library = kit::read_liberty(kit_file);
            if (!have_header) {
                header = kit::read_header(library);
                have_header = true;
            }

            cell.setup = csm::make_setup(kit, name, corner.name(), corner.process, corner.vdd, corner.temp, build, run);
            cell.logic = csm::derive_logic(cell.setup, cell.output);
            auto view = kit::flatten(read_text(cell.setup.netlist_file), name);

            for (const auto& arc : cell.logic.arcs) {
                if (arc.states.size() != 1)
                    throw Error("input " + arc.input + " has " + std::to_string(arc.states.size())
                                + " sensitising side states; arcs of several states are not built");
                ModelJob job;
                job.cell = cells.size();
                job.arc = csm::ArcState{arc.input, cell.output, arc.states.front().levels};
                job.stage = csm::derive_stage(view, arc.input, cell.output, job.arc.side);
                job.sense = arc.sense;
                job.positive = arc.states.front().positive;
                job.grid = kit::kit_grid(library, name, arc.input);
                jobs.push_back(std::move(job));
            }
        } catch (const std::exception& error) {
            cell.miss = error.what();
        }
        cells.push_back(std::move(cell));
    }
    if (!have_header) {
        for (const auto& cell : cells)
            misses.push_back({corner.name(), cell.name, cell.miss});
        replace_records(build / "misses.txt", Record::misses, corner.name(), misses);
        throw Error("no kit library could be read for any cell at " + corner.name());
    }

    auto fail = [&](std::size_t cell, const std::string& why) {
        static std::mutex lock;
        std::lock_guard<std::mutex> guard(lock);
        if (cells[cell].miss.empty())
            cells[cell].miss = why;
    };
    auto live = [&](const ModelJob& job) { return cells[job.cell].miss.empty(); };

    // current and capacitance tables, one session each
    auto extract_start = std::chrono::steady_clock::now();
    std::vector<spice::Deck> decks;
    for (const auto& job : jobs) {
        const auto& setup = cells[job.cell].setup;
        decks.push_back(live(job) ? csm::current_deck(setup, job.arc, job.stage) : spice::Deck{});
        decks.push_back(live(job) ? csm::capacitance_deck(setup, job.arc, job.stage) : spice::Deck{});
    }
    std::vector<spice::Result> results(decks.size());
    auto failures = parallel(decks.size(), options.jobs, [&](std::size_t i) {
        if (live(jobs[i / 2]))
            results[i] = spice::run(decks[i], run);
    });
    for (std::size_t i = 0; i < decks.size(); ++i)
        if (failures[i])
            fail(jobs[i / 2].cell, message_of(failures[i]));
    for (auto& job : jobs) {
        if (!live(job))
            continue;
        std::size_t i = &job - jobs.data();
        try {
            job.model = csm::assemble(cells[job.cell].setup, job.arc, job.stage, results[2 * i], results[2 * i + 1]);
            csm::save_model(job.model, build / "models" / corner.name() / job.model.cell / (job.arc.label() + ".json"));
        } catch (const std::exception& error) {
            fail(job.cell, error.what());
        }
    }
    double extract_seconds = seconds_since(extract_start);
    results.clear();

    // trajectory check at the slowest input and lightest load, both edges
    auto trajectory_start = std::chrono::steady_clock::now();
    struct Trajectory {
        std::size_t job;
        csm::Edge edge;
        double load;
    };
    std::vector<Trajectory> trajectories;
    for (std::size_t j = 0; j < jobs.size(); ++j) {
        if (!live(jobs[j]))
            continue;
        auto point = slowest_lightest(jobs[j].grid);
        double slew = point.slew * header.time_scale;
        double load = point.load * header.capacitance_scale;
        for (bool rising : {true, false}) {
            auto ramp = timing::ramp_for(slew, rising, header);
            trajectories.push_back({j, csm::Edge{rising, ramp.start, ramp.duration}, load});
        }
    }
    failures = parallel(trajectories.size(), options.jobs, [&](std::size_t i) {
        const auto& trajectory = trajectories[i];
        const auto& job = jobs[trajectory.job];
        auto report = csm::check_trajectory(cells[job.cell].setup, job.arc, job.stage, job.model, trajectory.edge,
                                            trajectory.load);
        std::string edge = trajectory.edge.rising ? " input rising " : " input falling ";
        std::cerr << corner.name() << " " << job.model.cell << " " << job.arc.label() << edge << report.describe()
                  << "\n";
        if (!report.pass())
            throw Error(job.arc.label() + edge + report.describe());
    });
    for (std::size_t i = 0; i < trajectories.size(); ++i)
        if (failures[i])
            fail(jobs[trajectories[i].job].cell, message_of(failures[i]));
    double trajectory_seconds = seconds_since(trajectory_start);

    // pin capacitance of every input, at its own side state
    struct Pin {
        std::size_t cell;
        csm::ArcState arc;
        spice::Deck deck;
    };
    std::vector<Pin> pins;
    for (const auto& job : jobs)
        if (live(job))
            pins.push_back({job.cell, job.arc, csm::pin_capacitance_deck(cells[job.cell].setup, job.arc)});
    failures = parallel(pins.size(), options.jobs, [&](std::size_t i) {
        auto& cell = cells[pins[i].cell];
        auto capacitance = csm::pin_capacitance(spice::run(pins[i].deck, run), cell.setup.vdd,
                                                cell.name + " pin " + pins[i].arc.input);
        static std::mutex lock;
        std::lock_guard<std::mutex> guard(lock);
        cell.pins[pins[i].arc.input] = capacitance;
    });
    for (std::size_t i = 0; i < pins.size(); ++i)
        if (failures[i])
            fail(pins[i].cell, message_of(failures[i]));

    // NLDM tables on the kit grid with refinement
    auto timing_start = std::chrono::steady_clock::now();
    std::vector<std::pair<std::size_t, bool>> tables;
    for (std::size_t j = 0; j < jobs.size(); ++j)
        if (live(jobs[j]))
            for (bool output_rising : {true, false})
                tables.emplace_back(j, output_rising);
    failures = parallel(tables.size(), options.jobs, [&](std::size_t i) {
        auto& job = jobs[tables[i].first];
        bool output_rising = tables[i].second;
        if (!live(job))
            return;
        std::vector<double> slews, loads;
        for (double slew : job.grid.slews)
            slews.push_back(slew * header.time_scale);
        for (double load : job.grid.loads)
            loads.push_back(load * header.capacitance_scale);
        bool input_rising = job.positive == output_rising;
        timing::Timer timer = [&](double slew, double load) {
            return timing::time_point(job.model, input_rising, output_rising, slew, load, header);
        };
        try {
            auto tables = timing::time_arc(timer, output_rising, slews, loads);
            (output_rising ? job.rise : job.fall) = std::move(tables);
        } catch (const std::exception& error) {
            throw Error(job.arc.label() + (output_rising ? " output rising: " : " output falling: ") + error.what());
        }
    });
    for (std::size_t i = 0; i < tables.size(); ++i)
        if (failures[i])
            fail(jobs[tables[i].first].cell, message_of(failures[i]));
    double timing_seconds = seconds_since(timing_start);

    // CSM tables against transistor-level runs: every slew at the lightest
    // load and the two slew extremes at the heaviest load, both output edges
    auto check_start = std::chrono::steady_clock::now();
    struct Check {
        std::size_t job;
        bool output_rising;
        std::size_t slew, load;  // grid indices
        spice::Deck deck;
        verify::Comparison comparison;
    };
    std::vector<Check> checks;
    for (std::size_t j = 0; j < jobs.size(); ++j) {
        if (!live(jobs[j]))
            continue;
        const auto& grid = jobs[j].grid;
        std::size_t last_slew = grid.slews.size() - 1, last_load = grid.loads.size() - 1;
        std::vector<std::pair<std::size_t, std::size_t>> points;
        for (std::size_t s = 0; s <= last_slew; ++s)
            points.emplace_back(s, 0);
        points.emplace_back(0, last_load);
        points.emplace_back(last_slew, last_load);
        for (bool output_rising : {true, false})
            for (auto [s, l] : points) {
                bool input_rising = jobs[j].positive == output_rising;
                double slew = grid.slews[s] * header.time_scale, load = grid.loads[l] * header.capacitance_scale;
                auto expected = table_point(output_rising ? jobs[j].rise : jobs[j].fall, slew, load);
                checks.push_back({j, output_rising, s, l,
                                  verify::transistor_deck(cells[jobs[j].cell].setup, jobs[j].arc, jobs[j].stage,
                                                          input_rising, slew, load, header, expected),
                                  {}});
            }
    }
    failures = parallel(checks.size(), options.jobs, [&](std::size_t i) {
        auto& check = checks[i];
        const auto& job = jobs[check.job];
        bool input_rising = job.positive == check.output_rising;
        auto spice_point = verify::transistor_point(spice::run(check.deck, run), job.arc, job.stage, input_rising,
                                                    check.output_rising, cells[job.cell].setup.vdd, header);
        const auto& tables = check.output_rising ? job.rise : job.fall;
        double slew = job.grid.slews[check.slew] * header.time_scale;
        double load = job.grid.loads[check.load] * header.capacitance_scale;
        check.comparison = verify::compare(table_point(tables, slew, load), spice_point, slew, load, check.output_rising,
                                           options.arc_bound);
    });
    fs::create_directories(build / "verify");
    std::ofstream check_report(build / "verify" / (corner.name() + ".txt"));
    for (std::size_t i = 0; i < checks.size(); ++i) {
        const auto& check = checks[i];
        const auto& job = jobs[check.job];
        if (failures[i]) {
            fail(job.cell, message_of(failures[i]));
            continue;
        }
        check_report << job.model.cell << " " << job.arc.label() << " " << check.comparison.describe() << "\n";
        if (!check.comparison.pass())
            fail(job.cell, job.arc.label() + " misses the arc bound against transistors: " + check.comparison.describe());
    }
    double check_seconds = seconds_since(check_start);

    // Liberty
    std::vector<std::string> fragments;
    int left_out = 0;
    for (std::size_t c = 0; c < cells.size(); ++c) {
        auto& cell = cells[c];
        if (cell.miss.empty()) {
            try {
                liberty::Cell entry;
                entry.name = cell.name;
                entry.area = kit::cell_area(kit, cell.name);
                for (const auto& input : cell.logic.inputs) {
                    auto found = cell.pins.find(input);
                    if (found == cell.pins.end())
                        throw Error("pin " + input + " has no capacitance");
                    liberty::InputPin pin;
                    pin.name = input;
                    pin.rise_capacitance = found->second.rise;
                    pin.fall_capacitance = found->second.fall;
                    pin.capacitance = 0.5 * (found->second.rise + found->second.fall);
                    entry.inputs.push_back(pin);
                }
                entry.output.name = cell.output;
                entry.output.function = cell.logic.function;
                for (auto& job : jobs) {
                    if (job.cell != c)
                        continue;
                    liberty::Timing group;
                    group.related_pin = job.arc.input;
                    group.timing_sense = job.sense;
                    group.rise = job.rise;
                    group.fall = job.fall;
                    entry.output.timings.push_back(std::move(group));
                }
                fragments.push_back(liberty::cell_fragment(entry, header));
            } catch (const std::exception& error) {
                cell.miss = error.what();
            }
        }
        if (!cell.miss.empty()) {
            ++left_out;
            misses.push_back({corner.name(), cell.name, cell.miss});
            std::cerr << corner.name() << " " << cell.name << " left out: " << cell.miss << "\n";
        }
    }
    replace_records(build / "misses.txt", Record::misses, corner.name(), misses);

    // A library without cells is not written, and one left by an earlier run
    // is removed, so that sign-off finds the corner missing rather than stale
    auto path = options.root / corner::library_path(corner);
    if (fragments.empty()) {
        fs::remove(path);
        std::cerr << corner.name() << ": no cell passed, no library written\n";
    } else {
        liberty::write_library(path, corner, header, fragments);
    }

    std::cerr << corner.name() << ": " << fragments.size() << " cells written to " << corner::library_path(corner)
              << ", " << left_out << " left out; extraction " << extract_seconds << " s, trajectory "
              << trajectory_seconds << " s, timing " << timing_seconds << " s, transistor checks " << check_seconds
              << " s, total " << seconds_since(start)
              << " s\n";
    return left_out;
}

}  // namespace isocsm::flow
