// =============================================================================
// test_playback.cpp  CSM playback against closed forms and full Newton
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <regex>
#include <sstream>
#include <string>

#include "base/error.hpp"
#include "csm/model.hpp"
#include "ita/playback.hpp"

using isocsm::Error;
using isocsm::csm::Model;
using isocsm::csm::Table;
using namespace isocsm::ita;

namespace {

// Linear inverter model: I_Y = g (VDD - V_A - V_Y), C_YY = c_out + miller,
// C_YA = -miller
constexpr double vdd = 0.7;
constexpr double g = 1e-4;          // S
constexpr double c_out = 0.5e-15;   // F
constexpr double miller = 0.1e-15;  // F
constexpr double load = 1.5e-15;    // F

Table constant(const std::vector<double>& a, const std::vector<double>& b, double value)
{
    return Table({a, b}, std::vector<double>(a.size() * b.size(), value));
}

Model linear_inverter(double y_high = 1.25 * vdd)
{
    const auto a = Table::uniform(-0.25 * vdd, 1.25 * vdd, 46);
    const auto y = Table::uniform(-0.25 * vdd, y_high, 46);
    std::vector<double> current;
    for (double va : a)
        for (double vy : y)
            current.push_back(g * (vdd - va - vy));

    Model model;
    model.cell = "INVx1_ASAP7_75t_R";
    model.corner = "tt_0p70v_25c";
    model.vdd = vdd;
    model.input = "A";
    model.output = "Y";
    model.nodes = {"Y"};
    Model::Term term;
    term.current = {"Y", {"A", "Y"}, Table({a, y}, current)};
    model.currents = {term};

    const auto coarse_a = Table::uniform(-0.25 * vdd, 1.25 * vdd, 16);
    const auto coarse_y = Table::uniform(-0.25 * vdd, y_high, 16);
    model.cap_axes = {"A", "Y"};
    model.capacitance = {{constant(coarse_a, coarse_y, 0.3e-15), constant(coarse_a, coarse_y, -miller)},
                         {constant(coarse_a, coarse_y, -miller), constant(coarse_a, coarse_y, c_out + miller)}};
    return model;
}

// Rising input from 0 at t1 to VDD at t2
Pwl ramp(double t1, double t2)
{
    Pwl pwl;
    pwl.time = {0, t1, t2};
    pwl.volts = {0, 0, vdd};
    return pwl;
}

double max_difference(const std::vector<double>& a, const std::vector<double>& b)
{
    double worst = 0;
    for (std::size_t k = 0; k < std::min(a.size(), b.size()); ++k)
        worst = std::max(worst, std::abs(a[k] - b[k]));
    return worst;
}

// Two-stage linear model on three-axis tables of 46 points:
// I_X = g (VDD - V_A - V_X) - g2 (V_X - V_Y), I_Y = g2 (V_X - V_Y) - g3 V_Y
Model linear_stack()
{
    const auto axis = Table::uniform(-0.25 * vdd, 1.25 * vdd, 46);
    const double g2 = 2e-4, g3 = 0.2e-4;
    std::vector<double> ix, iy;
    for (double va : axis)
        for (double vx : axis)
            for (double vy : axis) {
                ix.push_back(g * (vdd - va - vx) - g2 * (vx - vy));
                iy.push_back(g2 * (vx - vy) - g3 * vy);
            }

    Model model;
    model.cell = "NAND2xp33_ASAP7_75t_R";
    model.corner = "tt_0p70v_25c";
    model.vdd = vdd;
    model.input = "A";
    model.output = "Y";
    model.nodes = {"X", "Y"};
    Model::Term x, y;
    x.current = {"X", {"A", "X", "Y"}, Table({axis, axis, axis}, ix)};
    y.current = {"Y", {"A", "X", "Y"}, Table({axis, axis, axis}, iy)};
    model.currents = {x, y};

    const auto coarse = Table::uniform(-0.25 * vdd, 1.25 * vdd, 13);
    const std::vector<std::vector<double>> c{
        {0.3e-15, -0.05e-15, -0.05e-15}, {-0.05e-15, 0.4e-15, -0.1e-15}, {-0.05e-15, -0.1e-15, 0.6e-15}};
    model.cap_axes = {"A", "X", "Y"};
    model.capacitance.assign(3, {});
    for (int k = 0; k < 3; ++k)
        for (int j = 0; j < 3; ++j)
            model.capacitance[k].push_back(
                Table({coarse, coarse, coarse}, std::vector<double>(13 * 13 * 13, c[k][j])));
    return model;
}

}  // namespace

// -----------------------------------------------------------------------------
// Linear inverter
// -----------------------------------------------------------------------------

TEST(Playback, LinearModelMatchesClosedForm)
{
    const double t1 = 10e-12, t2 = 60e-12;
    const Pwl input = ramp(t1, t2);
    const auto result = play(linear_inverter(), input, load);
    const auto& y = result.volts.at("Y");
    ASSERT_EQ(y.size(), result.time.size());
    ASSERT_EQ(result.volts.at("A").size(), result.time.size());
    EXPECT_NEAR(y.front(), vdd, 1e-12);

    // continuous response: (C + CL) V' = g (VDD - V_A - V) + miller V_A'
    const double total = c_out + miller + load;
    const double tau = total / g;
    const double slope = vdd / (t2 - t1);
    const double shift = miller * slope / g;
    auto during = [&](double t) {
        const double x = (t - t1) / tau;
        return vdd - slope * (t - t1) + shift + slope * tau - (shift + slope * tau) * std::exp(-x);
    };
    const double at_end = during(t2);
    auto exact = [&](double t) {
        if (t <= t1)
            return vdd;
        if (t <= t2)
            return during(t);
        return at_end * std::exp(-(t - t2) / tau);
    };

    // backward Euler global error bound h tau max|V''| / 2 at the base step,
    // which every step takes while Y moves
    const double step = PlayOptions{}.step;
    const double curvature = std::max(shift + slope * tau, at_end) / (tau * tau);
    const double bound = step * tau * curvature / 2;
    double worst = 0;
    for (std::size_t k = 0; k < y.size(); ++k)
        worst = std::max(worst, std::abs(y[k] - exact(result.time[k])));
    EXPECT_LT(worst, bound);
    EXPECT_GT(worst, 0.05 * bound);
    std::cout << "closed form: largest difference " << worst * 1e3 << " mV, bound " << bound * 1e3 << " mV\n";

    // the backward Euler recursion itself, step by step
    double v = vdd, worst_recursion = 0;
    for (std::size_t k = 1; k < y.size(); ++k) {
        const double h = result.time[k] - result.time[k - 1];
        const double va = input.at(result.time[k]), va_previous = input.at(result.time[k - 1]);
        v = (total * v / h + g * (vdd - va) + miller * (va - va_previous) / h) / (total / h + g);
        worst_recursion = std::max(worst_recursion, std::abs(y[k] - v));
    }
    EXPECT_LT(worst_recursion, 20 * PlayOptions{}.tau);

    // settled: the last 20 ps within 0.1% of VDD of the final value, not one step earlier
    const double band = 1e-3 * vdd;
    auto settled = [&](std::size_t last) {
        std::size_t first = last;
        while (first > 0 && result.time[first] > result.time[last] - 20e-12 + 1e-19)
            --first;
        for (std::size_t k = first; k <= last; ++k)
            if (std::abs(y[k] - y[last]) > band)
                return false;
        return true;
    };
    EXPECT_TRUE(settled(y.size() - 1));
    EXPECT_FALSE(settled(y.size() - 2));
    EXPECT_GT(result.time.back(), t2);
    EXPECT_EQ(result.steps, long(y.size()) - 1);

    // C/h + g on one node: no off-diagonal term among unknown nodes
    EXPECT_EQ(result.rho_max, 0.0);
    EXPECT_GT(result.evaluations, 0);
}

TEST(Playback, AsymmetricCapacitanceAgainstHandIntegration)
{
    // Row Y of the matrix carries C_YA = -0.3 fF, the transposed entry C_AY
    // is -0.05 fF. With a 0.7 V input ramp over 50 ps (14 mV/ps) the Miller
    // lift of Y is -C_YA x 14 mV/ps / 0.1 mS = 42 mV, against 7 mV with C_AY.
    // tau = (0.6 + 1.5) fF / 0.1 mS = 21 ps, so at the end of the ramp the
    // two differ by 35 mV x (1 - exp(-50 / 21)) = 31.8 mV.
    const double c_ya = -0.3e-15, c_ay = -0.05e-15, c_yy = 0.6e-15;
    auto with_matrix = [&](double row_y, double row_a) {
        Model model = linear_inverter();
        const auto& axes = model.capacitance[0][0].axes();
        model.capacitance = {{constant(axes[0], axes[1], 0.3e-15), constant(axes[0], axes[1], row_a)},
                             {constant(axes[0], axes[1], row_y), constant(axes[0], axes[1], c_yy)}};
        return model;
    };

    // (C_YY + CL) (v - vn) / h + C_YA (va - va_n) / h = g (VDD - va - v)
    const Pwl input = ramp(10e-12, 60e-12);
    auto largest_miss = [&](const PlayResult& result) {
        const auto& y = result.volts.at("Y");
        double v = vdd, worst = 0;
        for (std::size_t k = 1; k < y.size(); ++k) {
            const double h = result.time[k] - result.time[k - 1];
            const double va = input.at(result.time[k]), va_previous = input.at(result.time[k - 1]);
            v = ((c_yy + load) * v / h + g * (vdd - va) - c_ya * (va - va_previous) / h) / ((c_yy + load) / h + g);
            worst = std::max(worst, std::abs(y[k] - v));
        }
        return worst;
    };

    const auto played = play(with_matrix(c_ya, c_ay), input, load);
    EXPECT_LT(largest_miss(played), 20 * PlayOptions{}.tau);
    const auto transposed = play(with_matrix(c_ay, c_ya), input, load);
    EXPECT_GT(largest_miss(transposed), 0.02);
    std::cout << "asymmetric matrix: " << largest_miss(played) * 1e9 << " nV from the hand integration, transposed "
              << largest_miss(transposed) * 1e3 << " mV\n";
}

TEST(Playback, ItaMatchesFullNewton)
{
    for (const Model& model : {linear_inverter(), linear_stack()}) {
        const Pwl input = ramp(10e-12, 40e-12);
        PlayOptions options;
        const auto relaxed = play(model, input, load, options);
        options.reference = true;
        const auto reference = play(model, input, load, options);
        for (const auto& node : model.nodes) {
            const double difference = max_difference(relaxed.volts.at(node), reference.volts.at(node));
            EXPECT_LT(difference, 20 * options.tau) << model.cell << " " << node;
            std::cout << model.cell << " " << node << ": ITA against full Newton " << difference * 1e9 << " nV, "
                      << relaxed.evaluations << " evaluations\n";
        }
        EXPECT_NEAR(relaxed.rho_max, reference.rho_max, 1e-6);
    }
}

TEST(Playback, StackRhoIsTheCouplingRatio)
{
    // rho of row X: (|C_XY|/h + g2) / (C_XX/h + g + g2) at the coarse constant tables
    auto rho_at = [](double h) {
        const double row_x = (0.1e-15 / h + 2e-4) / (0.4e-15 / h + 1e-4 + 2e-4);
        const double row_y = (0.1e-15 / h + 2e-4) / ((0.6e-15 + load) / h + 2e-4 + 0.2e-4);
        return std::max(row_x, row_y);
    };
    PlayOptions fixed;
    fixed.max_step = fixed.step;
    const auto result = play(linear_stack(), ramp(10e-12, 40e-12), load, fixed);
    EXPECT_NEAR(result.rho_max, rho_at(0.1e-12), 1e-12);

    // rho grows with the step, so a grown run peaks at its longest step
    const auto grown = play(linear_stack(), ramp(10e-12, 40e-12), load);
    double longest = 0;
    for (std::size_t k = 1; k < grown.time.size(); ++k)
        longest = std::max(longest, grown.time[k] - grown.time[k - 1]);
    EXPECT_GT(longest, 1e-12);
    EXPECT_NEAR(grown.rho_max, rho_at(longest), 1e-9);
    EXPECT_GT(grown.rho_max, result.rho_max + 0.1);
}

TEST(Playback, GroupModeAtATightLimit)
{
    // two evaluations a time point force group Newton on the stage nodes X and Y
    PlayOptions tight;
    tight.evaluation_factor = 1;
    const auto grouped = play(linear_stack(), ramp(10e-12, 40e-12), load, tight);
    const auto relaxed = play(linear_stack(), ramp(10e-12, 40e-12), load);
    EXPECT_EQ(relaxed.group_solves, 0);
    EXPECT_GT(grouped.group_solves, 0);
    ASSERT_FALSE(grouped.log.empty());
    EXPECT_NE(grouped.log[0].find(": group Newton on X Y in "), std::string::npos) << grouped.log[0];

    const auto& a = grouped.volts.at("Y");
    const auto& b = relaxed.volts.at("Y");
    double largest = 0;
    for (std::size_t k = 0; k < std::min(a.size(), b.size()); ++k)
        largest = std::max(largest, std::abs(a[k] - b[k]));
    EXPECT_LT(largest, 1e-6);

    tight.strict = true;
    EXPECT_THROW(play(linear_stack(), ramp(10e-12, 40e-12), load, tight), isocsm::NonConvergence);
}

// -----------------------------------------------------------------------------
// Limits
// -----------------------------------------------------------------------------

TEST(Playback, OutputLeavingItsTableFails)
{
    // a Y axis that ends at VDD: the Miller bump at the input edge leaves it
    const Model model = linear_inverter(vdd);
    try {
        play(model, ramp(10e-12, 60e-12), load);
        FAIL() << "playback outside the table passed";
    } catch (const Error& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("node Y at 0.700"), std::string::npos) << message;
        EXPECT_NE(message.find("t = 10.1 ps"), std::string::npos) << message;
        auto miss = dynamic_cast<const isocsm::MeasuredMiss*>(&error);
        ASSERT_NE(miss, nullptr) << message;
        EXPECT_EQ(message.find(miss->quote()), 0u) << message;
        EXPECT_TRUE(std::regex_match(miss->quote(), std::regex(R"(node Y at 0\.70[0-9]{2} V, [0-9]+\.[0-9] mV outside )"
                                                               R"(its table range -0\.[0-9]{4} to 0\.7000 V)")))
            << miss->quote();
    }

    // the same model with a falling input stays inside
    Pwl falling;
    falling.time = {0, 10e-12, 60e-12};
    falling.volts = {vdd, vdd, 0};
    EXPECT_NO_THROW(play(linear_inverter(vdd + vdd / 30), falling, load));
}

TEST(Playback, BadInputsFail)
{
    const Model model = linear_inverter();
    Pwl backwards;
    backwards.time = {0, 20e-12, 10e-12};
    backwards.volts = {0, vdd, vdd};
    EXPECT_THROW(play(model, backwards, load), Error);
    EXPECT_THROW(play(model, Pwl{}, load), Error);
    EXPECT_THROW(play(model, ramp(10e-12, 20e-12), -1e-15), Error);

    Model unknown = model;
    unknown.currents[0].current.controls[0] = "B";
    EXPECT_THROW(play(unknown, ramp(10e-12, 20e-12), load), Error);
}

TEST(Playback, PwlSteps)
{
    Pwl pwl;
    pwl.time = {0, 10e-12, 10e-12, 20e-12};
    pwl.volts = {0, 0, 0.5, 0.7};
    EXPECT_EQ(pwl.at(-1e-12), 0);
    EXPECT_EQ(pwl.at(5e-12), 0);
    EXPECT_EQ(pwl.at(10e-12), 0.5);
    EXPECT_NEAR(pwl.at(15e-12), 0.6, 1e-15);
    EXPECT_EQ(pwl.at(30e-12), 0.7);
}

// -----------------------------------------------------------------------------
// Speed
// -----------------------------------------------------------------------------

TEST(Playback, SpeedOfOneNldmPoint)
{
    // 320 ps input ramp and 2.88 fF, as at the slow corner of a kit grid
    const Model model = linear_stack();
    const Pwl input = ramp(10e-12, 410e-12);
    const auto start = std::chrono::steady_clock::now();
    const auto result = play(model, input, 2.88e-15);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "two-node model: " << result.time.size() - 1 << " steps, " << result.evaluations
              << " evaluations, " << seconds * 1e3 << " ms\n";
    EXPECT_GT(result.time.size(), 4000u);
}

TEST(Playback, ModelWithoutDcPointFails)
{
    // a current table of zeros leaves the DC Jacobian singular
    Model model = linear_inverter();
    const auto& table = model.currents[0].current.table;
    model.currents[0].current.table =
        Table(table.axes(), std::vector<double>(table.values().size(), 0.0));
    EXPECT_THROW(play(model, ramp(10e-12, 20e-12), load), Error);
}
