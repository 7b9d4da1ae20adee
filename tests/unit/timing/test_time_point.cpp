// =============================================================================
// test_time_point.cpp  One NLDM point played back on a resistive inverter
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <string>

#include "base/error.hpp"
#include "timing/nldm.hpp"
#include "../headers.hpp"

using namespace isocsm;
using testing_support::header_of;
using testing_support::uneven_header;

namespace {

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;
constexpr double vdd = 0.7;
constexpr double pull_up = 0.5e-4;    // S
constexpr double pull_down = 1e-4;    // S

// Current into Y: (VDD - Y) g_up (1 - A/VDD) - Y g_down A/VDD. Bilinear, so a
// 2 x 2 table holds it exactly.
double inverter_current(double in, double out)
{
    return pull_up * (vdd - out) * (1 - in / vdd) - pull_down * out * in / vdd;
}

csm::Model inverter()
{
    csm::Model model;
    model.cell = "RINV";
    model.corner = "tt_0p70v_25c";
    model.vdd = vdd;
    model.input = "A";
    model.output = "Y";
    model.nodes = {"Y"};

    std::vector<double> in_axis = {-0.1, 0.8}, out_axis = {-0.1, 0.8};
    std::vector<double> values;
    for (double in : in_axis)
        for (double out : out_axis)
            values.push_back(inverter_current(in, out));
    model.currents.push_back({{"Y", {"A", "Y"}, csm::Table({in_axis, out_axis}, values)}, 1});
    return model;
}

// Same circuit by RK4 at 1 fs, measured with the same thresholds
timing::Point reference(bool input_rising, double slew, double load, const kit::Header& header)
{
    auto ramp = timing::ramp_for(slew, input_rising, header);
    auto input = [&](double t) {
        double share = std::clamp((t - ramp.start) / ramp.duration, 0.0, 1.0);
        return input_rising ? vdd * share : vdd * (1 - share);
    };
    auto slope = [&](double t, double v) { return inverter_current(input(t), v) / load; };

    double h = 1e-15, v = input_rising ? vdd : 0;
    std::vector<double> time = {0}, volts = {v};
    for (double t = 0; t < ramp.start + ramp.duration + 20 * load / pull_up; t += h) {
        double k1 = slope(t, v), k2 = slope(t + h / 2, v + h / 2 * k1);
        double k3 = slope(t + h / 2, v + h / 2 * k2), k4 = slope(t + h, v + h * k3);
        v += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
        time.push_back(t + h);
        volts.push_back(v);
    }
    bool output_rising = !input_rising;
    double input_pct = input_rising ? header.input_threshold_rise : header.input_threshold_fall;
    double output_pct = output_rising ? header.output_threshold_rise : header.output_threshold_fall;
    double start_pct = output_rising ? header.slew_lower_rise : header.slew_upper_fall;
    double end_pct = output_rising ? header.slew_upper_rise : header.slew_lower_fall;
    double first = timing::crossing(time, volts, vdd * start_pct / 100, output_rising);
    double second = timing::crossing(time, volts, vdd * end_pct / 100, output_rising);
    double middle = timing::crossing(time, volts, vdd * output_pct / 100, output_rising);
    return {middle - (ramp.start + ramp.duration * input_pct / 100), (second - first) / header.slew_derate};
}

}  // namespace

TEST(TimePoint, ResistiveInverterAgainstRungeKutta)
{
    // Tolerance is the time-step share of the accuracy budget, 0.2 ps
    for (const auto& header : {header_of(10, 90, 1), uneven_header()}) {
        for (bool rising : {true, false}) {
            auto label = std::string(rising ? "output fall" : "output rise") +
                         (header.slew_derate == 1 ? ", 10/90" : ", uneven thresholds");
            auto point = timing::time_point(inverter(), rising, !rising, 20 * ps, 1 * ff, header);
            auto expected = reference(rising, 20 * ps, 1 * ff, header);
            EXPECT_NEAR(point.delay, expected.delay, 0.2 * ps) << label;
            EXPECT_NEAR(point.transition, expected.transition, 0.2 * ps) << label;
            EXPECT_GT(point.delay, 1 * ps) << label;
            std::cout << label << ": delay " << point.delay / ps << " ps against " << expected.delay / ps
                      << " ps, transition " << point.transition / ps << " ps against " << expected.transition / ps
                      << " ps\n";
        }

        // The pull-up has half the conductance of the pull-down, so the
        // output rise is slower by several picoseconds and a swapped edge
        // would miss
        auto output_fall = reference(true, 20 * ps, 1 * ff, header);
        auto output_rise = reference(false, 20 * ps, 1 * ff, header);
        EXPECT_GT(output_rise.delay - output_fall.delay, 10 * 0.2 * ps);
        EXPECT_GT(std::abs(output_rise.transition - output_fall.transition), 10 * 0.2 * ps);
    }
}

TEST(TimePoint, SwappedSenseFails)
{
    auto header = header_of(10, 90, 1);
    for (bool rising : {true, false}) {
        try {
            timing::time_point(inverter(), rising, rising, 20 * ps, 1 * ff, header);
            ADD_FAILURE() << "an inverter timed as non-inverting must fail";
        } catch (const Error& error) {
            std::string expected = std::string("output edge expected ") + (rising ? "rising, found falling"
                                                                                  : "falling, found rising");
            EXPECT_NE(std::string(error.what()).find(expected), std::string::npos) << error.what();
        }
    }
}

TEST(TimePoint, FlatOutputFails)
{
    // No pull-down: the output stays at VDD and never crosses VDD/2
    auto model = inverter();
    std::vector<double> axis = {-0.1, 0.8}, values;
    for (std::size_t row = 0; row < axis.size(); ++row)
        for (double out : axis)
            values.push_back(pull_up * (vdd - out));
    model.currents[0].current.table = csm::Table({axis, axis}, values);
    try {
        timing::time_point(model, true, false, 20 * ps, 1 * ff, header_of(10, 90, 1));
        FAIL() << "an output that never switches must fail the point";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("expected falling, found no edge"), std::string::npos)
            << error.what();
    }
}

TEST(TimePoint, PartialSwingFails)
{
    // A pull-up that stays on at a quarter of the pull-down settles the output
    // at VDD / 5 = 0.14 V, past VDD/2 but short of the 10% threshold of 0.07 V
    auto model = inverter();
    std::vector<double> axis = {-0.1, 0.8}, values;
    for (double in : axis)
        for (double out : axis)
            values.push_back(pull_down / 4 * (vdd - out) - pull_down * out * in / vdd);
    model.currents[0].current.table = csm::Table({axis, axis}, values);
    try {
        timing::time_point(model, true, false, 20 * ps, 1 * ff, header_of(10, 90, 1));
        FAIL() << "a missing output crossing must fail the point";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("never falls through 0.07 V"), std::string::npos) << error.what();
    }
}
