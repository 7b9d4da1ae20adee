// =============================================================================
// chain.cpp  Solver checks on the level-1 inverter chain
// =============================================================================
#include "verify/chain.hpp"

#include <cmath>
#include <limits>
#include <sstream>

#include "base/error.hpp"
#include "base/text.hpp"
#include "ita/ita.hpp"
#include "ita/netlist.hpp"
#include "ita/newton.hpp"

namespace isocsm::verify {

namespace {

std::string picoseconds(double seconds) { return figure(seconds * 1e12) + " ps"; }

// Output waveforms of a solver run
Traces traces_of(const ita::Waveforms<double>& run, const ita::Netlist& netlist,
                 const std::vector<std::string>& outputs)
{
    Traces traces;
    traces.time = run.time;
    traces.nodes = outputs;
    for (const auto& name : outputs) {
        const int node = netlist.node(name);
        std::vector<double> wave;
        wave.reserve(run.volts.size());
        for (const auto& point : run.volts)
            wave.push_back(point[node]);
        traces.volts.push_back(std::move(wave));
    }
    return traces;
}

std::vector<double> crossings(const Traces& traces, double level)
{
    std::vector<double> out;
    for (const auto& wave : traces.volts) {
        const auto crossing = first_crossing(traces.time, wave, level);
        out.push_back(crossing ? *crossing : std::numeric_limits<double>::quiet_NaN());
    }
    return out;
}

}  // namespace

// -----------------------------------------------------------------------------
// ngspice deck
// -----------------------------------------------------------------------------

spice::Deck chain_deck(const ChainOptions& options, const std::vector<std::string>& outputs)
{
    std::string probes;
    for (const auto& name : outputs)
        probes += (probes.empty() ? "v(" : " v(") + name + ")";

    spice::Deck deck;
    deck.title = "chain_gear1 " + options.circuit.filename().string();
    deck.text = spice::render_file("chain_gear1.sp", {
                                                         {"circuit", options.circuit.stem().string()},
                                                         {"step", figure(options.step, 17)},
                                                         {"stop", figure(options.step * double(options.steps), 17)},
                                                         {"max_step", figure(options.step, 17)},
                                                         {"probes", probes},
                                                     });
    deck.links = {{"circuit.sp", options.circuit}};
    deck.result_file = "result.txt";
    deck.rows = std::size_t(options.steps) + 1;
    deck.rows_at_least = true;
    deck.columns = outputs.size() + 1;
    return deck;
}

// -----------------------------------------------------------------------------
// Runs
// -----------------------------------------------------------------------------

ChainFigures run_chain(const ChainOptions& options)
{
    if (!(options.step > 0) || options.steps < 1)
        throw Error("chain run needs a positive step and step count");
    const auto netlist = ita::read_netlist(options.circuit);
    const auto& circuit = netlist.circuit;

    ChainFigures figures;
    for (int node : circuit.unknown())
        figures.outputs.push_back(circuit.name(node));
    const auto& outputs = figures.outputs;

    // ngspice at its own time points
    const auto result = spice::run(chain_deck(options, outputs), options.run);
    Traces ngspice;
    ngspice.nodes = outputs;
    ngspice.volts.assign(outputs.size(), {});
    for (const auto& row : result.rows) {
        ngspice.time.push_back(row[0]);
        for (std::size_t n = 0; n < outputs.size(); ++n)
            ngspice.volts[n].push_back(row[n + 1]);
    }
    check_traces(ngspice, "ngspice result " + result.folder.string());
    figures.ngspice_points = long(ngspice.time.size());
    figures.ngspice_step = largest_step(ngspice.time);

    // DC operating point, from the .ic values where given
    std::vector<double> start(circuit.size(), 0.0);
    for (const auto& [node, volts] : netlist.initial)
        start[node] = volts;
    ita::dc_operating_point(circuit, start, 0.0, 0.2);

    // full Newton on the fixed step
    ita::FullNewton fixed(circuit, options.step);
    fixed.start(start);
    ita::Waveforms<double> newton;
    newton.time.push_back(fixed.time());
    newton.volts.push_back(fixed.volts());
    for (long k = 0; k < options.steps; ++k) {
        figures.newton_iterations += fixed.step();
        newton.time.push_back(fixed.time());
        newton.volts.push_back(fixed.volts());
    }
    const Traces reference = traces_of(newton, netlist, outputs);

    // against ngspice on the grid
    const Traces grid = resample(ngspice, reference.time);
    figures.grid = largest_difference(reference, grid);
    figures.grid_crossing = largest_crossing_difference(reference, grid, options.level);

    // full Newton on ngspice's time points
    ita::FullNewton following(circuit, options.step);
    following.start(start, ngspice.time.front());
    ita::Waveforms<double> followed;
    followed.time.push_back(following.time());
    followed.volts.push_back(following.volts());
    for (std::size_t k = 1; k < ngspice.time.size(); ++k) {
        following.step_to(ngspice.time[k]);
        followed.time.push_back(following.time());
        followed.volts.push_back(following.volts());
    }
    const Traces on_steps = traces_of(followed, netlist, outputs);
    figures.steps = largest_difference(on_steps, ngspice);
    figures.steps_crossing = largest_crossing_difference(on_steps, ngspice, options.level);

    // ITA at every tolerance
    figures.newton_crossings = crossings(reference, options.level);
    figures.ngspice_crossings = crossings(grid, options.level);
    for (double tau : options.taus) {
        const auto run = ita::ita(circuit, start, options.step, options.steps, tau);
        const Traces relaxed = traces_of(run, netlist, outputs);
        ItaFigures ita;
        ita.tau = tau;
        ita.difference = largest_difference(relaxed, reference);
        ita.crossing = largest_crossing_difference(relaxed, reference, options.level);
        ita.evaluations = run.evaluations;
        figures.ita.push_back(ita);
        figures.ita_crossings.push_back(crossings(relaxed, options.level));
    }
    return figures;
}

// -----------------------------------------------------------------------------
// Bounds
// -----------------------------------------------------------------------------

std::vector<std::string> chain_misses(const ChainFigures& figures, const ChainBounds& bounds)
{
    std::vector<std::string> misses;
    auto volts = [&](const std::string& what, const Worst& worst, double bound) {
        if (!(worst.value <= bound))
            misses.push_back(what + ": " + figure(worst.value * 1e3) + " mV on " + worst.node + " at " +
                             picoseconds(worst.time) + ", above " + figure(bound * 1e3) + " mV");
    };

    // A crossing error past 2 ps names that size, so that a gross error reads
    // apart from a near miss.
    auto crossing = [&](const std::string& what, const Worst& worst, double bound) {
        if (worst.value <= bound)
            return;
        const double past = worst.value > 2e-12 ? 2e-12 : bound;
        misses.push_back(what + ": crossing error beyond " + picoseconds(past) + " on " + worst.node + " (" +
                         picoseconds(worst.value) + ")");
    };

    // Times are read with 15 digits, so a step is above the bound only past
    // a part in 1e9 of it.
    if (!(figures.ngspice_step.value <= bounds.ngspice_step * (1 + 1e-9)))
        misses.push_back("ngspice took a step of " + picoseconds(figures.ngspice_step.value) + " ending at " +
                         picoseconds(figures.ngspice_step.time) + ", above " + picoseconds(bounds.ngspice_step));

    volts("full Newton against ngspice on the grid", figures.grid, bounds.grid);
    crossing("full Newton against ngspice on the grid", figures.grid_crossing, bounds.grid_crossing);
    volts("full Newton on ngspice's time points", figures.steps, bounds.steps);
    crossing("full Newton on ngspice's time points", figures.steps_crossing, bounds.steps_crossing);

    for (const auto& ita : figures.ita) {
        const std::string what = "ITA tau " + figure(ita.tau) + " V against full Newton";
        volts(what, ita.difference, bounds.ita_taus * ita.tau);
        crossing(what, ita.crossing, bounds.ita_crossing);
    }
    return misses;
}

// -----------------------------------------------------------------------------
// Report
// -----------------------------------------------------------------------------

std::string chain_report(const ChainFigures& figures)
{
    std::ostringstream out;
    auto line = [&out](const std::string& name, double value) { out << name << " = " << figure(value, 8) << '\n'; };

    line("ngspice_points", double(figures.ngspice_points));
    line("ngspice_step_ps", figures.ngspice_step.value * 1e12);
    line("grid_mv", figures.grid.value * 1e3);
    line("grid_crossing_ps", figures.grid_crossing.value * 1e12);
    line("steps_mv", figures.steps.value * 1e3);
    line("steps_crossing_ps", figures.steps_crossing.value * 1e12);
    line("newton_iterations", double(figures.newton_iterations));
    for (const auto& ita : figures.ita) {
        const std::string tag = "ita_" + figure(-std::log10(ita.tau), 3) + "_";
        line(tag + "difference_taus", ita.difference.value / ita.tau);
        line(tag + "crossing_fs", ita.crossing.value * 1e15);
        line(tag + "evaluations", double(ita.evaluations));
    }

    // crossings of each output
    out << "crossings of " << figures.outputs.size() << " outputs (ps): node, full Newton, ngspice";
    for (const auto& ita : figures.ita)
        out << ", ITA tau " << figure(ita.tau);
    out << '\n';
    for (std::size_t n = 0; n < figures.outputs.size(); ++n) {
        out << "  " << figures.outputs[n] << ", " << figure(figures.newton_crossings[n] * 1e12, 8) << ", "
            << figure(figures.ngspice_crossings[n] * 1e12, 8);
        for (const auto& crossings : figures.ita_crossings)
            out << ", " << figure(crossings[n] * 1e12, 8);
        out << '\n';
    }
    return out.str();
}

}  // namespace isocsm::verify
