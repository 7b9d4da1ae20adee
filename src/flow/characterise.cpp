// =============================================================================
// characterise.cpp  Cells at one corner, from netlist to Liberty
// =============================================================================
#include "flow/characterise.hpp"

#include <sys/resource.h>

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

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "base/error.hpp"
#include "base/files.hpp"
#include "base/text.hpp"
#include "csm/extract.hpp"
#include "csm/logic.hpp"
#include "csm/pin_capacitance.hpp"
#include "csm/structure.hpp"
#include "csm/transient.hpp"
#include "flow/misses.hpp"
#include "flow/progress.hpp"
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

// Message of a failure and the quote that its pending row must give
std::pair<std::string, std::string> failure_of(const std::exception_ptr& failure)
{
    try {
        std::rethrow_exception(failure);
    } catch (const std::exception& error) {
        return {error.what(), miss_quote(error)};
    } catch (...) {
        return {"unknown failure", "unknown failure"};
    }
}

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// -----------------------------------------------------------------------------
// Cells, arcs and models through the flow
// -----------------------------------------------------------------------------

// One side state of one input: a model, its own tables and checks
struct ModelJob {
    std::size_t cell = 0;          // index into the cell list
    std::size_t arc = 0;           // index into the arc list
    csm::ArcState state;
    csm::Stage stage;
    bool positive = false;         // output follows the input under this state
    csm::Model model;
    timing::ArcTables rise, fall;  // output rising and falling
    timing::Excursions excursions[2];               // playback on the grid, output falling and rising
    std::map<std::string, verify::NodeGap> gaps;    // worst over the transistor checks
};

// One input of a cell with every sensitising side state
struct InputArc {
    std::size_t cell = 0;
    std::string input;
    std::string sense;             // over every state
    kit::Grid grid;                // the kit cell's own grid of this input
    std::vector<std::size_t> jobs; // one a state, in the logic's order
    timing::ArcTables rise, fall;  // envelope of the states
};

struct CellWork {
    std::string name;
    std::string family, output;
    csm::Setup setup;
    csm::Logic logic;
    std::map<std::string, csm::PinCapacitance> pins;
    std::string miss;              // empty while the cell passes
    std::string quote;             // of the miss, for its pending row
    double extract_seconds = 0;    // ngspice of its models, summed over workers
    std::size_t models = 0;
};

struct Run {
    const corner::Corner& corner;
    const Options& options;
    kit::KitPaths kit;
    fs::path build;
    spice::RunOptions spice;
    kit::Header header;
    std::vector<CellWork> cells;
    std::vector<InputArc> arcs;
    std::vector<ModelJob> jobs;
    std::mutex lock;
    std::shared_ptr<spice::Tally> tally = std::make_shared<spice::Tally>();
    Progress progress;

    Run(const corner::Corner& corner_, const Options& options_)
        : corner(corner_), options(options_), progress(corner_.name(), *tally, std::cerr, lock) {}

    bool listing() const { return !options.list_into.empty(); }

    // Counts one item of the progress line when it leaves scope, whether
    // its work passed or threw
    struct Done {
        Run& run;
        Progress::Item item;
        ~Done() { run.progress.done(item); }
    };

    bool live(const ModelJob& job) const { return cells[job.cell].miss.empty(); }
    bool live(const InputArc& arc) const { return cells[arc.cell].miss.empty(); }

    void fail(std::size_t cell, const std::string& why, const std::string& quote)
    {
        std::lock_guard<std::mutex> guard(lock);
        if (cells[cell].miss.empty()) {
            cells[cell].miss = why;
            cells[cell].quote = quote;
        }
    }
    void fail(std::size_t cell, const std::pair<std::string, std::string>& failure)
    {
        fail(cell, failure.first, failure.second);
    }

    // In a listing run, the checks of a cell go on past a deck that was
    // listed, so that one listing holds every deck that the cell's models
    // and tables already determine
    void drop_listed(std::vector<std::exception_ptr>& failures) const
    {
        if (!listing())
            return;
        for (auto& failure : failures) {
            if (!failure)
                continue;
            try {
                std::rethrow_exception(failure);
            } catch (const spice::NotCached&) {
                failure = nullptr;
            } catch (...) {
            }
        }
    }

    // The exception of each index fails the cell that cell_of gives
    void fail_each(const std::vector<std::exception_ptr>& failures, const std::function<std::size_t(std::size_t)>& cell_of)
    {
        for (std::size_t i = 0; i < failures.size(); ++i)
            if (failures[i])
                fail(cell_of(i), failure_of(failures[i]));
    }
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

std::string wall(double value)
{
    return figure(value, 3) + " s";
}

std::string sense_of(bool positive)
{
    return positive ? "positive_unate" : "negative_unate";
}

// -----------------------------------------------------------------------------
// Flow stages
// -----------------------------------------------------------------------------

// Logic, side states, CSM nodes and kit grid of every cell; returns whether
// any kit library could be read
bool prepare(Run& run)
{
    auto kinds = parse_toml(run.options.root / "cells/cells.toml");
    bool have_header = false;
    for (const auto& name : run.options.cells) {
        CellWork cell;
        cell.name = name;
        std::vector<InputArc> arcs;
        std::vector<ModelJob> jobs;
        try {
            auto kind = kinds["kind"][kind_of(name)];
            cell.family = kind["family"].value_or(std::string());
            cell.output = kind["output"].value_or(std::string());
            if (cell.family.empty() || cell.output.empty())
                throw Error("cells/cells.toml has no kind " + kind_of(name));

            auto flavour = kit::flavour_of(name);
            auto kit_file = kit::kit_library(run.kit, cell.family, flavour,
                                             run.corner.kit_check ? run.corner.process : "tt");
            auto library = kit::read_liberty(kit_file);
            if (!have_header) {
                run.header = kit::read_header(library);
                have_header = true;
            }

            cell.setup = csm::make_setup(run.kit, name, run.corner.name(), run.corner.process, run.corner.vdd,
                                         run.corner.temp, run.build, run.spice);
            cell.setup.capacitance = run.options.capacitance;
            cell.logic = csm::derive_logic(cell.setup, cell.output);
            auto view = kit::flatten(read_text(cell.setup.netlist_file), name);

            for (const auto& logic_arc : cell.logic.arcs) {
                InputArc arc;
                arc.cell = run.cells.size();
                arc.input = logic_arc.input;
                arc.sense = logic_arc.sense;
                arc.grid = kit::kit_grid(library, name, logic_arc.input);
                for (const auto& state : logic_arc.states) {
                    ModelJob job;
                    job.cell = arc.cell;
                    job.arc = run.arcs.size() + arcs.size();
                    job.state = csm::ArcState{logic_arc.input, cell.output, state.levels};
                    job.stage = csm::derive_stage(view, logic_arc.input, cell.output, state.levels);
                    job.positive = state.positive;
                    arc.jobs.push_back(run.jobs.size() + jobs.size());
                    jobs.push_back(std::move(job));
                }
                arcs.push_back(std::move(arc));
            }
            cell.models = jobs.size();
        } catch (const std::exception& error) {
            cell.miss = error.what();
            cell.quote = miss_quote(error);
            arcs.clear();
            jobs.clear();
        }
        run.cells.push_back(std::move(cell));
        for (auto& arc : arcs)
            run.arcs.push_back(std::move(arc));
        for (auto& job : jobs)
            run.jobs.push_back(std::move(job));
    }
    return have_header;
}

// Current and capacitance tables, one session each; returns the wall time.
// A model is assembled as soon as both of its sessions end and their rows
// are dropped, because a corner's raw rows held to the end of extraction
// took most of the 1.13 GB peak of a three-worker run at ss_0p63v_m40c.
double extract_models(Run& run)
{
    auto start = std::chrono::steady_clock::now();
    std::vector<spice::Result> results(2 * run.jobs.size());
    std::vector<std::size_t> orders(run.jobs.size());
    std::vector<std::atomic<int>> halves(run.jobs.size()), finished(run.jobs.size());
    auto failures = parallel(results.size(), run.options.jobs, [&](std::size_t i) {
        const auto& job = run.jobs[i / 2];
        if (!run.live(job))
            return;
        struct Half {
            Run& run;
            std::atomic<int>& halves;
            ~Half()
            {
                if (++halves == 2)
                    run.progress.done(Progress::Item::model);
            }
        } half{run, halves[i / 2]};
        const auto& setup = run.cells[job.cell].setup;
        auto deck_start = std::chrono::steady_clock::now();
        if (i % 2 == 0) {
            auto currents = csm::run_currents(setup, job.state, job.stage, [&](const std::string& line) {
                std::lock_guard<std::mutex> guard(run.lock);
                std::cerr << line << "\n";
            });
            results[i] = std::move(currents.result);
            orders[i / 2] = currents.order;
        } else {
            results[i] = spice::run(csm::capacitance_deck(setup, job.state, job.stage), run.spice);
        }
        double seconds = seconds_since(deck_start);
        {
            std::lock_guard<std::mutex> guard(run.lock);
            run.cells[job.cell].extract_seconds += seconds;
        }

        // the worker that ends a model's second session assembles it
        std::size_t k = i / 2;
        if (++finished[k] == 2) {
            run.jobs[k].model = csm::assemble(setup, job.state, job.stage, results[2 * k], results[2 * k + 1],
                                              csm::steps_per_vdd, orders[k]);
            results[2 * k] = {};
            results[2 * k + 1] = {};
        }
    });
    run.fail_each(failures, [&](std::size_t i) { return run.jobs[i / 2].cell; });

    for (std::size_t i = 0; i < run.jobs.size(); ++i) {
        auto& job = run.jobs[i];
        if (!run.live(job))
            continue;
        try {
            if (finished[i] != 2)
                throw Error(job.state.label() + ": model not assembled");
            csm::save_model(job.model, run.build / "models" / run.corner.name() / job.model.cell /
                                           (job.state.label() + ".model"));
        } catch (const std::exception& error) {
            run.fail(job.cell, error.what(), miss_quote(error));
        }
    }
    run.progress.print();
    for (const auto& cell : run.cells)
        if (cell.models > 0 && !run.listing())
            std::cerr << run.corner.name() << " " << cell.name << ": extraction " << wall(cell.extract_seconds)
                      << " of ngspice for " << cell.models << (cell.models == 1 ? " model" : " models") << "\n";
    return seconds_since(start);
}

// Every model along a transistor trajectory at the slowest input and
// lightest load, both edges
double check_trajectories(Run& run)
{
    auto start = std::chrono::steady_clock::now();
    struct Trajectory {
        std::size_t job;
        csm::Edge edge;
        double load;
    };
    std::vector<Trajectory> trajectories;
    for (std::size_t j = 0; j < run.jobs.size(); ++j) {
        if (!run.live(run.jobs[j]))
            continue;
        auto point = slowest_lightest(run.arcs[run.jobs[j].arc].grid);
        double slew = point.slew * run.header.time_scale;
        double load = point.load * run.header.capacitance_scale;
        for (bool rising : {true, false}) {
            auto ramp = timing::ramp_for(slew, rising, run.header);
            trajectories.push_back({j, csm::Edge{rising, ramp.start, ramp.duration}, load});
        }
    }
    auto failures = parallel(trajectories.size(), run.options.jobs, [&](std::size_t i) {
        const auto& trajectory = trajectories[i];
        const auto& job = run.jobs[trajectory.job];
        Run::Done done{run, Progress::Item::check};
        auto report = csm::check_trajectory(run.cells[job.cell].setup, job.state, job.stage, job.model,
                                            trajectory.edge, trajectory.load);
        std::string edge = trajectory.edge.rising ? " input rising " : " input falling ";
        std::cerr << run.corner.name() << " " << job.model.cell << " " << job.state.label() << edge
                  << report.describe() << "\n";
        if (!report.pass())
            throw MeasuredMiss(job.state.label() + edge + report.describe(), report.quote());
    });
    run.drop_listed(failures);
    run.fail_each(failures, [&](std::size_t i) { return run.jobs[trajectories[i].job].cell; });
    run.progress.print();
    return seconds_since(start);
}

// DC start of every model's transients with the input low and high, solved
// at ngspice's default current tolerance and at 0.01 pA; the spread is
// printed and written to build/verify/starts_CORNER.txt
void check_starts(Run& run)
{
    struct Start {
        std::size_t job;
        bool input_high;
        csm::StartSpread spread;
    };
    std::vector<Start> starts;
    for (std::size_t j = 0; j < run.jobs.size(); ++j)
        if (run.live(run.jobs[j]))
            for (bool high : {false, true})
                starts.push_back({j, high, {}});
    auto failures = parallel(starts.size(), run.options.jobs, [&](std::size_t i) {
        auto& start = starts[i];
        const auto& job = run.jobs[start.job];
        auto load = slowest_lightest(run.arcs[job.arc].grid).load * run.header.capacitance_scale;
        auto deck = csm::start_deck(run.cells[job.cell].setup, job.state, job.stage, start.input_high, load);
        start.spread = csm::start_spread(spice::run(deck, run.spice), job.stage);
    });
    run.drop_listed(failures);
    run.fail_each(failures, [&](std::size_t i) { return run.jobs[starts[i].job].cell; });
    if (run.listing())
        return;

    auto path = run.build / "verify" / ("starts_" + run.corner.name() + ".txt");
    fs::create_directories(path.parent_path());
    std::ofstream report(path);
    if (!report)
        throw Error("cannot write " + path.string());
    for (std::size_t i = 0; i < starts.size(); ++i) {
        if (failures[i])
            continue;
        const auto& job = run.jobs[starts[i].job];
        std::string line = job.model.cell + " " + job.state.label() + (starts[i].input_high ? " input high" : " input low") +
                           ": start spread " + figure(starts[i].spread.volts * 1e3, 3) + " mV on " + starts[i].spread.node;
        report << line << "\n";
        std::cerr << run.corner.name() << " " << line << "\n";
    }
}

// Pin capacitance of every input at each of its side states. The largest
// state is written, and the spread of the states goes to standard error and
// to build/verify/pins_CORNER.txt.
void measure_pins(Run& run)
{
    std::vector<std::size_t> measured;
    std::vector<spice::Deck> decks;
    for (std::size_t j = 0; j < run.jobs.size(); ++j) {
        const auto& job = run.jobs[j];
        if (!run.live(job))
            continue;
        measured.push_back(j);
        decks.push_back(csm::pin_capacitance_deck(run.cells[job.cell].setup, job.state));
    }
    std::vector<csm::PinCapacitance> capacitances(decks.size());
    auto failures = parallel(decks.size(), run.options.jobs, [&](std::size_t i) {
        const auto& job = run.jobs[measured[i]];
        const auto& cell = run.cells[job.cell];
        capacitances[i] = csm::pin_capacitance(spice::run(decks[i], run.spice), cell.setup.vdd,
                                               cell.name + " pin " + job.state.label());
    });
    run.drop_listed(failures);
    run.fail_each(failures, [&](std::size_t i) { return run.jobs[measured[i]].cell; });

    if (run.listing())
        return;
    std::map<std::size_t, std::size_t> measurement_of;
    for (std::size_t i = 0; i < measured.size(); ++i)
        measurement_of[measured[i]] = i;

    auto path = run.build / "verify" / ("pins_" + run.corner.name() + ".txt");
    fs::create_directories(path.parent_path());
    std::ofstream report(path);
    if (!report)
        throw Error("cannot write " + path.string());
    for (const auto& arc : run.arcs) {
        if (!run.live(arc))
            continue;
        auto& cell = run.cells[arc.cell];
        try {
            std::vector<csm::PinState> states;
            for (auto j : arc.jobs)
                states.push_back({run.jobs[j].state.label(), capacitances.at(measurement_of.at(j))});
            auto line = csm::spread_line(cell.name, arc.input, states);
            cell.pins[arc.input] = states[csm::largest_state(states)].capacitance;
            std::cerr << run.corner.name() << " " << line << "\n";
            report << line << "\n";
        } catch (const std::exception&) {
            run.fail(arc.cell, failure_of(std::current_exception()));
        }
    }
}

// NLDM tables of every side state and of their envelope on one refined
// grid an input and output edge; played counts the points played
double time_tables(Run& run, long& played)
{
    auto start = std::chrono::steady_clock::now();
    std::atomic<long> count{0};
    std::vector<std::pair<std::size_t, bool>> tables;
    for (std::size_t a = 0; a < run.arcs.size(); ++a)
        if (run.live(run.arcs[a]))
            for (bool output_rising : {true, false})
                tables.emplace_back(a, output_rising);
    auto failures = parallel(tables.size(), run.options.jobs, [&](std::size_t i) {
        auto& arc = run.arcs[tables[i].first];
        bool output_rising = tables[i].second;
        if (!run.live(arc))
            return;
        Run::Done done{run, Progress::Item::table};
        std::vector<double> slews, loads;
        for (double slew : arc.grid.slews)
            slews.push_back(slew * run.header.time_scale);
        for (double load : arc.grid.loads)
            loads.push_back(load * run.header.capacitance_scale);

        std::vector<timing::Timer> timers;
        for (auto j : arc.jobs) {
            const auto& job = run.jobs[j];
            bool input_rising = job.positive == output_rising;
            auto* excursions = &run.jobs[j].excursions[output_rising ? 1 : 0];
            timers.push_back([&run, &job, &count, input_rising, output_rising, excursions](double slew, double load) {
                ++count;
                return timing::time_point(job.model, input_rising, output_rising, slew, load, run.header, excursions);
            });
        }
        try {
            auto timed = timing::time_states(timers, output_rising, slews, loads);
            for (std::size_t k = 0; k < arc.jobs.size(); ++k) {
                auto& job = run.jobs[arc.jobs[k]];
                (output_rising ? job.rise : job.fall) = std::move(timed.states[k]);
            }
            (output_rising ? arc.rise : arc.fall) = std::move(timed.envelope);
        } catch (const std::exception&) {
            rethrow_in(arc.input + (output_rising ? " output rising: " : " output falling: "));
        }
    });
    run.fail_each(failures, [&](std::size_t i) { return run.arcs[tables[i].first].cell; });
    run.progress.print();
    played = count;
    return seconds_since(start);
}

// Every side state's tables against transistor-level runs: every slew at
// the lightest load and the two slew extremes at the heaviest load, both
// output edges
double check_transistors(Run& run)
{
    auto start = std::chrono::steady_clock::now();
    struct Check {
        std::size_t job;
        bool output_rising;
        std::size_t slew, load;  // grid indices
        spice::Deck deck;
        verify::Comparison comparison;
        std::map<std::string, verify::NodeGap> gaps;
    };
    std::vector<Check> checks;
    for (std::size_t j = 0; j < run.jobs.size(); ++j) {
        const auto& job = run.jobs[j];
        if (!run.live(job))
            continue;
        const auto& grid = run.arcs[job.arc].grid;
        std::size_t last_slew = grid.slews.size() - 1, last_load = grid.loads.size() - 1;
        std::vector<std::pair<std::size_t, std::size_t>> points;
        for (std::size_t s = 0; s <= last_slew; ++s)
            points.emplace_back(s, 0);
        points.emplace_back(0, last_load);
        points.emplace_back(last_slew, last_load);
        for (bool output_rising : {true, false})
            for (auto [s, l] : points) {
                bool input_rising = job.positive == output_rising;
                double slew = grid.slews[s] * run.header.time_scale;
                double load = grid.loads[l] * run.header.capacitance_scale;
                auto expected = table_point(output_rising ? job.rise : job.fall, slew, load);
                checks.push_back({j, output_rising, s, l,
                                  verify::transistor_deck(run.cells[job.cell].setup, job.state, job.stage,
                                                          input_rising, slew, load, run.header, expected),
                                  {}, {}});
            }
    }
    auto failures = parallel(checks.size(), run.options.jobs, [&](std::size_t i) {
        auto& check = checks[i];
        const auto& job = run.jobs[check.job];
        const auto& grid = run.arcs[job.arc].grid;
        bool input_rising = job.positive == check.output_rising;
        Run::Done done{run, Progress::Item::check};
        auto result = spice::run(check.deck, run.spice);
        auto spice_point = verify::transistor_point(result, job.state, job.stage, input_rising, check.output_rising,
                                                    run.cells[job.cell].setup.vdd, run.header);
        double slew = grid.slews[check.slew] * run.header.time_scale;
        double load = grid.loads[check.load] * run.header.capacitance_scale;
        check.comparison = verify::compare(table_point(check.output_rising ? job.rise : job.fall, slew, load),
                                           spice_point, slew, load, check.output_rising, run.options.arc_bound);
        check.gaps = verify::node_gaps(csm::read_waveforms(result, job.state, job.stage),
                                       timing::play_ramp(job.model, input_rising, slew, load, run.header),
                                       job.model.nodes);
    });

    run.progress.print();
    if (run.listing())
        return seconds_since(start);
    fs::create_directories(run.build / "verify");
    std::ofstream report(run.build / "verify" / (run.corner.name() + ".txt"));
    for (std::size_t i = 0; i < checks.size(); ++i) {
        const auto& check = checks[i];
        const auto& job = run.jobs[check.job];
        if (failures[i]) {
            run.fail(job.cell, failure_of(failures[i]));
            continue;
        }
        report << job.model.cell << " " << job.state.label() << " " << check.comparison.describe() << "\n";
        auto& gaps = run.jobs[check.job].gaps;
        for (const auto& [node, gap] : check.gaps) {
            auto& worst = gaps[node];
            if (gap.largest > worst.largest) {
                worst.largest = gap.largest;
                worst.time = gap.time;
            }
            worst.start = std::max(worst.start, gap.start);
        }
        if (!check.comparison.pass())
            run.fail(job.cell, job.state.label() + " misses the arc bound against transistors: " +
                                   check.comparison.describe(), check.comparison.quote());
    }
    return seconds_since(start);
}

// Range of every CSM node in playback on the refined grid against its
// table span, and its gap to the transistor-level node over the transistor
// checks, in shares of VDD; a line a node to build/verify/nodes_CORNER.txt
// and the extremes of each kind to standard error. Models of a cell that
// was left out are reported where they got this far.
void report_nodes(Run& run)
{
    struct Extreme {
        double value = 0;
        std::string where;
        bool seen = false;
        void lowest(double candidate, const std::string& at)
        {
            if (!seen || candidate < value)
                value = candidate, where = at, seen = true;
        }
        void highest(double candidate, const std::string& at)
        {
            if (!seen || candidate > value)
                value = candidate, where = at, seen = true;
        }
    };
    struct Kind {
        Extreme low, high, margin, gap, held;
    };
    std::map<std::string, Kind> kinds;

    auto path = run.build / "verify" / ("nodes_" + run.corner.name() + ".txt");
    fs::create_directories(path.parent_path());
    std::ofstream report(path);
    if (!report)
        throw Error("cannot write " + path.string());
    report << "# cell state node kind lowest highest span_low span_high margin gap held (shares of VDD)\n";
    for (const auto& job : run.jobs) {
        timing::Excursions excursions = job.excursions[0];
        excursions.merge(job.excursions[1]);

        // a cell left out before its checks has nothing to report
        if (!run.live(job) && (excursions.nodes.size() < job.model.nodes.size() || job.gaps.size() < job.model.nodes.size()))
            continue;
        double vdd = run.cells[job.cell].setup.vdd;
        for (const auto& node : job.model.nodes) {
            auto range = excursions.nodes.find(node);
            auto gap = job.gaps.find(node);
            if (range == excursions.nodes.end() || gap == job.gaps.end())
                throw Error(job.model.cell + " " + job.state.label() + ": node " + node + " was not played or compared");
            auto kind = csm::axis_kind(job.state, job.stage, node);
            auto span = csm::span_of(kind);
            double low = range->second.first / vdd, high = range->second.second / vdd;
            double span_low = double(span.low) / csm::steps_per_vdd, span_high = double(span.high) / csm::steps_per_vdd;
            double margin = std::min(low - span_low, span_high - high);
            std::string at = job.model.cell + " " + job.state.label() + " " + node;
            report << at << " " << csm::kind_name(kind) << " " << figure(low, 4) << " " << figure(high, 4) << " "
                   << figure(span_low, 4) << " " << figure(span_high, 4) << " " << figure(margin, 4) << " "
                   << figure(gap->second.largest / vdd, 4) << " " << figure(gap->second.start / vdd, 4) << "\n";
            auto& entry = kinds[csm::kind_name(kind)];
            entry.low.lowest(low, at);
            entry.high.highest(high, at);
            entry.margin.lowest(margin, at);
            entry.gap.highest(gap->second.largest / vdd, at);
            entry.held.highest(gap->second.start / vdd, at);
        }
    }
    for (const auto& [name, kind] : kinds)
        std::cerr << run.corner.name() << " " << name << " nodes: lowest " << figure(kind.low.value, 4) << " VDD ("
                  << kind.low.where << "), highest " << figure(kind.high.value, 4) << " VDD (" << kind.high.where
                  << "), least margin to the table " << figure(kind.margin.value, 4) << " VDD (" << kind.margin.where
                  << "), largest gap to transistors " << figure(kind.gap.value, 4) << " VDD (" << kind.gap.where
                  << "), largest held-level gap " << figure(kind.held.value, 4) << " VDD (" << kind.held.where << ")\n";
}

// Timing groups of one input: a group with `when` and sdf_cond for each
// side state where there are several, and the group without `when` that
// holds their envelope
std::vector<liberty::Timing> timing_groups(const Run& run, const InputArc& arc)
{
    std::vector<liberty::Timing> groups;
    if (arc.jobs.size() > 1) {
        const auto& logic = run.cells[arc.cell].logic;
        const csm::Arc* logic_arc = nullptr;
        for (const auto& candidate : logic.arcs)
            if (candidate.input == arc.input)
                logic_arc = &candidate;
        if (!logic_arc || logic_arc->states.size() != arc.jobs.size())
            throw Error("input " + arc.input + " lost its side states");
        for (std::size_t k = 0; k < arc.jobs.size(); ++k) {
            const auto& job = run.jobs[arc.jobs[k]];
            liberty::Timing group;
            group.related_pin = arc.input;
            group.timing_sense = sense_of(job.positive);
            group.when = csm::when_of(logic_arc->states[k]);
            group.sdf_cond = csm::sdf_cond_of(logic_arc->states[k]);
            group.rise = job.rise;
            group.fall = job.fall;
            groups.push_back(std::move(group));
        }
    }
    liberty::Timing envelope;
    envelope.related_pin = arc.input;
    envelope.timing_sense = arc.sense;
    envelope.rise = arc.rise;
    envelope.fall = arc.fall;
    groups.push_back(std::move(envelope));
    return groups;
}

// Liberty of the cells that passed; returns the records of those left out
std::vector<CellRecord> write_liberty(Run& run)
{
    std::vector<std::string> fragments;
    std::vector<CellRecord> misses;
    for (std::size_t c = 0; c < run.cells.size(); ++c) {
        auto& cell = run.cells[c];
        if (cell.miss.empty()) {
            try {
                liberty::Cell entry;
                entry.name = cell.name;
                entry.area = kit::cell_area(run.kit, cell.name);
                for (const auto& input : cell.logic.inputs) {
                    auto found = cell.pins.find(input);
                    if (found == cell.pins.end())
                        throw Error("pin " + input + " has no capacitance");
                    liberty::InputPin pin;
                    pin.name = input;
                    pin.rise_capacitance = found->second.rise;
                    pin.fall_capacitance = found->second.fall;
                    pin.capacitance = csm::mean_of(found->second);
                    entry.inputs.push_back(pin);
                }
                entry.output.name = cell.output;
                entry.output.function = cell.logic.function;
                for (const auto& arc : run.arcs)
                    if (arc.cell == c)
                        for (auto& group : timing_groups(run, arc))
                            entry.output.timings.push_back(std::move(group));
                fragments.push_back(liberty::cell_fragment(entry, run.header));
            } catch (const std::exception& error) {
                cell.miss = error.what();
                cell.quote = miss_quote(error);
            }
        }
        if (!cell.miss.empty()) {
            misses.push_back({run.options.config, run.corner.name(), cell.name, cell.quote, cell.miss});
            std::cerr << run.corner.name() << " " << cell.name << " left out: " << cell.miss << "\n";
        }
    }

    // A library without cells is not written, and one left by an earlier run
    // is removed, so that sign-off finds the corner missing rather than stale
    auto path = run.options.root / corner::library_path(run.corner);
    if (fragments.empty()) {
        fs::remove(path);
        std::cerr << run.corner.name() << ": no cell passed, no library written\n";
    } else {
        liberty::write_library(path, run.corner, run.header, fragments);
    }
    std::cerr << run.corner.name() << ": " << fragments.size() << " cells written to "
              << corner::library_path(run.corner) << ", " << misses.size() << " left out\n";
    return misses;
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

std::vector<std::string> cells_of_config(const fs::path& root, const fs::path& config, std::vector<std::string>& skipped)
{
    std::vector<std::string> listed;
    walk_config(
        root, config,
        [&](const fs::path& file, const toml::table& table) {
            auto library = table["library"];
            if (!library)
                return;
            auto cells = library["cells"].as_array();
            if (!cells)
                throw Error(file.string() + ": [library] without a cells list");
            for (const auto& item : *cells) {
                auto name = item.value<std::string>();
                if (!name || name->empty())
                    throw Error(file.string() + ": [library] cells holds an entry that is not a cell name");
                if (std::find(listed.begin(), listed.end(), *name) == listed.end())
                    listed.push_back(*name);
            }
        },
        0);
    if (listed.empty())
        throw Error(config.string() + ": no [library] cells in the configuration or its includes");

    auto kinds = parse_toml(root / "cells/cells.toml");
    std::vector<std::string> phase2;
    if (auto list = kinds["phase2"]["kinds"].as_array())
        for (const auto& item : *list)
            phase2.push_back(item.value_or(std::string()));
    std::vector<std::string> cells;
    skipped.clear();
    for (const auto& name : listed) {
        auto kind = kind_of(name);
        if (kinds["kind"][kind].as_table())
            cells.push_back(name);
        else if (std::find(phase2.begin(), phase2.end(), kind) != phase2.end())
            skipped.push_back(name);
        else
            throw Error(config.string() + ": cell " + name + " is of kind " + kind +
                        ", which cells/cells.toml neither describes nor names as phase 2");
    }
    return cells;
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
    Run run(corner, options);
    run.kit = kit::KitPaths::from_environment();
    run.build = options.root / "build";
    run.spice.cache_root = run.build / "cache";
    run.spice.jobs = 1;
    run.spice.progress = false;
    run.spice.tally = run.tally;
    run.spice.list_into = options.list_into;

    // This run's cells replace the rows of its configuration and corner in
    // both records before any work, so that a run that stops half way leaves
    // no misses of an older run. A listing run keeps both records.
    if (!run.listing()) {
        std::vector<CellRecord> attempted;
        for (const auto& name : options.cells)
            attempted.push_back({options.config, corner.name(), name, "", ""});
        replace_records(run.build / "attempted.txt", Record::attempted, options.config, corner.name(), attempted);
        replace_records(run.build / "misses.txt", Record::misses, options.config, corner.name(), {});
    }

    if (!prepare(run)) {
        if (run.listing())
            throw Error("no kit library could be read for any cell at " + corner.name());
        std::vector<CellRecord> misses;
        for (const auto& cell : run.cells)
            misses.push_back({options.config, corner.name(), cell.name, cell.quote, cell.miss});
        replace_records(run.build / "misses.txt", Record::misses, options.config, corner.name(), misses);
        throw Error("no kit library could be read for any cell at " + corner.name());
    }
    long checks_total = 0;
    for (const auto& job : run.jobs)
        checks_total += 2 + 2 * static_cast<long>(run.arcs[job.arc].grid.slews.size() + 2);
    run.progress.totals(static_cast<long>(run.jobs.size()), 2 * static_cast<long>(run.arcs.size()), checks_total);

    double extraction = extract_models(run);
    double trajectory = check_trajectories(run);
    check_starts(run);
    measure_pins(run);
    long played = 0;
    double timing = time_tables(run, played);
    double checks = check_transistors(run);
    if (run.listing())
        return 0;
    report_nodes(run);
    auto misses = write_liberty(run);
    replace_records(run.build / "misses.txt", Record::misses, options.config, corner.name(), misses);

    double total = seconds_since(start);
    std::cerr << corner.name() << ": extraction " << wall(extraction) << ", trajectory " << wall(trajectory)
              << ", timing " << wall(timing) << " (" << played << " points played), transistor checks " << wall(checks) << ", total "
              << wall(total) << "\n";

    // Summary of the run for the release report
    RunSummary summary;
    summary.config = options.config;
    summary.corner = corner.name();
    summary.jobs = options.jobs;
    summary.stages = run.progress.stages();
    summary.decks_run = run.tally->ran;
    summary.decks_cached = run.tally->cached;
    summary.decks_failed = run.tally->failed;
    summary.ngspice_seconds = run.tally->ngspice_seconds();
    summary.ngspice_peak_kb = run.tally->peak_kb;
    struct rusage self {};
    if (getrusage(RUSAGE_SELF, &self) == 0)
        summary.isocsm_peak_kb = self.ru_maxrss;
    summary.wall_seconds = total;
    summary.extraction_seconds = extraction;
    summary.points_played = played;
    for (const auto& cell : run.cells)
        summary.cells.push_back({cell.name, cell.miss.empty(), cell.quote});
    write_summary(run.build / "verify" / ("run_" + corner.name() + ".json"), summary);
    return static_cast<int>(misses.size());
}

void write_summary(const fs::path& path, const RunSummary& summary)
{
    nlohmann::json json;
    json["config"] = summary.config;
    json["corner"] = summary.corner;
    json["jobs"] = summary.jobs;
    json["models"] = {{"done", summary.stages.models}, {"total", summary.stages.models_total}};
    json["tables"] = {{"done", summary.stages.tables}, {"total", summary.stages.tables_total}};
    json["checks"] = {{"done", summary.stages.checks}, {"total", summary.stages.checks_total}};
    json["decks"] = {{"run", summary.decks_run}, {"cached", summary.decks_cached}, {"failed", summary.decks_failed}};
    json["ngspice_seconds"] = summary.ngspice_seconds;
    json["ngspice_peak_kb"] = summary.ngspice_peak_kb;
    json["isocsm_peak_kb"] = summary.isocsm_peak_kb;
    json["wall_seconds"] = summary.wall_seconds;
    json["extraction_seconds"] = summary.extraction_seconds;
    json["points_played"] = summary.points_played;
    json["cells"] = nlohmann::json::array();
    for (const auto& cell : summary.cells)
        json["cells"].push_back({{"name", cell.name}, {"written", cell.written}, {"quote", cell.quote}});
    write_text(path, json.dump(1) + "\n");
}

}  // namespace isocsm::flow
