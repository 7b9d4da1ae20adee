// =============================================================================
// direct_cost.cpp  isocsm against direct per-point ngspice characterisation
// =============================================================================
#include <algorithm>
#include <chrono>
#include <exception>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include <fmt/format.h>

#include "support.hpp"
#include "base/error.hpp"
#include "base/files.hpp"
#include "corner/corner.hpp"
#include "csm/logic.hpp"
#include "csm/setup.hpp"
#include "flow/characterise.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_reader.hpp"
#include "spice/spice.hpp"
#include "timing/nldm.hpp"
#include "verify/cost.hpp"
#include "verify/direct.hpp"
#include "verify/tables.hpp"

using namespace isocsm;
namespace fs = std::filesystem;
using bench::Clock;
using bench::run_command;
using bench::seconds_since;
using bench::utc_date;

namespace {

const std::string config = "signoff/isocsm_ci.toml";
const std::string corner_name = "ss_0p63v_125c";
const std::vector<std::string> default_cells = {"NAND3xp33_ASAP7_75t_R", "BUFx4_ASAP7_75t_L",
                                                "MAJIxp5_ASAP7_75t_SL"};
constexpr int default_rounds = 2;

// -----------------------------------------------------------------------------
// Roots and the isocsm run
// -----------------------------------------------------------------------------

// The folders that a project root needs for characterise
void copy_root(const fs::path& from, const fs::path& to)
{
    fs::create_directories(to);
    for (const char* folder : {"cells", "decks", "signoff"})
        fs::copy(from / folder, to / folder, fs::copy_options::recursive);
}

struct IsocsmRun {
    double wall = 0;  // s
    verify::StageTimes stages;
    std::vector<verify::TimingGroup> groups;
    kit::Header header;
    std::string output;
    fs::path root;
};

IsocsmRun run_isocsm(const fs::path& binary, const fs::path& root, const std::string& cell)
{
    IsocsmRun run;
    run.root = root;
    auto log = root / "isocsm.log";
    auto start = Clock::now();
    int status = run_command({binary.string(), "--root", root.string(), "characterise", "--config", config, "--corner",
                              corner_name, "--cells", cell, "--jobs", "1"},
                             log);
    run.wall = seconds_since(start);
    if (status != 0)
        throw Error("isocsm characterise of " + cell + " exited with " + std::to_string(status) + ", log " +
                    log.string());
    run.stages = verify::stage_times(read_text(log), corner_name);

    // a cell that was left out is missing from the library, which fails here
    auto library_file = root / "build" / "lib" / corner_name / ("isocsm_asap7_" + corner_name + ".lib");
    auto library = kit::read_liberty(library_file);
    run.header = kit::read_header(library);
    run.output = verify::output_pin_of(library, cell);
    run.groups = verify::timing_groups_of(library, cell, run.header);
    return run;
}

// -----------------------------------------------------------------------------
// Direct method
// -----------------------------------------------------------------------------

struct DirectRun {
    double wall = 0;       // s, ngspice sessions and their measurement
    long sessions = 0;
    long points = 0;
    std::map<std::string, timing::Table2> tables;  // GROUP/cell_rise and so on
};

const verify::TimingGroup& group_of(const std::vector<verify::TimingGroup>& groups, const std::string& input,
                                    const std::string& when)
{
    for (const auto& group : groups)
        if (group.related_pin == input && group.when == when)
            return group;
    throw Error("the library has no timing group of " + input + (when.empty() ? "" : " when " + when));
}

std::string key(const verify::TimingGroup& group, const std::string& table)
{
    return group.label() + "/" + table;
}

DirectRun run_direct(const IsocsmRun& isocsm, const std::string& cell, const corner::Corner& corner,
                     const fs::path& cache)
{
    auto kit = kit::KitPaths::from_environment();
    spice::RunOptions logic_run;
    logic_run.cache_root = isocsm.root / "build" / "cache";
    logic_run.jobs = 1;
    logic_run.progress = false;
    auto setup = csm::make_setup(kit, cell, corner.name(), corner.process, corner.vdd, corner.temp,
                                 isocsm.root / "build", logic_run);
    auto logic = csm::derive_logic(setup, isocsm.output);

    spice::RunOptions direct_run;
    direct_run.cache_root = cache;
    direct_run.jobs = 1;
    direct_run.progress = false;

    DirectRun run;
    for (const auto& arc : logic.arcs) {
        bool several = arc.states.size() > 1;
        std::map<bool, std::vector<std::vector<std::vector<timing::Point>>>> state_points;  // per edge, state
        const verify::TimingGroup* plain = &group_of(isocsm.groups, arc.input, "");
        for (const auto& state : arc.states) {
            const auto& group = group_of(isocsm.groups, arc.input, several ? csm::when_of(state) : "");
            if (group.timing_sense != (state.positive ? "positive_unate" : "negative_unate"))
                throw Error(cell + " " + group.label() + ": timing_sense " + group.timing_sense +
                            " against the logic's sense");
            csm::ArcState arc_state{arc.input, isocsm.output, state.levels};
            for (bool output_rising : {true, false}) {
                bool input_rising = state.positive == output_rising;
                const auto& delay = group.tables.at(output_rising ? "cell_rise" : "cell_fall");
                const auto& transition = group.tables.at(output_rising ? "rise_transition" : "fall_transition");
                std::vector<verify::DirectPoint> points;
                for (std::size_t i = 0; i < delay.slews.size(); ++i)
                    for (std::size_t j = 0; j < delay.loads.size(); ++j)
                        points.push_back({delay.slews[i], delay.loads[j],
                                          {delay.values[i][j], transition.values.at(i).at(j)}});

                auto start = Clock::now();
                auto deck = verify::direct_deck(setup, arc_state, input_rising, points, isocsm.header);
                auto result = spice::run(deck, direct_run);
                auto timed = verify::direct_points(result, points, input_rising, output_rising, corner.vdd,
                                                   isocsm.header);
                run.wall += seconds_since(start);
                ++run.sessions;
                run.points += static_cast<long>(points.size());

                timing::Table2 delays{delay.slews, delay.loads, {}}, transitions = delays;
                std::vector<std::vector<timing::Point>> grid(delay.slews.size());
                for (std::size_t i = 0; i < delay.slews.size(); ++i) {
                    delays.values.emplace_back();
                    transitions.values.emplace_back();
                    for (std::size_t j = 0; j < delay.loads.size(); ++j) {
                        const auto& point = timed[i * delay.loads.size() + j];
                        delays.values.back().push_back(point.delay);
                        transitions.values.back().push_back(point.transition);
                        grid[i].push_back(point);
                    }
                }
                run.tables[key(group, output_rising ? "cell_rise" : "cell_fall")] = delays;
                run.tables[key(group, output_rising ? "rise_transition" : "fall_transition")] = transitions;
                state_points[output_rising].push_back(grid);
            }
        }

        // the group without `when` of several states holds their envelope
        if (several) {
            for (bool output_rising : {true, false}) {
                const auto& states = state_points[output_rising];
                const auto& axes = plain->tables.at(output_rising ? "cell_rise" : "cell_fall");
                timing::Table2 delays{axes.slews, axes.loads, {}}, transitions = delays;
                for (std::size_t i = 0; i < states.front().size(); ++i) {
                    delays.values.emplace_back();
                    transitions.values.emplace_back();
                    for (std::size_t j = 0; j < states.front()[i].size(); ++j) {
                        std::vector<timing::Point> at;
                        for (const auto& state : states)
                            at.push_back(state.at(i).at(j));
                        auto envelope = timing::envelope_of(at);
                        delays.values.back().push_back(envelope.delay);
                        transitions.values.back().push_back(envelope.transition);
                    }
                }
                run.tables[key(*plain, output_rising ? "cell_rise" : "cell_fall")] = delays;
                run.tables[key(*plain, output_rising ? "rise_transition" : "fall_transition")] = transitions;
            }
        }
    }
    return run;
}

// Tables of one kind, delay or transition, keyed as run_direct keys them
std::map<std::string, timing::Table2> tables_of(const std::vector<verify::TimingGroup>& groups, bool delay)
{
    std::map<std::string, timing::Table2> tables;
    for (const auto& group : groups)
        for (const auto& [name, table] : group.tables)
            if ((name.rfind("cell_", 0) == 0) == delay)
                tables[key(group, name)] = table;
    return tables;
}

std::map<std::string, timing::Table2> tables_of(const std::map<std::string, timing::Table2>& all, bool delay)
{
    std::map<std::string, timing::Table2> tables;
    for (const auto& [name, table] : all)
        if ((name.find("/cell_") != std::string::npos) == delay)
            tables[name] = table;
    return tables;
}

// -----------------------------------------------------------------------------
// Report
// -----------------------------------------------------------------------------

struct Round {
    std::string cell;
    int round = 0;
    IsocsmRun isocsm;
    DirectRun direct;
    verify::CostFigures cost;
    verify::TableDifference delay, transition;
};

std::string short_name(const std::string& cell)
{
    return cell.substr(0, cell.find('_'));
}

void report(const std::string& run, const std::vector<Round>& rounds)
{
    std::cout << fmt::format("program  bench_direct_cost\n"
                             "run      {}\n"
                             "cores    {}\n"
                             "date     {}\n"
                             "corner   {}\n\n",
                             run, std::thread::hardware_concurrency(), utc_date(), corner_name);

    std::cout << "1 Wall Time\n"
              << "===========\n\n"
              << "The table gives each run in the order it was made. isocsm characterised one cell with one worker "
                 "on an empty cache, and the direct method then ran one ngspice session an input edge of every side "
                 "state on the grid that isocsm wrote. Times are in seconds.\n\n";
    std::cout << fmt::format("{:<22} {:>5}  {:>8}  {:>10}  {:>10}  {:>7}  {:>7}  {:>6}  {:>8}  {:>8}  {:>6}  "
                             "{:>13}\n",
                             "cell", "round", "isocsm", "extraction", "trajectory", "timing", "checks", "rest",
                             "direct", "sessions", "points", "isocsm/direct");
    for (const auto& r : rounds) {
        const auto& s = r.isocsm.stages;
        std::cout << fmt::format("{:<22} {:>5}  {:>8.1f}  {:>10.1f}  {:>10.1f}  {:>7.1f}  {:>7.1f}  {:>6.1f}  "
                                 "{:>8.1f}  {:>8}  {:>6}  {:>13.2f}\n",
                                 r.cell, r.round, r.isocsm.wall, s.extraction, s.trajectory, s.timing, s.checks,
                                 r.cost.rest, r.direct.wall, r.direct.sessions, r.direct.points, r.cost.over_direct);
    }
    std::cout << "\nThe stage times are those that characterise prints, at three significant digits, and rest is "
                 "the wall time of the whole isocsm process less the four stages (logic, start states, pin "
                 "capacitance and Liberty). Points counts the grid points of every timing group with `when`, or of "
                 "the group without it where an input has one side state, which is one direct transient each.\n\n";

    std::cout << "2 Cost a Point\n"
              << "==============\n\n"
              << "The table gives the cost of one point of each method. Played counts the playbacks of the timing "
                 "stage, the refinement's edge middles and cell centres included, and playback is the "
                 "timing stage over that count. Grid point is the timing stage over the grid points, "
                 "which is the rate at which isocsm grows with the grid, and break-even is the grid size (points "
                 "over all the cell's tables) at which isocsm's fixed cost plus that rate equals the direct method. "
                 "Times are in milliseconds.\n\n";
    std::cout << fmt::format("{:<22} {:>5}  {:>6}  {:>6}  {:>8}  {:>10}  {:>8}  {:>15}  {:>9}  {:>10}  {:>9}\n",
                             "cell", "round", "played", "grid", "playback", "grid point", "direct", "playback/direct",
                             "fixed (s)", "break-even", "a table");
    for (const auto& r : rounds) {
        const auto& c = r.cost;
        std::cout << fmt::format("{:<22} {:>5}  {:>6}  {:>6}  {:>8.2f}  {:>10.2f}  {:>8.2f}  {:>15.3f}  {:>9.1f}  "
                                 "{:>10}  {:>9}\n",
                                 r.cell, r.round, r.isocsm.stages.played, r.direct.points, c.playback_point * 1e3,
                                 c.grid_point * 1e3, c.direct_point * 1e3, c.point_ratio, c.fixed,
                                 c.has_break_even ? fmt::format("{:.0f}", c.break_even) : std::string("none"),
                                 c.has_break_even ? fmt::format("{:.0f}", c.break_even / r.direct.sessions)
                                                  : std::string("none"));
    }
    std::cout << "\nA table is the break-even over the cell's direct sessions, one table of delay and one of "
                 "transition each. Break-even is none where a grid point of isocsm costs at least one direct "
                 "transient.\n\n";

    std::cout << "3 Goals\n"
              << "=======\n\n"
              << "The table holds the measured ratios of every run against the goals of the time budget of the "
                 "architecture (section 10.2), which are benchmark goals and not bounds of the specification.\n\n";
    std::cout << fmt::format("{:<46} {:<22} {:>5}  {:>9}  {:<12}  {}\n", "figure", "cell", "round", "measured",
                             "target", "verdict");
    for (const auto* goal : {&verify::isocsm_over_direct, &verify::playback_over_transient})
        for (const auto& r : rounds) {
            double value = goal == &verify::isocsm_over_direct ? r.cost.over_direct : r.cost.point_ratio;
            std::cout << fmt::format("{:<46} {:<22} {:>5}  {:>9.3f}  {:<12}  {}\n", goal->name, r.cell, r.round,
                                     value, goal->target_text(), verify::verdict(*goal, value));
        }
    for (int round = 1; round <= rounds.back().round; ++round) {
        verify::StageTimes stages;
        double wall = 0, direct = 0;
        long points = 0;
        for (const auto& r : rounds)
            if (r.round == round) {
                stages.extraction += r.isocsm.stages.extraction;
                stages.trajectory += r.isocsm.stages.trajectory;
                stages.timing += r.isocsm.stages.timing;
                stages.checks += r.isocsm.stages.checks;
                stages.played += r.isocsm.stages.played;
                wall += r.isocsm.wall;
                direct += r.direct.wall;
                points += r.direct.points;
            }
        auto all = verify::cost_figures(stages, wall, points, direct);
        for (const auto* goal : {&verify::isocsm_over_direct, &verify::playback_over_transient}) {
            double value = goal == &verify::isocsm_over_direct ? all.over_direct : all.point_ratio;
            std::cout << fmt::format("{:<46} {:<22} {:>5}  {:>9.3f}  {:<12}  {}\n", goal->name, "all cells", round,
                                     value, goal->target_text(), verify::verdict(*goal, value));
        }
    }
    std::cout << "\nThe rows of all cells take the sums of the times and point counts of the round's cells. "
                 "The goals of transistor transient over one playback and of reading a model over one playback "
                 "are measured by bench_playback_cost (reports/playback_cost.txt).\n\n";

    std::cout << "4 Agreement of the Tables\n"
              << "=========================\n\n"
              << "The table compares isocsm's tables with the direct method's on the same grid, every timing group "
                 "of the cell, delay (cell_rise, cell_fall) and transition (rise_transition, fall_transition) "
                 "apart. Each difference is isocsm less direct, in percent of the direct value and in ps. Medians "
                 "are of the magnitudes, and the worst entries keep their sign.\n\n";
    std::cout << fmt::format("{:<22} {:>5}  {:>7}  {:>16}  {:>16}  {:>16}  {:>16}\n", "cell", "round", "entries",
                             "delay median", "delay worst", "trans. median", "trans. worst");
    auto pair = [](double percent, double seconds) { return fmt::format("{:.2f}% {:.2f}ps", percent, seconds * 1e12); };
    for (const auto& r : rounds)
        std::cout << fmt::format("{:<22} {:>5}  {:>7}  {:>16}  {:>16}  {:>16}  {:>16}\n", r.cell, r.round,
                                 r.delay.entries + r.transition.entries,
                                 pair(r.delay.median_percent, r.delay.median_seconds),
                                 pair(r.delay.worst_percent, r.delay.worst_seconds),
                                 pair(r.transition.median_percent, r.transition.median_seconds),
                                 pair(r.transition.worst_percent, r.transition.worst_seconds));
    std::cout << "\nThe worst entries are at:\n\n";
    for (const auto& r : rounds)
        std::cout << fmt::format("- {} round {}: delay {} and {}, transition {} and {}\n", short_name(r.cell), r.round,
                                 r.delay.worst_percent_at, r.delay.worst_seconds_at, r.transition.worst_percent_at,
                                 r.transition.worst_seconds_at);

    std::cout << "\n5 Conditions\n"
              << "============\n\n"
              << fmt::format("isocsm ran as `isocsm --root ROOT characterise --config {} --corner {} --cells CELL "
                             "--jobs 1` in a fresh copy of cells/, decks/ and signoff/, so its cache started empty, "
                             "and its time is the wall time of that process. The direct method reads every timing "
                             "group of the library that the run wrote, with its index_1 and index_2, and runs one "
                             "ngspice session (decks/direct_tran.sp, num_threads=1) for each input edge of each "
                             "side state, in which every grid point alters the input ramp and the load, runs its "
                             "transient at the step and largest step of the transistor checks for their length and a third "
                             "of a picosecond more, appends its input and output, and frees its analysis with destroy all. Its sessions ran one after "
                             "another on an empty cache of their own, and its time is that of the sessions and of "
                             "reading and measuring their results. Delay and transition are measured with the "
                             "thresholds and derate of the library header, as for the NLDM tables, and the group "
                             "without `when` of an input with several side states holds the envelope of the direct "
                             "states. A point without a crossing or a failed session stops the benchmark.\n\n",
                             config, corner_name)
              << "The runs alternate, isocsm then direct, twice a cell, so that drift of the machine load falls on "
                 "both methods. The wall times are from one run on a shared machine.\n";
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 3) {
        std::cerr << "usage: bench_direct_cost RUN ISOCSM [--cells A,B] [--rounds N]\n";
        return 2;
    }
    std::string run_name = argv[1];
    fs::path isocsm = fs::absolute(argv[2]);
    std::vector<std::string> cells = default_cells;
    int rounds = default_rounds;
    for (int k = 3; k < argc; ++k) {
        std::string option = argv[k];
        if (option == "--cells" && k + 1 < argc) {
            cells.clear();
            std::stringstream list(argv[++k]);
            std::string cell;
            while (std::getline(list, cell, ','))
                cells.push_back(cell);
        } else if (option == "--rounds" && k + 1 < argc) {
            rounds = std::stoi(argv[++k]);
        } else {
            std::cerr << "bench_direct_cost: unknown argument " << option << "\n";
            return 2;
        }
    }

    try {
        auto source = project_root();
        auto work = source / "build" / "bench" / "direct_cost";
        fs::remove_all(work);
        fs::create_directories(work);

        // a snapshot of the binary and the root files, so that a rebuild during the run changes nothing
        auto binary = work / "isocsm";
        fs::copy_file(isocsm, binary);
        copy_root(source, work / "source");
        set_project_root(work / "source");

        corner::Corner corner;
        for (const auto& request : flow::corners_of_config(work / "source", config))
            if (request.name == corner_name)
                corner = corner::Corner{request.process, request.vdd, request.temp, false};
        if (corner.name() != corner_name)
            throw Error(config + " has no corner " + corner_name);

        std::vector<Round> results;
        for (const auto& cell : cells)
            for (int round = 1; round <= rounds; ++round) {
                auto folder = work / (short_name(cell) + "_" + std::to_string(round));
                copy_root(work / "source", folder / "root");

                std::cerr << "bench_direct_cost: " << cell << " round " << round << ", isocsm\n";
                Round result;
                result.cell = cell;
                result.round = round;
                result.isocsm = run_isocsm(binary, folder / "root", cell);
                std::cerr << "bench_direct_cost: " << cell << " round " << round << ", isocsm "
                          << fmt::format("{:.1f}", result.isocsm.wall) << " s, direct\n";
                result.direct = run_direct(result.isocsm, cell, corner, folder / "direct_cache");
                std::cerr << "bench_direct_cost: " << cell << " round " << round << ", direct "
                          << fmt::format("{:.1f}", result.direct.wall) << " s for " << result.direct.points
                          << " points\n";

                result.cost = verify::cost_figures(result.isocsm.stages, result.isocsm.wall, result.direct.points,
                                                   result.direct.wall);
                result.delay = verify::table_difference(tables_of(result.isocsm.groups, true),
                                                        tables_of(result.direct.tables, true));
                result.transition = verify::table_difference(tables_of(result.isocsm.groups, false),
                                                             tables_of(result.direct.tables, false));
                fs::remove_all(folder / "root" / "build" / "cache");
                fs::remove_all(folder / "direct_cache");
                results.push_back(std::move(result));
            }
        report(run_name, results);
    } catch (const std::exception& error) {
        std::cerr << "bench_direct_cost: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
