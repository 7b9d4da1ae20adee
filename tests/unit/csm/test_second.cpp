// =============================================================================
// test_second.cpp  Second calculations of CSM tables and pin capacitance
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <stdexcept>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/extract.hpp"
#include "csm/model.hpp"
#include "csm/pin_capacitance.hpp"
#include "csm/setup.hpp"
#include "csm/structure.hpp"
#include "csm/transient.hpp"
#include "kit/kit.hpp"
#include "spice/spice.hpp"

namespace fs = std::filesystem;
using namespace isocsm;
using namespace isocsm::csm;

namespace {

// -----------------------------------------------------------------------------
// Shared arc
// -----------------------------------------------------------------------------

constexpr double vdd = 0.7;  // V, tt_0p70v_25c

fs::path build_folder()
{
    return fs::read_symlink("/proc/self/exe").parent_path();
}

struct Arc {
    Setup setup;
    ArcState state{"A", "Y", {{"B", 1}, {"C", 1}}};
    Stage stage;
    Model model;
};

// NAND3xp33 input A with B and C high, a 2D model of (A, Y)
const Arc& nand3()
{
    static const Arc arc = [] {
        Arc made;
        spice::RunOptions run;
        run.cache_root = build_folder() / "second_cache";
        run.jobs = 1;
        run.progress = false;
        made.setup = make_setup(kit::KitPaths::from_environment(), "NAND3xp33_ASAP7_75t_R", "tt_0p70v_25c", "tt",
                                vdd, 25, build_folder() / "second_build", run);
        auto view = kit::flatten(read_text(made.setup.netlist_file), made.setup.cell);
        made.stage = derive_stage(view, made.state.input, made.state.output, made.state.side);
        made.model = extract(made.setup, made.state, made.stage);
        return made;
    }();
    return arc;
}

std::size_t axis_of(const Model& model, const std::string& name)
{
    for (std::size_t k = 0; k < model.cap_axes.size(); ++k)
        if (model.cap_axes[k] == name)
            return k;
    throw Error("no capacitance axis " + name);
}

const Table& output_current(const Model& model)
{
    for (const auto& term : model.currents)
        if (term.current.node == model.output && term.weight == 1
            && term.current.controls == std::vector<std::string>{model.input, model.output})
            return term.current.table;
    throw Error("no single output current table over (input, output)");
}

double relative(double value, double reference)
{
    return std::fabs(value - reference) / std::fabs(reference);
}

std::string side_lines(const Arc& arc)
{
    std::string text;
    for (const auto& [pin, level] : arc.state.side)
        text += "vs_" + pin + " " + pin + " 0 dc " + spice_number(level ? vdd : 0.0) + "\n";
    return text;
}

std::map<std::string, std::string> case_values(const Arc& arc)
{
    auto values = deck_values(arc.setup);
    values["arc"] = arc.state.label();
    values["input"] = arc.state.input;
    values["output"] = arc.state.output;
    values["side"] = side_lines(arc);
    return values;
}

std::string case_deck(const std::string& name)
{
    return read_text(fs::path(ISOCSM_CASES_DIR) / "second" / name);
}

// -----------------------------------------------------------------------------
// Operating points
// -----------------------------------------------------------------------------

struct Bias {
    std::size_t input = 0;   // index on current_axis
    std::size_t output = 0;
};

// i(vy) of one .op a bias, from tests/cases/second/op_point.sp
std::vector<double> op_currents(const Arc& arc, const std::vector<Bias>& points)
{
    auto input_axis = current_axis(vdd, AxisKind::input);
    auto output_axis = current_axis(vdd, AxisKind::output);
    std::ostringstream lines;
    for (const auto& point : points)
        lines << "alter va dc = " << spice_number(input_axis.at(point.input)) << "\n"
              << "alter vy dc = " << spice_number(output_axis.at(point.output)) << "\n"
              << "op\nwrdata result.txt i(vy) i(va)\ndestroy all\n";

    auto values = case_values(arc);
    values["points"] = lines.str();
    spice::Deck deck;
    deck.title = "op_point " + arc.setup.cell + " " + arc.state.label();
    deck.text = spice::render(case_deck("op_point.sp"), values);
    deck.links = deck_links(arc.setup);
    deck.result_file = "result.txt";
    deck.rows = points.size();
    deck.columns = 3;

    std::vector<double> currents;
    for (const auto& row : spice::run(deck, arc.setup.run).rows)
        currents.push_back(row[1]);
    return currents;
}

// -----------------------------------------------------------------------------
// Step charge
// -----------------------------------------------------------------------------

constexpr double step_volts = 2e-3;   // V
constexpr double step_start = 10e-12; // s
constexpr double step_ramp = 1e-12;  // s
constexpr double step_stop = 30e-12;  // s
constexpr double step_sample = 0.01e-12;
constexpr double rest_span = 5e-12;   // s averaged before the step and at the end

// Charge that the cell drives into the input and the output while one of
// them steps by step_volts from the bias. The resistive part is taken out as
// the DC current before the step plus its change at the end of the window,
// scaled by the share of the step reached at each sample. No window is short
// enough to make it negligible, because the stepped input changes the output
// current by gm dv (about 15 times the Miller charge over this window).
struct StepCharge {
    double input = 0;   // C
    double output = 0;  // C
};

StepCharge step_charge(const Arc& arc, double input_volts, double output_volts, bool step_output)
{
    auto wave = [](double volts, bool stepped) {
        if (!stepped)
            return "dc " + spice_number(volts);
        return "pwl(0 " + spice_number(volts) + " " + spice_number(step_start) + " " + spice_number(volts) + " "
               + spice_number(step_start + step_ramp) + " " + spice_number(volts + step_volts) + ")";
    };
    auto values = case_values(arc);
    values["input_wave"] = wave(input_volts, !step_output);
    values["output_wave"] = wave(output_volts, step_output);
    values["step"] = spice_number(step_sample);
    values["stop"] = spice_number(step_stop);

    spice::Deck deck;
    deck.title = "step_charge " + arc.setup.cell + " " + arc.state.label() + (step_output ? " output" : " input");
    deck.text = spice::render(case_deck("step_charge.sp"), values);
    deck.links = deck_links(arc.setup);
    deck.result_file = "result.txt";
    deck.rows = static_cast<std::size_t>(std::llround(step_stop / step_sample)) + 1;
    deck.columns = 5;
    auto rows = spice::run(deck, arc.setup.run).rows;

    // columns: time, v(input), v(output), i(va), i(vy)
    std::size_t stepped = step_output ? 2 : 1;
    double start_volts = step_output ? output_volts : input_volts;
    auto mean = [&](std::size_t column, double from, double to) {
        double sum = 0;
        int count = 0;
        for (const auto& row : rows)
            if (row[0] >= from && row[0] <= to) {
                sum += row[column];
                ++count;
            }
        if (count == 0)
            throw Error("step charge: no samples from " + std::to_string(from) + " s");
        return sum / count;
    };
    auto charge = [&](std::size_t column) {
        double before = mean(column, step_start - rest_span, step_start - step_sample);
        double after = mean(column, step_stop - rest_span, step_stop);
        auto capacitive = [&](const std::vector<double>& row) {
            double share = (row[stepped] - start_volts) / step_volts;
            return row[column] - before - (after - before) * share;
        };
        double total = 0;
        for (std::size_t i = 1; i < rows.size(); ++i)
            if (rows[i - 1][0] >= step_start - rest_span)
                total += 0.5 * (capacitive(rows[i - 1]) + capacitive(rows[i])) * (rows[i][0] - rows[i - 1][0]);
        return total;
    };
    return {charge(3), charge(4)};
}

// -----------------------------------------------------------------------------
// Swing charge
// -----------------------------------------------------------------------------

// Charge into the input along a transistor-level swing from the model's
// input row: C_AA dV_A plus C_Aj dV_j of every CSM node j at the midpoint of
// every sample interval
double swing_charge(const Model& model, const Waveforms& waves, bool miller = true)
{
    std::size_t in = axis_of(model, model.input);
    std::vector<const std::vector<double>*> volts;
    for (const auto& axis : model.cap_axes)
        volts.push_back(&waves.volts.at(axis));
    double total = 0;
    for (std::size_t i = 1; i < waves.time.size(); ++i) {
        std::vector<double> point(model.cap_axes.size());
        for (std::size_t k = 0; k < point.size(); ++k)
            point[k] = 0.5 * ((*volts[k])[i] + (*volts[k])[i - 1]);
        for (std::size_t k = 0; k < point.size(); ++k)
            if (miller || k == in)
                total += model.capacitance[in][k].value(point) * ((*volts[k])[i] - (*volts[k])[i - 1]);
    }
    return total;
}

Waveforms swing(const Arc& arc, bool rising)
{
    Edge edge{rising, 10e-12, pin_edge};
    auto deck = transient_deck(arc.setup, arc.state, arc.stage, edge, 1e-18, pin_window, pin_step);
    return read_waveforms(spice::run(deck, arc.setup.run), arc.state, arc.stage);
}

PinCapacitance kit_pin(const Arc& arc)
{
    auto result = spice::run(pin_capacitance_deck(arc.setup, arc.state), arc.setup.run);
    return pin_capacitance(result, vdd, arc.state.label());
}

}  // namespace

// -----------------------------------------------------------------------------
// Current table entry against .op
// -----------------------------------------------------------------------------

// Same bias, model card and solver, so the two differ only by the
// convergence of a sweep against a fresh .op. Measured: 1.1e-6 of the entry
// at worst. The bound of 1e-4 leaves ample margin and still catches the next
// grid point on the output axis, which is 0.85% away at the closest bias.
constexpr double op_bound = 1e-4;

const std::vector<Bias> op_biases{{20, 30}, {30, 20}, {37, 23}};

TEST(Second, CurrentEntryMatchesOperatingPoint)
{
    const auto& arc = nand3();
    const auto& table = output_current(arc.model);
    auto currents = op_currents(arc, op_biases);
    const auto& axes = table.axes();
    for (std::size_t k = 0; k < op_biases.size(); ++k) {
        double entry = table.at({op_biases[k].input, op_biases[k].output});
        std::printf("I_Y(A=%.4f V, Y=%.4f V): table %.6e A, op %.6e A, relative %.2e\n",
                    axes[0][op_biases[k].input], axes[1][op_biases[k].output], entry, currents[k],
                    relative(entry, currents[k]));
        EXPECT_LT(relative(entry, currents[k]), op_bound) << "bias " << k;
    }

    // A high, Y at mid-rail: the pull-down stack sinks current from Y
    EXPECT_GT(axes[0][op_biases[2].input], 0.9 * vdd);
    EXPECT_LT(currents[2], 0);
    EXPECT_LT(table.at({op_biases[2].input, op_biases[2].output}), 0);
}

TEST(Second, CurrentEntryWrongEntryFails)
{
    const auto& arc = nand3();
    const auto& table = output_current(arc.model);
    auto currents = op_currents(arc, op_biases);
    for (std::size_t k = 0; k < op_biases.size(); ++k) {
        double swapped = table.at({op_biases[k].output, op_biases[k].input});
        double neighbour = table.at({op_biases[k].input, op_biases[k].output + 1});
        double doubled = 2 * table.at({op_biases[k].input, op_biases[k].output});
        std::printf("bias %zu: swapped axes %.2e, next output point %.2e, doubled %.2e\n", k,
                    relative(swapped, currents[k]), relative(neighbour, currents[k]), relative(doubled, currents[k]));
        EXPECT_GT(relative(swapped, currents[k]), op_bound) << "bias " << k;
        EXPECT_GT(relative(neighbour, currents[k]), op_bound) << "bias " << k;
        EXPECT_GT(relative(doubled, currents[k]), op_bound) << "bias " << k;
    }
}

// -----------------------------------------------------------------------------
// Capacitance entry against step charge
// -----------------------------------------------------------------------------

// Bias indices on the two-axis capacitance grid: A at 0.350 V and Y at 0.525 V
constexpr std::size_t cap_input_index = 3;
constexpr std::size_t cap_output_index = 5;

// The AC entry is the small-signal slope at 100 MHz, the step charge its
// quasi-static integral over 2 mV. Measured: 4.4e-4 at worst (C_AA). The
// bound of 0.5% still catches C_YY read at the transposed bias, 1.6% away.
constexpr double cap_bound = 0.005;

struct StepMatrix {
    double input_input = 0, output_input = 0, input_output = 0, output_output = 0;  // F, C_kj
};

StepMatrix step_matrix(const Arc& arc)
{
    double input_volts = capacitance_axis(vdd, AxisKind::input, 2).at(cap_input_index);
    double output_volts = capacitance_axis(vdd, AxisKind::output, 2).at(cap_output_index);
    auto input_step = step_charge(arc, input_volts, output_volts, false);
    auto output_step = step_charge(arc, input_volts, output_volts, true);
    return {-input_step.input / step_volts, -input_step.output / step_volts, -output_step.input / step_volts,
            -output_step.output / step_volts};
}

TEST(Second, CapacitanceEntryMatchesStepCharge)
{
    const auto& arc = nand3();
    const auto& model = arc.model;
    std::size_t in = axis_of(model, "A");
    std::size_t out = axis_of(model, "Y");
    auto step = step_matrix(arc);

    std::vector<std::size_t> index(2);
    index[in] = cap_input_index;
    index[out] = cap_output_index;
    struct Entry {
        const char* name;
        double table, second;
    };
    std::vector<Entry> entries{
        {"C_AA", model.capacitance[in][in].at(index), step.input_input},
        {"C_YA", model.capacitance[out][in].at(index), step.output_input},
        {"C_AY", model.capacitance[in][out].at(index), step.input_output},
        {"C_YY", model.capacitance[out][out].at(index), step.output_output},
    };
    for (const auto& entry : entries) {
        std::printf("%s: table %.4f fF, step %.4f fF, relative %.2e\n", entry.name, entry.table * 1e15,
                    entry.second * 1e15, relative(entry.table, entry.second));
        EXPECT_LT(relative(entry.table, entry.second), cap_bound) << entry.name;
    }

    // signs: own entries positive, Miller coupling negative
    EXPECT_GT(step.input_input, 0);
    EXPECT_GT(step.output_output, 0);
    EXPECT_LT(step.output_input, 0);
    EXPECT_LT(step.input_output, 0);
}

TEST(Second, CapacitanceEntryWrongEntryFails)
{
    const auto& arc = nand3();
    const auto& model = arc.model;
    std::size_t in = axis_of(model, "A");
    std::size_t out = axis_of(model, "Y");
    auto step = step_matrix(arc);

    std::vector<std::size_t> index(2);
    index[in] = cap_input_index;
    index[out] = cap_output_index;
    std::vector<std::size_t> swapped(2);
    swapped[in] = cap_output_index;
    swapped[out] = cap_input_index;

    double cross_for_own = relative(model.capacitance[in][out].at(index), step.output_output);
    double doubled = relative(2 * model.capacitance[out][out].at(index), step.output_output);
    double swapped_bias = relative(model.capacitance[out][out].at(swapped), step.output_output);
    double sense = relative(-model.capacitance[out][in].at(index), step.output_input);
    std::printf("C_YY from C_AY %.2e, doubled %.2e, swapped bias %.2e; C_YA of the wrong sense %.2e\n",
                cross_for_own, doubled, swapped_bias, sense);
    EXPECT_GT(cross_for_own, cap_bound);
    EXPECT_GT(doubled, cap_bound);
    EXPECT_GT(swapped_bias, cap_bound);
    EXPECT_GT(sense, cap_bound);
}

// -----------------------------------------------------------------------------
// Pin capacitance against the input row over the swing
// -----------------------------------------------------------------------------

// pin_capacitance integrates the transistor-level current of the input, the
// swing charge the model's quasi-static input row along the voltages of a
// separate transient. Measured: 3.2e-4 at worst (rise). The bound of 1%
// leaves room for the lag of the unforced stack nodes against the quasi-static
// tables, and is far inside the 36% that the Miller term carries.
constexpr double pin_bound = 0.01;

TEST(Second, PinCapacitanceMatchesInputRow)
{
    const auto& arc = nand3();
    const auto& model = arc.model;
    auto pin = kit_pin(arc);
    double rise = swing_charge(model, swing(arc, true)) / vdd;
    double fall = -swing_charge(model, swing(arc, false)) / vdd;
    std::printf("rise: pin %.4f fF, input row %.4f fF, relative %.2e\n", pin.rise * 1e15, rise * 1e15,
                relative(rise, pin.rise));
    std::printf("fall: pin %.4f fF, input row %.4f fF, relative %.2e\n", pin.fall * 1e15, fall * 1e15,
                relative(fall, pin.fall));
    EXPECT_LT(relative(rise, pin.rise), pin_bound);
    EXPECT_LT(relative(fall, pin.fall), pin_bound);
}

TEST(Second, PinCapacitanceWrongRowFails)
{
    const auto& arc = nand3();
    const auto& model = arc.model;
    auto pin = kit_pin(arc);
    auto rising = swing(arc, true);

    // input row without its Miller term, and the whole row doubled
    double own_only = swing_charge(model, rising, false) / vdd;
    double doubled = 2 * swing_charge(model, rising) / vdd;
    std::printf("rise: own term only %.2e, doubled %.2e\n", relative(own_only, pin.rise),
                relative(doubled, pin.rise));
    EXPECT_GT(relative(doubled, pin.rise), pin_bound);
    EXPECT_GT(relative(own_only, pin.rise), pin_bound);
}

// -----------------------------------------------------------------------------
// Two-stage table entry against .op with the internal node forced
// -----------------------------------------------------------------------------

// XOR2xp5 input A with B low: the output stage's table I_Y(A, n1, Y) over
// the NOR node n1. The cache is the project's, which the CI
// characterisation reads.
Arc xor2_arc(const ArcState& state)
{
    Arc made;
    spice::RunOptions run;
    run.cache_root = project_root() / "build" / "cache";
    run.jobs = 1;
    run.progress = false;
    made.setup = make_setup(kit::KitPaths::from_environment(), "XOR2xp5_ASAP7_75t_R", "tt_0p70v_25c", "tt", vdd, 25,
                            project_root() / "build", run);
    made.state = state;
    auto view = kit::flatten(read_text(made.setup.netlist_file), made.setup.cell);
    made.stage = derive_stage(view, made.state.input, made.state.output, made.state.side);
    return made;
}

const Arc& xor2()
{
    static const Arc arc = [] {
        Arc made = xor2_arc(ArcState{"A", "Y", {{"B", 0}}});
        made.model = extract(made.setup, made.state, made.stage);
        return made;
    }();
    return arc;
}

// Internal gate net of the arc: the CSM node that is neither a stack node
// nor the output
std::string internal_node(const Arc& arc)
{
    for (const auto& node : arc.stage.nodes)
        if (node != arc.state.output && !arc.stage.side.count(node))
            return node;
    throw Error(arc.state.label() + ": no internal gate net");
}

const Table& table_over(const Model& model, const std::vector<std::string>& controls)
{
    for (const auto& term : model.currents)
        if (term.current.node == model.output && term.current.controls == controls && term.weight == 1)
            return term.current.table;
    throw Error("no output table over the given controls");
}

struct Bias3 {
    std::size_t input = 0, internal = 0, output = 0;  // indices on current_axis
};

// i(vy) of one .op a bias, from tests/cases/second/op_internal.sp
std::vector<double> internal_op_currents(const Arc& arc, const std::vector<Bias3>& points)
{
    auto input_axis = current_axis(vdd, AxisKind::input);
    auto internal_axis = current_axis(vdd, axis_kind(arc.state, arc.stage, internal_node(arc)));
    auto output_axis = current_axis(vdd, AxisKind::output);
    std::ostringstream lines;
    for (const auto& point : points)
        lines << "alter va dc = " << spice_number(input_axis.at(point.input)) << "\n"
              << "alter vn dc = " << spice_number(internal_axis.at(point.internal)) << "\n"
              << "alter vy dc = " << spice_number(output_axis.at(point.output)) << "\n"
              << "op\nwrdata result.txt i(vy)\ndestroy all\n";

    auto values = case_values(arc);
    values["internal"] = arc.stage.forced_at.at(internal_node(arc));
    values["points"] = lines.str();
    spice::Deck deck;
    deck.title = "op_internal " + arc.setup.cell + " " + arc.state.label();
    deck.text = spice::render(case_deck("op_internal.sp"), values);
    deck.links = deck_links(arc.setup);
    deck.result_file = "result.txt";
    deck.rows = points.size();
    deck.columns = 2;

    std::vector<double> currents;
    for (const auto& row : spice::run(deck, arc.setup.run).rows)
        currents.push_back(row[1]);
    return currents;
}

// A rising with n1 part way down and Y at mid-rail: both the A-B pull-down
// (off, B low) and the pull-up through n1 matter
const Bias3 internal_bias{30, 19, 22};

// A sweep point converges from its neighbour and the .op from scratch, each
// within ngspice's reltol of 1e-3 on branch currents, which bounds their
// difference here. Measured: 5.5e-4. The bound still catches the next point
// of the internal axis, 13% away.
constexpr double internal_op_bound = 1e-3;

TEST(Second, TwoStageEntryMatchesOperatingPoint)
{
    const auto& arc = xor2();
    auto n1 = internal_node(arc);
    const auto& table = table_over(arc.model, {"A", n1, "Y"});
    double current = internal_op_currents(arc, {internal_bias}).at(0);
    double entry = table.at({internal_bias.input, internal_bias.internal, internal_bias.output});
    const auto& axes = table.axes();
    std::printf("I_Y(A=%.4f V, %s=%.4f V, Y=%.4f V): table %.6e A, op %.6e A, relative %.2e\n",
                axes[0][internal_bias.input], n1.c_str(), axes[1][internal_bias.internal], axes[2][internal_bias.output],
                entry, current, relative(entry, current));
    EXPECT_LT(relative(entry, current), internal_op_bound);

    // the entry of the other sense, the internal and output axes swapped, and the next internal point
    double swapped = table.at({internal_bias.input, internal_bias.output, internal_bias.internal});
    double neighbour = table.at({internal_bias.input, internal_bias.internal + 1, internal_bias.output});
    std::printf("negated %.2e, swapped axes %.2e, next internal point %.2e\n", relative(-entry, current),
                relative(swapped, current), relative(neighbour, current));
    EXPECT_GT(relative(-entry, current), internal_op_bound);
    EXPECT_GT(relative(swapped, current), internal_op_bound);
    EXPECT_GT(relative(neighbour, current), internal_op_bound);
}

// -----------------------------------------------------------------------------
// Chosen pin state against its input row
// -----------------------------------------------------------------------------

// XOR2xp5 input B, whose Miller share changes with the level of A. Every
// state is measured and the chosen one, as characterisation writes it, is
// checked against its own model's input row under the bound above.
// Measured at B_A1: 1.9e-4 rise, 5.3e-3 fall. The other state's figures lie
// 3.2% and 2.9% from that row, so a choice of the wrong state is caught.
TEST(Second, ChosenPinStateMatchesInputRow)
{
    std::vector<Arc> arcs;
    std::vector<PinState> states;
    for (int level : {0, 1}) {
        arcs.push_back(xor2_arc(ArcState{"B", "Y", {{"A", level}}}));
        states.push_back({arcs.back().state.label(), kit_pin(arcs.back())});
        std::printf("%s: rise %.4f fF, fall %.4f fF\n", states.back().label.c_str(),
                    states.back().capacitance.rise * 1e15, states.back().capacitance.fall * 1e15);
    }

    std::size_t chosen = largest_state(states);
    auto& arc = arcs.at(chosen);
    const auto& pin = states.at(chosen).capacitance;
    const auto& other = states.at(1 - chosen).capacitance;
    arc.model = extract(arc.setup, arc.state, arc.stage);
    double rise = swing_charge(arc.model, swing(arc, true)) / vdd;
    double fall = -swing_charge(arc.model, swing(arc, false)) / vdd;
    std::printf("%s rise: pin %.4f fF, input row %.4f fF, relative %.2e\n", arc.state.label().c_str(),
                pin.rise * 1e15, rise * 1e15, relative(rise, pin.rise));
    std::printf("%s fall: pin %.4f fF, input row %.4f fF, relative %.2e\n", arc.state.label().c_str(),
                pin.fall * 1e15, fall * 1e15, relative(fall, pin.fall));
    EXPECT_LT(relative(rise, pin.rise), pin_bound);
    EXPECT_LT(relative(fall, pin.fall), pin_bound);

    std::printf("other state against the row: rise %.2e, fall %.2e\n", relative(rise, other.rise),
                relative(fall, other.fall));
    EXPECT_GT(relative(rise, other.rise), pin_bound);
    EXPECT_GT(relative(fall, other.fall), pin_bound);
}

// -----------------------------------------------------------------------------
// Garbled inputs
// -----------------------------------------------------------------------------

TEST(Second, GarbledInputsFail)
{
    const auto& arc = nand3();

    // bias off the grid
    EXPECT_THROW(op_currents(arc, {{current_axis(vdd, AxisKind::input).size(), 0}}), std::out_of_range);

    // case deck without its bias lines
    EXPECT_THROW(spice::render(case_deck("op_point.sp"), case_values(arc)), Error);

    // model without an output table over (input, output)
    Model stripped = arc.model;
    stripped.currents.clear();
    EXPECT_THROW(output_current(stripped), Error);
    EXPECT_THROW(axis_of(stripped, "B"), Error);
}
