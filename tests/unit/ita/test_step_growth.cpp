// =============================================================================
// test_step_growth.cpp  Latent-only step growth in CSM playback
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <vector>

#include "base/error.hpp"
#include "csm/model.hpp"
#include "ita/circuit.hpp"
#include "ita/csm_elements.hpp"
#include "ita/ita.hpp"
#include "ita/newton.hpp"
#include "ita/playback.hpp"

using isocsm::Error;
using isocsm::csm::Model;
using isocsm::csm::Table;
using namespace isocsm::ita;

namespace {

// Linear one-node model whose tables differ at every corner:
// I_Y = g_in (VDD - V_A) - g_out V_Y, C_kj = c_kj (1 + a_kj V_A / VDD + y_kj V_Y / VDD)
constexpr double vdd = 0.7;
constexpr double g_in = 1e-4;    // S
constexpr double g_out = 1.3e-4; // S
constexpr double load = 1e-15;   // F
constexpr double base = 0.1e-12; // s

struct Linear {
    double c, a, y;
    double at(double va, double vy) const { return c * (1 + a * va / vdd + y * vy / vdd); }
};
const Linear c_aa{0.3e-15, 0.05, 0.02}, c_ay{-0.08e-15, 0.2, 0.1};
const Linear c_ya{-0.1e-15, 0.1, 0.3}, c_yy{0.6e-15, 0.3, 0.2};

double current(double va, double vy) { return g_in * (vdd - va) - g_out * vy; }

Table sampled(const Linear& entry, std::size_t count)
{
    const auto axis = Table::uniform(-0.25 * vdd, 1.25 * vdd, count);
    std::vector<double> values;
    for (double va : axis)
        for (double vy : axis)
            values.push_back(entry.at(va, vy));
    return Table({axis, axis}, values);
}

Model linear_model()
{
    const auto axis = Table::uniform(-0.25 * vdd, 1.25 * vdd, 46);
    std::vector<double> values;
    for (double va : axis)
        for (double vy : axis)
            values.push_back(current(va, vy));

    Model model;
    model.cell = "INVx1_ASAP7_75t_R";
    model.corner = "tt_0p70v_25c";
    model.vdd = vdd;
    model.input = "A";
    model.output = "Y";
    model.nodes = {"Y"};
    Model::Term term;
    term.current = {"Y", {"A", "Y"}, Table({axis, axis}, values)};
    model.currents = {term};
    model.cap_axes = {"A", "Y"};
    model.capacitance = {{sampled(c_aa, 16), sampled(c_ay, 16)}, {sampled(c_ya, 16), sampled(c_yy, 16)}};
    return model;
}

// Backward Euler of node Y on the run's own time points, with the matrix at
// the previous voltages; returns the largest difference from the run
double recursion_miss(const PlayResult& result, const Pwl& input, double extra_load)
{
    const auto& y = result.volts.at("Y");
    double v = y.front(), worst = 0;
    for (std::size_t k = 1; k < y.size(); ++k) {
        const double h = result.time[k] - result.time[k - 1];
        const double va = input.at(result.time[k]), van = input.at(result.time[k - 1]);
        const double cyy = c_yy.at(van, v) + extra_load, cya = c_ya.at(van, v);
        v = (cyy * v / h - cya * (va - van) / h + g_in * (vdd - va)) / (cyy / h + g_out);
        worst = std::max(worst, std::abs(y[k] - v));
    }
    return worst;
}

// Output of a run at time t, linear between its points
double output_at(const PlayResult& result, double t)
{
    const auto& y = result.volts.at("Y");
    const auto upper = std::upper_bound(result.time.begin(), result.time.end(), t) - result.time.begin();
    if (upper == 0)
        return y.front();
    if (std::size_t(upper) == result.time.size())
        return y.back();
    const std::size_t i = std::size_t(upper) - 1;
    return y[i] + (y[i + 1] - y[i]) * (t - result.time[i]) / (result.time[i + 1] - result.time[i]);
}

double largest_step(const PlayResult& result, double from, double to)
{
    double largest = 0;
    for (std::size_t k = 1; k < result.time.size(); ++k)
        if (result.time[k - 1] >= from && result.time[k] <= to)
            largest = std::max(largest, result.time[k] - result.time[k - 1]);
    return largest;
}

std::size_t index_of(const PlayResult& result, double t)
{
    const auto found = std::find(result.time.begin(), result.time.end(), t);
    return std::size_t(found - result.time.begin());
}

PlayOptions fixed_step()
{
    PlayOptions options;
    options.max_step = options.step;
    return options;
}

}  // namespace

// -----------------------------------------------------------------------------
// Stepper
// -----------------------------------------------------------------------------

// The CSM matrix term C(vn) (v - vn) / h, the capacitors and group Newton
// must take the step of each time point, so the steppers are driven through
// uneven steps and held against the hand recursion. Node X hangs on Y through
// a conductance, so that a limit of one evaluation forces group Newton.
TEST(StepGrowth, SteppersTakeTheCurrentStep)
{
    const Model model = linear_model();
    const double g_x = 5e-5, c_x = 0.4e-15;
    Pwl input;
    input.time = {0, 1e-12, 9e-12};
    input.volts = {0, 0, vdd};

    Circuit<double> circuit;
    const int ground = circuit.add_fixed("0", [](const double&) { return 0.0; });
    const int a = circuit.add_fixed("A", [&input](const double& t) { return input.at(t); });
    const int y = circuit.add_node("Y");
    const int x = circuit.add_node("X");
    circuit.emplace<CsmCurrent>(y, std::vector<int>{a, y}, model.currents[0].current.table);
    circuit.emplace<CsmCapacitance>(std::vector<int>{a, y}, std::vector<int>{1}, model.capacitance);
    circuit.emplace<Capacitor<double>>(y, ground, load);
    circuit.emplace<Conductance<double>>(y, x, g_x);
    circuit.emplace<Capacitor<double>>(x, ground, c_x);
    circuit.build();

    std::vector<double> v0(circuit.size(), 0.0);
    v0[y] = v0[x] = g_in * vdd / g_out;
    const std::vector<double> steps{0.1e-12, 0.37e-12, 2e-12, 0.05e-12, 1.3e-12, 0.4e-12, 3e-12, 0.1e-12, 5e-12};

    // backward Euler of Y and X on the given points, by Cramer's rule
    auto miss_of = [&](const std::vector<double>& time, const std::vector<double>& wave_y,
                       const std::vector<double>& wave_x) {
        double vy = wave_y.front(), vx = wave_x.front(), worst = 0;
        for (std::size_t k = 1; k < time.size(); ++k) {
            const double h = time[k] - time[k - 1];
            const double va = input.at(time[k]), van = input.at(time[k - 1]);
            const double cyy = c_yy.at(van, vy) + load, cya = c_ya.at(van, vy);
            const double a11 = cyy / h + g_out + g_x, a12 = -g_x;
            const double a21 = -g_x, a22 = c_x / h + g_x;
            const double b1 = cyy * vy / h - cya * (va - van) / h + g_in * (vdd - va);
            const double b2 = c_x * vx / h;
            const double det = a11 * a22 - a12 * a21;
            vy = (b1 * a22 - a12 * b2) / det;
            vx = (a11 * b2 - a21 * b1) / det;
            worst = std::max({worst, std::abs(wave_y[k] - vy), std::abs(wave_x[k] - vx)});
        }
        return worst;
    };

    auto check = [&](auto& stepper, const char* name) {
        stepper.start(v0, 0.0);
        std::vector<double> time{0}, wave_y{v0[y]}, wave_x{v0[x]};
        double t = 0;
        for (double h : steps) {
            t += h;
            stepper.step_to(t);
            EXPECT_NEAR(stepper.last_step(), h, 1e-9 * h) << name;
            time.push_back(stepper.time());
            wave_y.push_back(stepper.volts()[y]);
            wave_x.push_back(stepper.volts()[x]);
        }
        const double miss = miss_of(time, wave_y, wave_x);

        // the same voltages against a recursion at the first step alone
        std::vector<double> even(time.size());
        for (std::size_t k = 0; k < even.size(); ++k)
            even[k] = double(k) * steps[0];
        const double wrong = miss_of(even, wave_y, wave_x);
        std::printf("%s on uneven steps: %.3g V from the hand recursion, %.3g V from one at a fixed step\n", name,
                    miss, wrong);
        EXPECT_LT(miss, 20 * 1e-9) << name;
        EXPECT_GT(wrong, 1e-3) << name;
    };

    Ita<double> relaxed(circuit, base, 1e-9);
    check(relaxed, "ITA");
    RelaxOptions tight;
    tight.limit = 1;
    tight.mode = Mode::group;
    Ita<double> grouped(circuit, base, 1e-9, tight);
    check(grouped, "group Newton");
    EXPECT_GT(grouped.relaxation().group_solves(), 0);
    FullNewton newton(circuit, base);
    check(newton, "full Newton");

    // a fixed step after step_to counts from the last time set
    relaxed.start(v0, 0.0);
    relaxed.step_to(0.35e-12);
    relaxed.step();
    EXPECT_DOUBLE_EQ(relaxed.time(), 0.45e-12);
    EXPECT_THROW(relaxed.step_to(0.45e-12), Error);
    newton.start(v0, 0.0);
    newton.step_to(0.35e-12);
    newton.step();
    EXPECT_DOUBLE_EQ(newton.time(), 0.45e-12);
}

// -----------------------------------------------------------------------------
// Time points
// -----------------------------------------------------------------------------

// Flat for 200 ps, a step to VDD, then flat to 600 ps
TEST(StepGrowth, GrowsWhileLatentAndLandsOnTheStep)
{
    const Model model = linear_model();
    const double edge = 200e-12, end = 600e-12;
    Pwl input;
    input.time = {0, edge, edge, end};
    input.volts = {0, 0, vdd, vdd};

    const auto grown = play(model, input, load);
    const auto fixed = play(model, input, load, fixed_step());
    const auto& t = grown.time;
    const auto& y = grown.volts.at("Y");
    const auto& a = grown.volts.at("A");
    ASSERT_EQ(grown.steps, long(t.size()) - 1);
    ASSERT_EQ(fixed.steps, long(fixed.time.size()) - 1);

    // the step doubles from 0.1 ps to 5 ps over the flat start
    const std::vector<double> ladder{0.1e-12, 0.2e-12, 0.4e-12, 0.8e-12, 1.6e-12, 3.2e-12, 5e-12, 5e-12};
    ASSERT_GT(t.size(), ladder.size() + 1);
    for (std::size_t k = 0; k < ladder.size(); ++k)
        EXPECT_NEAR(t[k + 1] - t[k], ladder[k], 1e-6 * base) << "step " << k + 1;
    EXPECT_NEAR(largest_step(grown, 0, edge), 5e-12, 1e-6 * base);

    // one base step into the input step, and a point on it with the later value
    const std::size_t on_edge = index_of(grown, edge);
    ASSERT_LT(on_edge, t.size()) << "no time point at 200 ps";
    ASSERT_GT(on_edge, 0u);
    EXPECT_EQ(t[on_edge - 1], edge - base);
    EXPECT_EQ(a[on_edge - 1], 0.0);
    EXPECT_EQ(a[on_edge], vdd);

    // the first node to move is at the step, and the next step is the base step
    std::size_t first_move = 0;
    for (std::size_t k = 1; k < t.size() && first_move == 0; ++k)
        if (std::abs(y[k] - y[k - 1]) > PlayOptions{}.tau)
            first_move = k;
    EXPECT_EQ(first_move, on_edge);
    ASSERT_LT(first_move + 1, t.size());
    EXPECT_NEAR(t[first_move + 1] - t[first_move], base, 1e-6 * base);

    // base steps while Y moves, growth again once it is latent, a point at 600 ps
    for (std::size_t k = first_move + 1; k < t.size(); ++k) {
        if (std::abs(y[k] - y[k - 1]) <= PlayOptions{}.tau)
            break;
        EXPECT_NEAR(t[k] - t[k - 1], base, 1e-6 * base) << "at " << t[k] * 1e12 << " ps";
    }
    EXPECT_NEAR(largest_step(grown, edge, end), 5e-12, 1e-6 * base);
    EXPECT_LT(index_of(grown, end), t.size()) << "no time point at 600 ps";
    EXPECT_GE(t.back(), end + 20e-12 - 1e-6 * base);

    // a grown step never moves a latent node
    EXPECT_GT(grown.grown_steps, 0);
    EXPECT_EQ(grown.grown_motion, 0.0);
    EXPECT_EQ(fixed.grown_steps, 0);

    // against the fixed run. The hand recursion is left to full Newton below,
    // because a latent node rests up to tau (C / h + g) / g from its DC level.
    double difference = 0;
    for (std::size_t k = 0; k < fixed.time.size(); ++k)
        difference = std::max(difference, std::abs(output_at(grown, fixed.time[k]) - fixed.volts.at("Y")[k]));
    std::printf("step into 200 ps: %ld steps grown, %ld fixed, %ld and %ld evaluations, fixed run %.3g V\n",
                grown.steps, fixed.steps, grown.evaluations, fixed.evaluations, difference);
    EXPECT_LT(difference, 20 * PlayOptions{}.tau);
    EXPECT_LT(grown.steps, fixed.steps / 2);
}

// Ramp corners off the 0.1 ps grid are landed on exactly
TEST(StepGrowth, LandsOnEveryRampCorner)
{
    const Model model = linear_model();
    Pwl input;
    input.time = {0, 10.03e-12, 60.08e-12, 100e-12};
    input.volts = {0, 0, vdd, vdd};
    const auto grown = play(model, input, load);
    for (double corner : input.time)
        EXPECT_LT(index_of(grown, corner), grown.time.size()) << "no time point at " << corner * 1e12 << " ps";

    // base steps along the ramp, none of them across a corner
    for (std::size_t k = 1; k < grown.time.size(); ++k) {
        const double from = grown.time[k - 1], to = grown.time[k];
        if (from >= input.time[1] && to <= input.time[2])
            EXPECT_LE(to - from, base * (1 + 1e-6)) << "at " << to * 1e12 << " ps";
        for (double corner : input.time)
            EXPECT_FALSE(corner > from && corner < to) << "step over " << corner * 1e12 << " ps";
    }
    EXPECT_GT(largest_step(grown, 0, input.time[1]), 2e-12);
    EXPECT_LT(recursion_miss(grown, input, load), 20 * PlayOptions{}.tau);
}

// Full Newton moves latent nodes a little, so its grown steps carry motion
// through C(vn) (v - vn) / h at the grown step, which the hand recursion checks
TEST(StepGrowth, FullNewtonGrownStepMotion)
{
    const Model model = linear_model();
    Pwl input;
    input.time = {0, 200e-12, 200e-12, 600e-12};
    input.volts = {0, 0, vdd, vdd};
    PlayOptions options;
    options.reference = true;
    const auto grown = play(model, input, load, options);
    options.max_step = options.step;
    const auto fixed = play(model, input, load, options);
    double difference = 0;
    for (std::size_t k = 0; k < fixed.time.size(); ++k)
        difference = std::max(difference, std::abs(output_at(grown, fixed.time[k]) - fixed.volts.at("Y")[k]));
    const double miss = recursion_miss(grown, input, load);
    std::printf("full Newton: %ld steps grown (%ld longer than 0.1 ps), %ld fixed, largest motion in a grown step "
                "%.3g V, recursion %.3g V, fixed run %.3g V\n",
                grown.steps, grown.grown_steps, fixed.steps, grown.grown_motion, miss, difference);
    EXPECT_GT(grown.grown_steps, 0);
    EXPECT_GT(grown.grown_motion, 0.0);
    EXPECT_LT(miss, 1e-9);
    EXPECT_LT(difference, 20 * PlayOptions{}.tau);
}

// -----------------------------------------------------------------------------
// Limits
// -----------------------------------------------------------------------------

TEST(StepGrowth, StepLimitJustPast)
{
    const Model model = linear_model();
    Pwl input;
    input.time = {0, 200e-12, 200e-12};
    input.volts = {0, 0, vdd};
    for (const PlayOptions& start : {PlayOptions{}, fixed_step()}) {
        const long steps = play(model, input, load, start).steps;
        PlayOptions options = start;
        options.step_limit = steps;
        EXPECT_NO_THROW(play(model, input, load, options)) << steps;
        options.step_limit = steps - 1;
        EXPECT_THROW(play(model, input, load, options), Error) << steps;
    }
}

TEST(StepGrowth, GrowthAndMaximumStepMustBeUsable)
{
    const Model model = linear_model();
    Pwl input;
    input.time = {0, 20e-12, 30e-12};
    input.volts = {0, 0, vdd};
    const double nan = std::numeric_limits<double>::quiet_NaN();
    for (double growth : {0.0, -2.0, 0.5, nan}) {
        PlayOptions options;
        options.growth = growth;
        EXPECT_THROW(play(model, input, load, options), Error) << growth;
    }
    for (double largest : {0.0, -5e-12, 0.099e-12, nan}) {
        PlayOptions options;
        options.max_step = largest;
        EXPECT_THROW(play(model, input, load, options), Error) << largest;
    }
    for (double settle : {0.0, -20e-12, nan}) {
        PlayOptions options;
        options.settle_time = settle;
        EXPECT_THROW(play(model, input, load, options), Error) << settle;
    }

    // a factor of 1 keeps the base step but lands on the corners
    PlayOptions flat;
    flat.growth = 1;
    const auto kept = play(model, input, load, flat);
    EXPECT_NEAR(largest_step(kept, 0, kept.time.back()), base, 1e-6 * base);
    EXPECT_LT(index_of(kept, 30e-12), kept.time.size());
    EXPECT_NO_THROW(play(model, input, load, fixed_step()));
}
