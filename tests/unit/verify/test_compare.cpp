// =============================================================================
// test_compare.cpp  Arc bound and transistor-level measurement
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "base/error.hpp"
#include "verify/compare.hpp"
#include "../headers.hpp"

using namespace isocsm;
using testing_support::uneven_header;

namespace {

constexpr double ps = 1e-12;
const verify::ArcBound five_two{0.05, 2 * ps};

// Transient rows of time, input A and output Y at 0, 10, 20, 60 and 100 ps
spice::Result transient(const std::vector<double>& input, const std::vector<double>& output)
{
    const std::vector<double> time = {0, 10 * ps, 20 * ps, 60 * ps, 100 * ps};
    spice::Result result;
    for (std::size_t k = 0; k < time.size(); ++k)
        result.rows.push_back({time[k], input[k], output[k]});
    return result;
}

const csm::ArcState arc{"A", "Y", {}};
const csm::Stage stage{{"Y"}, {}, {}, {{{"A"}, {"Y"}}}};
const std::vector<double> input_rise = {0, 0.5, 1.0, 1.0, 1.0};
const std::vector<double> input_fall = {1.0, 0.5, 0, 0, 0};
const std::vector<double> output_rise = {0, 0, 0.5, 0.9, 1.0};
const std::vector<double> output_fall = {1.0, 1.0, 0.5, 0.1, 0};

}  // namespace

// -----------------------------------------------------------------------------
// Arc bound
// -----------------------------------------------------------------------------

TEST(ArcBound, AllowanceIsTheLargerOfShareAndFloor)
{
    EXPECT_DOUBLE_EQ(verify::arc_allowance(100 * ps, five_two), 5 * ps);
    EXPECT_DOUBLE_EQ(verify::arc_allowance(20 * ps, five_two), 2 * ps);
    EXPECT_DOUBLE_EQ(verify::arc_allowance(-100 * ps, five_two), 5 * ps);
}

TEST(ArcBound, JustPastEachLimit)
{
    timing::Point spice{100 * ps, 20 * ps};
    auto inside = verify::compare({104.9 * ps, 21.9 * ps}, spice, 1 * ps, 1e-15, true, five_two);
    EXPECT_TRUE(inside.pass());
    auto delay_out = verify::compare({105.1 * ps, 20 * ps}, spice, 1 * ps, 1e-15, true, five_two);
    EXPECT_FALSE(delay_out.pass());
    auto transition_out = verify::compare({100 * ps, 22.1 * ps}, spice, 1 * ps, 1e-15, true, five_two);
    EXPECT_FALSE(transition_out.pass());
    auto early = verify::compare({94.9 * ps, 20 * ps}, spice, 1 * ps, 1e-15, true, five_two);
    EXPECT_FALSE(early.pass());
}

TEST(ArcBound, MissQuotesTheWorseQuantityInBothOrders)
{
    // allowances 5 ps of delay and 2 ps of transition
    timing::Point spice{100 * ps, 20 * ps};
    auto quote = [&](double delay, double transition) {
        return verify::compare({delay * ps, transition * ps}, spice, 1 * ps, 1e-15, true, five_two).quote();
    };
    EXPECT_EQ(quote(105.1, 20), "error 5.10% (5.10 ps) of delay");
    EXPECT_EQ(quote(94.9, 20), "error -5.10% (-5.10 ps) of delay");
    EXPECT_EQ(quote(100, 22.1), "error 10.50% (2.10 ps) of transition");
    EXPECT_EQ(quote(110, 22.1), "error 10.00% (10.00 ps) of delay");       // 2 against 1.05 allowances
    EXPECT_EQ(quote(105.1, 24), "error 20.00% (4.00 ps) of transition");   // 1.02 against 2

    // a tie gives delay
    timing::Point even{100 * ps, 100 * ps};
    EXPECT_EQ(verify::compare({110 * ps, 110 * ps}, even, 1 * ps, 1e-15, true, five_two).quote(),
              "error 10.00% (10.00 ps) of delay");
}

TEST(ArcBound, UnsetOrGarbledBoundFails)
{
    timing::Point spice{100 * ps, 20 * ps};
    EXPECT_THROW(verify::compare(spice, spice, 1 * ps, 1e-15, true, verify::ArcBound{}), Error);
    EXPECT_THROW(verify::check_bound({0.05, 0}), Error);
    EXPECT_THROW(verify::check_bound({-0.05, 2 * ps}), Error);
    EXPECT_THROW(verify::check_bound({std::nan(""), 2 * ps}), Error);
    EXPECT_NO_THROW(verify::check_bound(five_two));
}

// -----------------------------------------------------------------------------
// Transistor-level measurement
// -----------------------------------------------------------------------------

TEST(TransistorPoint, InputThresholdsByHand)
{
    // VDD 1 V, input slope 0.05 V/ps from 0 to 20 ps.
    //   A rising through 45% = 0.45 V at 9 ps; Y falling through 60% = 0.6 V at 18 ps: delay 9 ps.
    //   Y from 80% at 14 ps to 20% at 50 ps over the 0.5 derate: 72 ps.
    //   The fall threshold 55% on the input would give 7 ps.
    auto header = uneven_header();
    auto fall = verify::transistor_point(transient(input_rise, output_fall), arc, stage, true, false, 1.0, header);
    EXPECT_NEAR(fall.delay, 9 * ps, 1e-3 * ps);
    EXPECT_NEAR(fall.transition, 72 * ps, 1e-3 * ps);

    //   A falling through 55% = 0.55 V at 9 ps; Y rising through 40% = 0.4 V at 18 ps: delay 9 ps.
    //   Y from 30% at 16 ps to 70% at 40 ps over the 0.5 derate: 48 ps.
    //   The rise threshold 45% on the input would give 7 ps.
    auto rise = verify::transistor_point(transient(input_fall, output_rise), arc, stage, false, true, 1.0, header);
    EXPECT_NEAR(rise.delay, 9 * ps, 1e-3 * ps);
    EXPECT_NEAR(rise.transition, 48 * ps, 1e-3 * ps);
}

TEST(TransistorPoint, WrongOutputEdgeFails)
{
    auto header = uneven_header();
    auto message_of = [&](const std::vector<double>& input, const std::vector<double>& output, bool input_rising,
                          bool output_rising) {
        try {
            verify::transistor_point(transient(input, output), arc, stage, input_rising, output_rising, 1.0, header);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };

    auto as_buffer_rising = message_of(input_rise, output_fall, true, true);
    EXPECT_NE(as_buffer_rising.find("expected rising, found falling"), std::string::npos) << as_buffer_rising;
    auto as_buffer_falling = message_of(input_fall, output_rise, false, false);
    EXPECT_NE(as_buffer_falling.find("expected falling, found rising"), std::string::npos) << as_buffer_falling;
}

// -----------------------------------------------------------------------------
// Node voltages
// -----------------------------------------------------------------------------

namespace {

// Transistor samples every 10 ps from 0 to 60 ps
csm::Waveforms transistor_nodes(const std::vector<double>& x, const std::vector<double>& y)
{
    csm::Waveforms waves;
    for (int k = 0; k <= 6; ++k)
        waves.time.push_back(10 * k * ps);
    waves.volts["X"] = x;
    waves.volts["Y"] = y;
    return waves;
}

// Playback every 5 ps from 0 to 40 ps, settled after
ita::PlayResult played_nodes(const std::vector<double>& x, const std::vector<double>& y)
{
    ita::PlayResult result;
    for (int k = 0; k <= 8; ++k)
        result.time.push_back(5 * k * ps);
    result.volts["X"] = x;
    result.volts["Y"] = y;
    return result;
}

}  // namespace

TEST(NodeGaps, ByHand)
{
    // transistor X ramps 0.7 to 0 V over 0 to 60 ps; playback X holds 0.02 V
    // high until 20 ps, then falls to 0 at 40 ps and stays
    auto transistor = transistor_nodes({0.7, 0.7, 0.6, 0.3, 0.1, 0.0, 0.0}, {0, 0, 0, 0, 0, 0, 0});
    auto playback = played_nodes({0.72, 0.72, 0.72, 0.66, 0.60, 0.45, 0.30, 0.15, 0.0},
                                 {0.01, 0.01, 0.01, 0.01, 0.01, 0.01, 0.01, 0.01, 0.01});
    auto gaps = verify::node_gaps(transistor, playback, {"X", "Y"});
    EXPECT_NEAR(gaps.at("X").start, 0.02, 1e-12);
    // at 30 ps playback reads 0.30 V against 0.3 V, at 20 ps 0.60 against
    // 0.6, at 10 ps 0.72 against 0.7, at 40 ps 0.0 against 0.1
    EXPECT_NEAR(gaps.at("X").largest, 0.1, 1e-12);
    EXPECT_NEAR(gaps.at("X").time, 40 * ps, 1e-18);
    EXPECT_NEAR(gaps.at("Y").start, 0.01, 1e-12);
    EXPECT_NEAR(gaps.at("Y").largest, 0.01, 1e-12);
}

TEST(NodeGaps, LargestInBothOrders)
{
    auto early = transistor_nodes({0, 0.2, 0, 0, 0, 0, 0}, {0, 0, 0, 0, 0.3, 0, 0});
    auto flat = played_nodes({0, 0, 0, 0, 0, 0, 0, 0, 0}, {0, 0, 0, 0, 0, 0, 0, 0, 0});
    auto gaps = verify::node_gaps(early, flat, {"X", "Y"});
    EXPECT_NEAR(gaps.at("X").largest, 0.2, 1e-12);
    EXPECT_NEAR(gaps.at("X").time, 10 * ps, 1e-18);
    EXPECT_NEAR(gaps.at("Y").largest, 0.3, 1e-12);
    EXPECT_NEAR(gaps.at("Y").time, 40 * ps, 1e-18);

    auto late = transistor_nodes({0, 0, 0, 0, 0.3, 0, 0}, {0, 0.2, 0, 0, 0, 0, 0});
    gaps = verify::node_gaps(late, flat, {"X", "Y"});
    EXPECT_NEAR(gaps.at("X").largest, 0.3, 1e-12);
    EXPECT_NEAR(gaps.at("Y").largest, 0.2, 1e-12);
}

TEST(NodeGaps, PlaybackHoldsItsLastValue)
{
    auto transistor = transistor_nodes({0, 0, 0, 0, 0, 0, 0.05}, {0, 0, 0, 0, 0, 0, 0});
    auto playback = played_nodes({0, 0, 0, 0, 0, 0, 0, 0, 0}, {0, 0, 0, 0, 0, 0, 0, 0, 0});
    auto gaps = verify::node_gaps(transistor, playback, {"X"});
    EXPECT_NEAR(gaps.at("X").largest, 0.05, 1e-12);
    EXPECT_NEAR(gaps.at("X").time, 60 * ps, 1e-18);
}

TEST(NodeGaps, MissingOrGarbledInputFails)
{
    auto transistor = transistor_nodes({0, 0, 0, 0, 0, 0, 0}, {0, 0, 0, 0, 0, 0, 0});
    auto playback = played_nodes({0, 0, 0, 0, 0, 0, 0, 0, 0}, {0, 0, 0, 0, 0, 0, 0, 0, 0});
    EXPECT_THROW(verify::node_gaps(transistor, playback, {"Z"}), Error);

    auto short_wave = transistor;
    short_wave.volts["X"].pop_back();
    EXPECT_THROW(verify::node_gaps(short_wave, playback, {"X"}), Error);

    auto nan_wave = playback;
    nan_wave.volts["X"][3] = std::nan("");
    EXPECT_THROW(verify::node_gaps(transistor, nan_wave, {"X"}), Error);

    auto late_start = playback;
    for (auto& t : late_start.time)
        t += 1 * ps;
    EXPECT_THROW(verify::node_gaps(transistor, late_start, {"X"}), Error);

    EXPECT_THROW(verify::node_gaps(csm::Waveforms{}, playback, {"X"}), Error);
    EXPECT_THROW(verify::node_gaps(transistor, ita::PlayResult{}, {"X"}), Error);
}
