// =============================================================================
// test_time_point.cpp  One NLDM point played back on a resistive inverter
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "base/error.hpp"
#include "timing/nldm.hpp"

using namespace isocsm;

namespace {

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;
constexpr double vdd = 0.7;
constexpr double conductance = 1e-4;  // S, each side

kit::Header header_of(double lower, double upper, double derate)
{
    kit::Header header;
    header.nom_voltage = vdd;
    header.input_threshold_rise = header.input_threshold_fall = 50;
    header.output_threshold_rise = header.output_threshold_fall = 50;
    header.slew_lower_rise = header.slew_lower_fall = lower;
    header.slew_upper_rise = header.slew_upper_fall = upper;
    header.slew_derate = derate;
    return header;
}

// Current into Y: pull-up (VDD - Y) g (1 - A/VDD), pull-down Y g A/VDD.
// Bilinear, so a 2 x 2 table holds it exactly.
double inverter_current(double in, double out)
{
    return conductance * ((vdd - out) * (1 - in / vdd) - out * in / vdd);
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
    for (double t = 0; t < ramp.start + ramp.duration + 20 * load / conductance; t += h) {
        double k1 = slope(t, v), k2 = slope(t + h / 2, v + h / 2 * k1);
        double k3 = slope(t + h / 2, v + h / 2 * k2), k4 = slope(t + h, v + h * k3);
        v += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
        time.push_back(t + h);
        volts.push_back(v);
    }
    bool output_rising = !input_rising;
    double first = timing::crossing(time, volts, vdd * (output_rising ? 0.1 : 0.9), output_rising);
    double second = timing::crossing(time, volts, vdd * (output_rising ? 0.9 : 0.1), output_rising);
    double middle = timing::crossing(time, volts, vdd * 0.5, output_rising);
    return {middle - (ramp.start + ramp.duration / 2), (second - first) / header.slew_derate};
}

}  // namespace

TEST(TimePoint, ResistiveInverterAgainstRungeKutta)
{
    // Tolerance is the time-step share of the accuracy budget, 0.2 ps
    auto header = header_of(10, 90, 1);
    for (bool rising : {true, false}) {
        auto point = timing::time_point(inverter(), rising, 20 * ps, 1 * ff, header);
        auto expected = reference(rising, 20 * ps, 1 * ff, header);
        EXPECT_NEAR(point.delay, expected.delay, 0.2 * ps) << (rising ? "rise" : "fall");
        EXPECT_NEAR(point.transition, expected.transition, 0.2 * ps) << (rising ? "rise" : "fall");
        EXPECT_GT(point.delay, 1 * ps);
    }
}

TEST(TimePoint, FlatOutputFails)
{
    // No pull-down: the output stays at VDD and never falls through 50%
    auto model = inverter();
    std::vector<double> axis = {-0.1, 0.8}, values;
    for (std::size_t row = 0; row < axis.size(); ++row)
        for (double out : axis)
            values.push_back(conductance * (vdd - out));
    model.currents[0].current.table = csm::Table({axis, axis}, values);
    try {
        timing::time_point(model, true, 20 * ps, 1 * ff, header_of(10, 90, 1));
        FAIL() << "a missing output crossing must fail the point";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("never falls"), std::string::npos) << error.what();
    }
}
