// =============================================================================
// transient.cpp  Transistor-level transients and forced operating points
// =============================================================================
#include "csm/transient.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "base/error.hpp"
#include "base/text.hpp"

namespace isocsm::csm {

namespace {

std::string probe_of(const ArcState& arc, const Stage& stage, const std::string& node)
{
    if (node == arc.output || node == arc.input)
        return "v(" + node + ")";
    return "v(xdut." + stage.forced_at.at(node) + ")";
}

}  // namespace

// -----------------------------------------------------------------------------
// Transient
// -----------------------------------------------------------------------------

spice::Deck transient_deck(const Setup& setup, const ArcState& arc, const Stage& stage, const Edge& edge,
                           double load, double stop, double step)
{
    double low = edge.rising ? 0.0 : setup.vdd;
    double high = edge.rising ? setup.vdd : 0.0;
    std::ostringstream sources;
    sources << input_source() << " " << arc.input << " 0 pwl(0 " << spice_number(low) << " "
            << spice_number(edge.start) << " " << spice_number(low) << " "
            << spice_number(edge.start + edge.duration) << " " << spice_number(high) << ")\n";
    sources << side_lines(setup, arc);

    std::string probes = probe_of(arc, stage, arc.input);
    for (const auto& node : stage.nodes)
        probes += " " + probe_of(arc, stage, node);

    auto deck = arc_deck("tran_cell.sp", setup, arc,
                    {{"output", arc.output},
                     {"load", spice_number(load)},
                     {"sources", sources.str()},
                     {"step", spice_number(step)},
                     {"stop", spice_number(stop)},
                     {"max_step", spice_number(std::max(step, 1e-12))},
                     {"probes", probes}},
                    static_cast<std::size_t>(std::llround(stop / step)) + 1, 2 + stage.nodes.size(),
                    edge.rising ? " rise" : " fall");
    deck.retry_options = pivot_retry;
    deck.third_options = pivot_third;
    return deck;
}

spice::Deck start_deck(const Setup& setup, const ArcState& arc, const Stage& stage, bool input_high, double load)
{
    std::ostringstream sources;
    sources << input_source() << " " << arc.input << " 0 dc " << spice_number(input_high ? setup.vdd : 0.0) << "\n";
    sources << side_lines(setup, arc);
    std::string probes;
    for (const auto& node : stage.nodes)
        probes += (probes.empty() ? "" : " ") + probe_of(arc, stage, node);
    auto deck = arc_deck("op_start.sp", setup, arc,
                         {{"sources", sources.str()}, {"probes", probes}, {"output", arc.output},
                          {"load", spice_number(load)}},
                         3, 1 + stage.nodes.size(), input_high ? " high" : " low");
    deck.retry_options = pivot_retry;
    deck.third_options = pivot_third;
    return deck;
}

StartSpread start_spread(const spice::Result& result, const Stage& stage)
{
    if (result.rows.size() != 3)
        throw Error("start deck " + result.folder.string() + " holds " + std::to_string(result.rows.size()) +
                    " rows, expected two of the transient and one of the operating point");
    for (const auto& row : result.rows)
        if (row.size() != stage.nodes.size() + 1)
            throw Error("start deck " + result.folder.string() + " has rows of another width than its nodes");
    if (result.rows[0][0] != 0 || !(result.rows[1][0] > 0))
        throw Error("start deck " + result.folder.string() + " does not begin its transient at t = 0");
    StartSpread spread;
    for (std::size_t k = 0; k < stage.nodes.size(); ++k) {
        double difference = std::fabs(result.rows[0][1 + k] - result.rows[2][1 + k]);
        if (!std::isfinite(difference))
            throw Error("start deck " + result.folder.string() + " holds a node that is not finite");
        if (spread.node.empty() || difference > spread.volts) {
            spread.volts = difference;
            spread.node = stage.nodes[k];
        }
    }
    if (spread.node.empty())
        throw Error("start deck of a stage without CSM nodes");
    return spread;
}

Waveforms read_waveforms(const spice::Result& result, const ArcState& arc, const Stage& stage)
{
    Waveforms waves;
    std::vector<std::string> names{arc.input};
    names.insert(names.end(), stage.nodes.begin(), stage.nodes.end());
    for (const auto& row : result.rows) {
        if (row.size() != names.size() + 1)
            throw Error("transient " + result.folder.string() + ": a row has " + std::to_string(row.size()) + " columns");
        waves.time.push_back(row[0]);
        for (std::size_t k = 0; k < names.size(); ++k)
            waves.volts[names[k]].push_back(row[1 + k]);
    }
    return waves;
}

// -----------------------------------------------------------------------------
// Forced operating points
// -----------------------------------------------------------------------------

spice::Deck forced_deck(const Setup& setup, const ArcState& arc, const Stage& stage,
                        const std::vector<std::vector<double>>& points)
{
    std::vector<std::string> sources{input_source()};
    for (const auto& node : stage.nodes)
        sources.push_back(node_source(node));
    std::string currents;
    for (const auto& node : stage.nodes)
        currents += " i(" + node_source(node) + ")";

    std::ostringstream lines;
    for (const auto& point : points) {
        if (point.size() != sources.size())
            throw Error(arc.label() + ": a forced point needs " + std::to_string(sources.size()) + " voltages");
        for (std::size_t k = 0; k < sources.size(); ++k)
            lines << "alter " << sources[k] << " dc = " << spice_number(point[k]) << "\n";
        lines << "op\nwrdata result.txt" << currents << "\ndestroy all\n";
    }

    // No retry: KLU solved the singular-matrix warnings of INVx1_ASAP7_75t_R
    // A at tt_0p63v_125c without a warning, but its currents were 2e21 uA
    return arc_deck("op_forced.sp", setup, arc,
                    {{"sources", source_lines(setup, arc, stage, 0.0, std::vector<double>(stage.nodes.size(), 0.0), false)},
                     {"points", lines.str()}},
                    points.size(), 1 + stage.nodes.size());
}

// -----------------------------------------------------------------------------
// Trajectory check
// -----------------------------------------------------------------------------

std::string TrajectoryReport::describe() const
{
    std::ostringstream text;
    text << "trajectory: worst current error " << worst * 1e6 << " uA on " << worst_node << " at "
         << worst_time * 1e12 << " ps, " << 100 * worst / largest << "% of the largest current "
         << largest * 1e6 << " uA (bound " << 100 * trajectory_bound << "%)";
    return text.str();
}

std::string TrajectoryReport::quote() const
{
    return "trajectory error " + fixed(100 * worst / largest, 2) + "% (" + fixed(worst * 1e6, 2)
           + " uA) of the largest current";
}

std::vector<double> instants_of(const Waveforms& waves, const ArcState& arc, const Edge& edge, double vdd)
{
    const auto& output = waves.volts.at(arc.output);
    if (output.empty())
        throw Error(arc.label() + ": empty transient");
    double final_value = output.back();
    double band = 0.02 * vdd;

    // last sample outside the settling band
    std::size_t settled = 0;
    for (std::size_t i = 0; i < output.size(); ++i)
        if (std::fabs(output[i] - final_value) > band)
            settled = i + 1;
    // the output must hold its final value over the last samples of the run
    constexpr std::size_t hold = 20;
    if (settled == 0 || settled + hold > output.size())
        throw Error(arc.label() + ": the output never moves or never settles in the transient");

    double first = edge.start;
    double last = waves.time[settled];
    std::vector<double> instants;
    for (std::size_t k = 0; k < trajectory_instants; ++k)
        instants.push_back(first + (last - first) * (k + 0.5) / trajectory_instants);
    return instants;
}

std::vector<std::vector<double>> points_at(const Waveforms& waves, const ArcState& arc, const Stage& stage,
                                           const std::vector<double>& instants)
{
    std::vector<std::string> names{arc.input};
    names.insert(names.end(), stage.nodes.begin(), stage.nodes.end());
    std::vector<std::vector<double>> points;
    for (double t : instants) {
        auto after = std::lower_bound(waves.time.begin(), waves.time.end(), t);
        if (after == waves.time.begin() || after == waves.time.end())
            throw Error(arc.label() + ": instant outside the transient");
        std::size_t i = after - waves.time.begin();
        double share = (t - waves.time[i - 1]) / (waves.time[i] - waves.time[i - 1]);
        std::vector<double> point;
        for (const auto& name : names) {
            const auto& volts = waves.volts.at(name);
            point.push_back(volts[i - 1] + share * (volts[i] - volts[i - 1]));
        }
        points.push_back(point);
    }
    return points;
}

double model_current(const Model& model, const std::string& node, const std::vector<double>& volts)
{
    std::vector<std::string> names{model.input};
    names.insert(names.end(), model.nodes.begin(), model.nodes.end());
    double total = 0;
    bool found = false;
    for (const auto& term : model.currents) {
        if (term.current.node != node)
            continue;
        std::vector<double> point;
        for (const auto& control : term.current.controls) {
            auto at = std::find(names.begin(), names.end(), control);
            if (at == names.end())
                throw Error(model.cell + ": control " + control + " is not a model voltage");
            point.push_back(volts.at(at - names.begin()));
        }
        total += term.weight * term.current.table.value(point);
        found = true;
    }
    if (!found)
        throw Error(model.cell + ": no current table for node " + node);
    return total;
}

TrajectoryReport compare_trajectory(const Model& model, const std::vector<std::vector<double>>& points,
                                    const spice::Result& forced, const std::vector<double>& instants)
{
    if (forced.rows.size() != points.size() || instants.size() != points.size())
        throw Error(model.cell + ": " + std::to_string(forced.rows.size()) + " forced rows for "
                    + std::to_string(points.size()) + " points");
    TrajectoryReport report;
    for (std::size_t p = 0; p < points.size(); ++p) {
        for (std::size_t k = 0; k < model.nodes.size(); ++k) {
            double measured = forced.rows[p].at(1 + k);
            double error = std::fabs(model_current(model, model.nodes[k], points[p]) - measured);
            report.largest = std::max(report.largest, std::fabs(measured));
            if (error > report.worst) {
                report.worst = error;
                report.worst_time = instants[p];
                report.worst_node = model.nodes[k];
            }
        }
    }
    if (!(report.largest > 0))
        throw Error(model.cell + ": no current flows along the trajectory");
    return report;
}

TrajectoryReport check_trajectory(const Setup& setup, const ArcState& arc, const Stage& stage, const Model& model,
                                  const Edge& edge, double load)
{
    double stop = edge.start + 2 * edge.duration + 500e-12;
    auto waves = read_waveforms(spice::run(transient_deck(setup, arc, stage, edge, load, stop, 0.1e-12), setup.run),
                                arc, stage);
    auto instants = instants_of(waves, arc, edge, setup.vdd);
    auto points = points_at(waves, arc, stage, instants);
    auto forced = spice::run(forced_deck(setup, arc, stage, points), setup.run);
    return compare_trajectory(model, points, forced, instants);
}

}  // namespace isocsm::csm
