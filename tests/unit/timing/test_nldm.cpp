// =============================================================================
// test_nldm.cpp  Ramps, crossings and grid refinement of NLDM tables
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <utility>

#include "base/error.hpp"
#include "timing/nldm.hpp"
#include "../headers.hpp"

using namespace isocsm;
using testing_support::header_of;
using testing_support::uneven_header;
using timing::Point;

namespace {

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;

// Tent of height one on a grid cell, zero on and outside its edges
double tent(double x, double low, double high)
{
    double centre = (low + high) / 2, half = (high - low) / 2;
    return std::max(0.0, 1 - std::abs(x - centre) / half);
}

// Bilinear delay and transition, exact under interpolation
Point plane(double slew, double load)
{
    return {5 * ps + 0.5 * slew + 4e3 * load + 2e14 * slew * load, 3 * ps + 0.8 * slew + 9e3 * load};
}

// Timer that fails when a point is asked for twice
struct CountingTimer {
    explicit CountingTimer(std::function<Point(double, double)> timed) : function(std::move(timed)) {}

    std::function<Point(double, double)> function;
    std::set<std::pair<double, double>> asked;
    bool repeated = false;

    timing::Timer timer()
    {
        return [this](double slew, double load) {
            if (!asked.insert({slew, load}).second)
                repeated = true;
            return function(slew, load);
        };
    }
};

const std::vector<double> kit_slews = {5 * ps, 10 * ps, 20 * ps, 40 * ps};
const std::vector<double> kit_loads = {0.72 * ff, 1.44 * ff, 2.88 * ff};

bool contains(const std::vector<double>& axis, const std::vector<double>& points)
{
    return std::all_of(points.begin(), points.end(),
                       [&](double x) { return std::find(axis.begin(), axis.end(), x) != axis.end(); });
}

}  // namespace

// -----------------------------------------------------------------------------
// Ramps
// -----------------------------------------------------------------------------

TEST(Ramp, TenNinetyUnitDerate)
{
    auto ramp = timing::ramp_for(20 * ps, true, header_of(10, 90, 1));
    EXPECT_DOUBLE_EQ(ramp.duration, 25 * ps);
    EXPECT_GE(ramp.start, 0);
}

TEST(Ramp, ThirtySeventyHalfDerate)
{
    // 40 ps index: threshold span 20 ps, 40% of the swing, so 50 ps rail to rail
    auto ramp = timing::ramp_for(40 * ps, false, header_of(30, 70, 0.5));
    EXPECT_DOUBLE_EQ(ramp.duration, 50 * ps);
}

TEST(Ramp, FallUsesFallThresholds)
{
    auto header = header_of(10, 90, 1);
    header.slew_lower_fall = 20;
    header.slew_upper_fall = 80;
    EXPECT_DOUBLE_EQ(timing::ramp_for(30 * ps, false, header).duration, 50 * ps);
    EXPECT_DOUBLE_EQ(timing::ramp_for(30 * ps, true, header).duration, 37.5 * ps);
}

TEST(Ramp, BadInputsFail)
{
    EXPECT_THROW(timing::ramp_for(20 * ps, true, header_of(90, 10, 1)), Error);
    EXPECT_THROW(timing::ramp_for(20 * ps, true, header_of(10, 90, 0)), Error);
    EXPECT_THROW(timing::ramp_for(0, true, header_of(10, 90, 1)), Error);
    EXPECT_THROW(timing::ramp_for(std::nan(""), true, header_of(10, 90, 1)), Error);
}

// -----------------------------------------------------------------------------
// Crossings
// -----------------------------------------------------------------------------

TEST(Crossing, RisingByHand)
{
    // 0.35 V lies a quarter of the way from 0.3 V to 0.5 V, between 2 ps and 3 ps
    std::vector<double> time = {0, 1 * ps, 2 * ps, 3 * ps, 4 * ps};
    std::vector<double> volts = {0, 0.1, 0.3, 0.5, 0.7};
    EXPECT_NEAR(timing::crossing(time, volts, 0.35, true), 2.25 * ps, 1e-27);
}

TEST(Crossing, FallingByHand)
{
    // A rise through 0.35 V comes first and is passed over
    std::vector<double> time = {0, 1 * ps, 2 * ps, 3 * ps, 4 * ps};
    std::vector<double> volts = {0.3, 0.7, 0.6, 0.2, 0};
    EXPECT_NEAR(timing::crossing(time, volts, 0.35, false), 2.625 * ps, 1e-27);
}

TEST(Crossing, MissingCrossingFails)
{
    std::vector<double> time = {0, 1 * ps, 2 * ps};
    std::vector<double> volts = {0.7, 0.5, 0.4};
    EXPECT_THROW(timing::crossing(time, volts, 0.3, false), Error);
    EXPECT_THROW(timing::crossing(time, volts, 0.45, true), Error);
}

TEST(Crossing, GarbledWaveformFails)
{
    EXPECT_THROW(timing::crossing({0, 1 * ps}, {0, 0.5, 0.7}, 0.35, true), Error);
    EXPECT_THROW(timing::crossing({}, {}, 0.35, true), Error);
}

// -----------------------------------------------------------------------------
// Measurement
// -----------------------------------------------------------------------------

namespace {

const std::vector<double> edge_time = {0, 10 * ps, 20 * ps, 60 * ps, 100 * ps};
const std::vector<double> rising_edge = {0, 0, 0.5, 0.9, 1.0};   // V, VDD = 1 V
const std::vector<double> falling_edge = {1.0, 1.0, 0.5, 0.1, 0};

}  // namespace

TEST(Measure, RisingOutputByHand)
{
    // VDD 1 V, input at 5 ps. Slope 0.05 V/ps from 10 to 20 ps, 0.01 V/ps from 20 to 60 ps.
    //   delay: 40% = 0.4 V at 10 + 0.4 / 0.05 = 18 ps, so 18 - 5 = 13 ps
    //   slew:  30% = 0.3 V at 16 ps, 70% = 0.7 V at 20 + 0.2 / 0.01 = 40 ps,
    //          (40 - 16) / 0.5 = 48 ps
    // Wrong answers: fall threshold 60% gives 25 ps, input threshold 45% gives 14 ps,
    // fall slew 20/80 gives 72 ps, derate multiplied gives 12 ps.
    auto point = timing::measure(edge_time, rising_edge, 5 * ps, 1.0, true, uneven_header());
    EXPECT_NEAR(point.delay, 13 * ps, 1e-3 * ps);
    EXPECT_NEAR(point.transition, 48 * ps, 1e-3 * ps);
}

TEST(Measure, FallingOutputByHand)
{
    // VDD 1 V, input at 5 ps. Slope -0.05 V/ps from 10 to 20 ps, -0.01 V/ps from 20 to 60 ps.
    //   delay: 60% = 0.6 V at 10 + 0.4 / 0.05 = 18 ps, so 18 - 5 = 13 ps
    //   slew:  80% = 0.8 V at 14 ps, 20% = 0.2 V at 20 + 0.3 / 0.01 = 50 ps,
    //          (50 - 14) / 0.5 = 72 ps
    // Wrong answers: rise threshold 40% gives 25 ps, input threshold 55% gives 14 ps,
    // rise slew 30/70 gives 48 ps, derate multiplied gives 18 ps.
    auto point = timing::measure(edge_time, falling_edge, 5 * ps, 1.0, false, uneven_header());
    EXPECT_NEAR(point.delay, 13 * ps, 1e-3 * ps);
    EXPECT_NEAR(point.transition, 72 * ps, 1e-3 * ps);
}

TEST(Measure, WrongSenseFails)
{
    auto header = uneven_header();
    auto message_of = [&](const std::vector<double>& output, bool output_rising) {
        try {
            timing::measure(edge_time, output, 5 * ps, 1.0, output_rising, header);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };

    auto falling_as_rising = message_of(falling_edge, true);
    EXPECT_NE(falling_as_rising.find("expected rising, found falling"), std::string::npos) << falling_as_rising;
    auto rising_as_falling = message_of(rising_edge, false);
    EXPECT_NE(rising_as_falling.find("expected falling, found rising"), std::string::npos) << rising_as_falling;

    // Right start, wrong end: every crossing of the expected edge is present
    auto up_and_back = rising_edge;
    up_and_back.back() = 0.2;
    auto rise_ends_low = message_of(up_and_back, true);
    EXPECT_NE(rise_ends_low.find("expected rising, found no edge"), std::string::npos) << rise_ends_low;
    auto down_and_back = falling_edge;
    down_and_back.back() = 0.8;
    auto fall_ends_high = message_of(down_and_back, false);
    EXPECT_NE(fall_ends_high.find("expected falling, found no edge"), std::string::npos) << fall_ends_high;
}

TEST(Measure, GarbledWaveformFails)
{
    auto header = uneven_header();
    EXPECT_THROW(timing::measure({}, {}, 0, 1.0, true, header), Error);
    EXPECT_THROW(timing::measure(edge_time, rising_edge, 0, 0, true, header), Error);

    // Starting exactly at VDD/2 decides no edge
    auto from_middle = rising_edge;
    from_middle.front() = 0.5;
    EXPECT_THROW(timing::measure(edge_time, from_middle, 0, 1.0, true, header), Error);
}

// -----------------------------------------------------------------------------
// Grid refinement
// -----------------------------------------------------------------------------

TEST(Refinement, BilinearTableKeepsKitGrid)
{
    CountingTimer counting{plane};
    auto tables = timing::time_arc(counting.timer(), true, kit_slews, kit_loads);
    EXPECT_TRUE(tables.output_rising);
    EXPECT_EQ(tables.delay.slews, kit_slews);
    EXPECT_EQ(tables.delay.loads, kit_loads);
    EXPECT_EQ(tables.transition.slews, kit_slews);
    EXPECT_DOUBLE_EQ(tables.delay.values[2][1], plane(20 * ps, 1.44 * ff).delay);
    EXPECT_DOUBLE_EQ(tables.transition.values[3][2], plane(40 * ps, 2.88 * ff).transition);

    // 12 grid points, 9 + 8 edge middles, 6 centres
    EXPECT_EQ(counting.asked.size(), 35u);
    EXPECT_FALSE(counting.repeated);
}

TEST(Refinement, CentreMissAddsBothMiddles)
{
    // Bump at the centre of the cell 10..20 ps by 1.44..2.88 fF, zero at every edge middle
    auto bump = [](double slew, double load) {
        auto point = plane(slew, load);
        point.delay += 1 * ps * tent(slew, 10 * ps, 20 * ps) * tent(load, 1.44 * ff, 2.88 * ff);
        return point;
    };
    CountingTimer counting{bump};
    auto tables = timing::time_arc(counting.timer(), false, kit_slews, kit_loads);

    std::vector<double> slews = {5 * ps, 10 * ps, 15 * ps, 20 * ps, 40 * ps};
    std::vector<double> loads = {0.72 * ff, 1.44 * ff, 2.16 * ff, 2.88 * ff};
    ASSERT_EQ(tables.delay.slews.size(), slews.size());
    ASSERT_EQ(tables.delay.loads.size(), loads.size());
    for (std::size_t i = 0; i < slews.size(); ++i)
        EXPECT_NEAR(tables.delay.slews[i], slews[i], 1e-24);
    for (std::size_t j = 0; j < loads.size(); ++j)
        EXPECT_NEAR(tables.delay.loads[j], loads[j], 1e-27);
    EXPECT_TRUE(contains(tables.delay.slews, kit_slews));
    EXPECT_TRUE(contains(tables.delay.loads, kit_loads));
    EXPECT_NEAR(tables.delay.values[2][2], bump(15 * ps, 2.16 * ff).delay, 1e-18);
    EXPECT_FALSE(tables.output_rising);
    EXPECT_FALSE(counting.repeated);
}

TEST(Refinement, TransitionMissAlsoRefines)
{
    auto bump = [](double slew, double load) {
        auto point = plane(slew, load);
        point.transition += 1 * ps * tent(slew, 20 * ps, 40 * ps) * tent(load, 0.72 * ff, 1.44 * ff);
        return point;
    };
    auto tables = timing::time_arc(bump, true, kit_slews, kit_loads);
    EXPECT_EQ(tables.transition.slews.size(), 5u);
    EXPECT_EQ(tables.transition.loads.size(), 4u);
    EXPECT_EQ(tables.delay.slews, tables.transition.slews);
}

TEST(Refinement, AbsoluteLimitJustPast)
{
    // Centre delay near 21 ps, so the 0.6 ps floor is the allowance
    auto with_bump = [](double height) {
        return [height](double slew, double load) {
            auto point = plane(slew, load);
            point.delay += height * tent(slew, 10 * ps, 20 * ps) * tent(load, 1.44 * ff, 2.88 * ff);
            return point;
        };
    };
    EXPECT_EQ(timing::time_arc(with_bump(0.59 * ps), true, kit_slews, kit_loads).delay.slews.size(), 4u);
    EXPECT_EQ(timing::time_arc(with_bump(0.61 * ps), true, kit_slews, kit_loads).delay.slews.size(), 5u);
}

TEST(Refinement, ShareLimitJustPast)
{
    // Centre delay 200 ps, so 1.5% (3 ps) is the allowance
    auto with_bump = [](double height) {
        return [height](double slew, double load) {
            Point point{200 * ps, 10 * ps};
            point.delay += height * tent(slew, 10 * ps, 20 * ps) * tent(load, 1.44 * ff, 2.88 * ff);
            return point;
        };
    };
    EXPECT_EQ(timing::time_arc(with_bump(2.9 * ps), true, kit_slews, kit_loads).delay.loads.size(), 3u);
    EXPECT_EQ(timing::time_arc(with_bump(3.1 * ps), true, kit_slews, kit_loads).delay.loads.size(), 4u);
}

TEST(Refinement, SixteenPointsStillMissingFails)
{
    // A step in delay between loads never settles under bisection
    auto step = [](double slew, double load) {
        Point point = plane(slew, load);
        if (load > 2.0 * ff)
            point.delay += 5 * ps;
        return point;
    };
    try {
        timing::time_arc(step, true, kit_slews, kit_loads);
        FAIL() << "a table that misses at 16 points must fail";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("still misses"), std::string::npos) << message;
        EXPECT_NE(message.find("16"), std::string::npos) << message;
        EXPECT_NE(message.find("worst delay"), std::string::npos) << message;
    }
}

TEST(Refinement, SingleStateCountsEachMissOnce)
{
    auto step = [](double slew, double load) {
        Point point = plane(slew, load);
        if (load > 2.0 * ff)
            point.delay += 5 * ps;
        return point;
    };
    auto misses = [](const std::function<void()>& run) {
        try {
            run();
        } catch (const Error& error) {
            std::string message = error.what();
            auto end = message.find(" checks miss");
            auto start = message.rfind(' ', end - 1);
            if (end != std::string::npos && start != std::string::npos)
                return std::stoi(message.substr(start + 1, end - start - 1));
        }
        return -1;
    };

    // two equal states and their envelope miss three times as often as one state
    int single = misses([&] { timing::time_arc(step, true, kit_slews, kit_loads); });
    int pair = misses([&] { timing::time_states({step, step}, true, kit_slews, kit_loads); });
    ASSERT_GT(single, 0);
    EXPECT_EQ(pair, 3 * single);
}

TEST(Refinement, WorstMissIsNamedInEitherOrder)
{
    // A 16-point slew axis cannot grow, so the first misses fail at once. The
    // flat table gives both bumps the same 0.6 ps allowance.
    std::vector<double> slews;
    for (int i = 1; i <= 16; ++i)
        slews.push_back(10 * i * ps);
    std::vector<double> loads = {1 * ff, 2 * ff};

    auto two_bumps = [](double first, double second) {
        return [first, second](double slew, double load) {
            Point point{10 * ps, 10 * ps};
            point.delay += first * tent(slew, 20 * ps, 30 * ps) * tent(load, 1 * ff, 2 * ff);
            point.delay += second * tent(slew, 100 * ps, 110 * ps) * tent(load, 1 * ff, 2 * ff);
            return point;
        };
    };
    auto message_of = [&](double first, double second) {
        try {
            timing::time_arc(two_bumps(first, second), true, slews, loads);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };

    auto larger_first = message_of(3 * ps, 2 * ps);
    EXPECT_NE(larger_first.find("at 25 ps, 1.5 fF"), std::string::npos) << larger_first;
    auto larger_second = message_of(2 * ps, 3 * ps);
    EXPECT_NE(larger_second.find("at 105 ps, 1.5 fF"), std::string::npos) << larger_second;
}

TEST(Refinement, MissQuotesTheWorstInterpolationError)
{
    std::vector<double> slews;
    for (int i = 1; i <= 16; ++i)
        slews.push_back(10 * i * ps);
    std::vector<double> loads = {1 * ff, 2 * ff};

    // a 3 ps bump at the centre of one cell over a flat 10 ps, which
    // interpolation misses by -3 ps, -23.08% of the timed 13 ps
    auto bump = [](double slew, double load) {
        return Point{10 * ps + 3 * ps * tent(slew, 20 * ps, 30 * ps) * tent(load, 1 * ff, 2 * ff), 10 * ps};
    };
    try {
        timing::time_arc(bump, true, slews, loads);
        FAIL() << "a table that misses at 16 points must fail";
    } catch (const MeasuredMiss& miss) {
        EXPECT_EQ(miss.quote(), "interpolation error -23.08% (-3.00 ps) of delay") << miss.what();
    }
}

TEST(Refinement, KitPointsAreNeverRemoved)
{
    auto tables = timing::time_arc(
        [](double slew, double load) {
            return Point{5 * ps + 10 * ps * std::sqrt(slew / ps) + 4e3 * load, 3 * ps + 0.8 * slew};
        },
        true, kit_slews, kit_loads);
    EXPECT_TRUE(contains(tables.delay.slews, kit_slews));
    EXPECT_TRUE(contains(tables.delay.loads, kit_loads));
    EXPECT_TRUE(std::is_sorted(tables.delay.slews.begin(), tables.delay.slews.end()));
    EXPECT_LE(tables.delay.slews.size(), 16u);
}

TEST(Refinement, FailingPointFailsTable)
{
    auto broken = [](double slew, double load) {
        if (slew > 30 * ps)
            throw Error("output crossing missing");
        return plane(slew, load);
    };
    EXPECT_THROW(timing::time_arc(broken, true, kit_slews, kit_loads), Error);

    auto not_finite = [](double slew, double load) {
        auto point = plane(slew, load);
        if (load > 2 * ff)
            point.transition = std::nan("");
        return point;
    };
    EXPECT_THROW(timing::time_arc(not_finite, true, kit_slews, kit_loads), Error);
}

TEST(Refinement, GarbledGridFails)
{
    EXPECT_THROW(timing::time_arc(plane, true, {}, kit_loads), Error);
    EXPECT_THROW(timing::time_arc(plane, true, {10 * ps, 5 * ps}, kit_loads), Error);
    EXPECT_THROW(timing::time_arc(plane, true, kit_slews, {1 * ff, 1 * ff}), Error);
    EXPECT_THROW(timing::time_arc(plane, true, {0, 5 * ps}, kit_loads), Error);
}

// -----------------------------------------------------------------------------
// Side states
// -----------------------------------------------------------------------------

TEST(Envelope, GreatestDelayInBothOrders)
{
    Point fast{10 * ps, 20 * ps}, slow{12 * ps, 20 * ps};
    EXPECT_DOUBLE_EQ(timing::envelope_of({fast, slow}).delay, 12 * ps);
    EXPECT_DOUBLE_EQ(timing::envelope_of({slow, fast}).delay, 12 * ps);
    EXPECT_DOUBLE_EQ(timing::envelope_of({fast, fast, slow}).delay, 12 * ps);
}

TEST(Envelope, GreatestTransitionInBothOrders)
{
    Point sharp{12 * ps, 20 * ps}, soft{12 * ps, 25 * ps};
    EXPECT_DOUBLE_EQ(timing::envelope_of({sharp, soft}).transition, 25 * ps);
    EXPECT_DOUBLE_EQ(timing::envelope_of({soft, sharp}).transition, 25 * ps);
    EXPECT_DOUBLE_EQ(timing::envelope_of({sharp, sharp, soft}).transition, 25 * ps);
}

TEST(Envelope, DelayAndTransitionFromDifferentStates)
{
    // the slower state has the sharper edge
    Point slow_sharp{30 * ps, 10 * ps}, fast_soft{29 * ps, 30 * ps};
    for (const auto& envelope : {timing::envelope_of({slow_sharp, fast_soft}),
                                 timing::envelope_of({fast_soft, slow_sharp})}) {
        EXPECT_DOUBLE_EQ(envelope.delay, 30 * ps);
        EXPECT_DOUBLE_EQ(envelope.transition, 30 * ps);
    }
}

TEST(Envelope, TieKeepsTheValue)
{
    Point same{12 * ps, 20 * ps};
    auto envelope = timing::envelope_of({same, same});
    EXPECT_DOUBLE_EQ(envelope.delay, 12 * ps);
    EXPECT_DOUBLE_EQ(envelope.transition, 20 * ps);
    auto single = timing::envelope_of({same});
    EXPECT_DOUBLE_EQ(single.delay, 12 * ps);
    EXPECT_DOUBLE_EQ(single.transition, 20 * ps);
}

TEST(Envelope, EmptyOrNotFiniteFails)
{
    EXPECT_THROW(timing::envelope_of({}), Error);
    EXPECT_THROW(timing::envelope_of({{10 * ps, 20 * ps}, {std::nan(""), 20 * ps}}), Error);
    EXPECT_THROW(timing::envelope_of({{10 * ps, 20 * ps}, {10 * ps, INFINITY}}), Error);
    EXPECT_THROW(timing::envelope_of({{-INFINITY, 20 * ps}, {10 * ps, 20 * ps}}), Error);
}

TEST(Envelope, StateNotFiniteFailsTables)
{
    auto broken = [](double slew, double load) {
        auto point = plane(slew, load);
        if (load > 2 * ff)
            point.transition = std::nan("");
        return point;
    };
    EXPECT_THROW(timing::time_states({plane, broken}, true, kit_slews, kit_loads), Error);
    EXPECT_THROW(timing::time_states({broken, plane}, true, kit_slews, kit_loads), Error);
}

TEST(Envelope, DefaultTableTakesDelayAndTransitionApart)
{
    // state 1 is slower below 1 fF, state 2 above, and state 2 is always softer
    auto first = [](double slew, double) { return Point{30 * ps + 0.5 * slew, 9 * ps}; };
    auto second = [](double slew, double load) { return Point{10 * ps + 0.5 * slew + 2e4 * load, 7 * ps}; };
    auto tables = timing::time_states({first, second}, true, kit_slews, kit_loads);
    ASSERT_EQ(tables.states.size(), 2u);
    const auto& envelope = tables.envelope;
    ASSERT_EQ(envelope.delay.slews, tables.states[0].delay.slews);
    ASSERT_EQ(envelope.delay.loads, tables.states[1].delay.loads);
    for (std::size_t i = 0; i < envelope.delay.slews.size(); ++i)
        for (std::size_t j = 0; j < envelope.delay.loads.size(); ++j) {
            double slew = envelope.delay.slews[i], load = envelope.delay.loads[j];
            auto a = first(slew, load), b = second(slew, load);
            EXPECT_DOUBLE_EQ(envelope.delay.values[i][j], std::max(a.delay, b.delay)) << i << " " << j;
            EXPECT_DOUBLE_EQ(envelope.transition.values[i][j], 9 * ps) << i << " " << j;
            EXPECT_DOUBLE_EQ(tables.states[0].delay.values[i][j], a.delay);
            EXPECT_DOUBLE_EQ(tables.states[1].transition.values[i][j], b.transition);
        }

    // the switch between the states at 1 fF bends the envelope's delay, so
    // its load axis gains a middle that neither state needs
    EXPECT_GT(envelope.delay.loads.size(), kit_loads.size());
}

TEST(Envelope, CrossingDelaysWithTransitionsFarApart)
{
    // Delays cross at 1.11 fF, between the kit loads 0.72 and 1.44 fF, and the
    // flatter state's edge is three times softer. The slowest state's
    // transition would fall by two thirds there.
    auto steep = [](double slew, double load) {
        return Point{10 * ps + 0.5 * slew + 2e4 * load, 5 * ps + 0.2 * slew + 3e3 * load};
    };
    auto flat = [](double slew, double load) {
        return Point{30 * ps + 0.5 * slew + 2e3 * load, 15 * ps + 0.6 * slew + 9e3 * load};
    };
    for (bool steep_first : {true, false}) {
        auto tables = steep_first ? timing::time_states({steep, flat}, false, kit_slews, kit_loads)
                                  : timing::time_states({flat, steep}, false, kit_slews, kit_loads);
        const auto& envelope = tables.envelope;
        const auto& slews = envelope.transition.slews;
        const auto& loads = envelope.transition.loads;
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (std::size_t j = 0; j < loads.size(); ++j) {
                auto a = steep(slews[i], loads[j]), b = flat(slews[i], loads[j]);
                EXPECT_DOUBLE_EQ(envelope.delay.values[i][j], std::max(a.delay, b.delay)) << i << " " << j;
                EXPECT_DOUBLE_EQ(envelope.transition.values[i][j], b.transition) << i << " " << j;
            }

        // Interpolation at the middle of every load interval follows the envelope
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (std::size_t j = 0; j + 1 < loads.size(); ++j) {
                double load = (loads[j] + loads[j + 1]) / 2;
                auto a = steep(slews[i], load), b = flat(slews[i], load);
                double delay = (envelope.delay.values[i][j] + envelope.delay.values[i][j + 1]) / 2;
                double transition = (envelope.transition.values[i][j] + envelope.transition.values[i][j + 1]) / 2;
                double truth = std::max(a.delay, b.delay);
                EXPECT_LE(std::abs(delay - truth), std::max(0.015 * truth, 0.6 * ps)) << i << " " << j;
                EXPECT_NEAR(transition, b.transition, 1e-18) << i << " " << j;
            }
    }
}

TEST(Envelope, TransitionMissBetweenGridPointsRefines)
{
    // Delays stay apart and bilinear, so only the envelope's transition, which
    // bends where the two transitions cross at 1 fF, can miss
    auto first = [](double slew, double load) { return Point{40 * ps + 0.5 * slew + 4e3 * load, 10 * ps + 1e4 * load}; };
    auto second = [](double slew, double load) { return Point{20 * ps + 0.5 * slew + 4e3 * load, 25 * ps - 5e3 * load}; };
    auto tables = timing::time_states({first, second}, true, kit_slews, kit_loads);
    const auto& loads = tables.envelope.transition.loads;
    EXPECT_GT(loads.size(), kit_loads.size());
    EXPECT_TRUE(contains(loads, kit_loads));
    EXPECT_NE(std::find_if(loads.begin(), loads.end(), [](double load) { return std::abs(load - 1.08 * ff) < 1e-21; }),
              loads.end());
    EXPECT_TRUE(contains(tables.envelope.transition.slews, kit_slews));
    EXPECT_EQ(tables.states[0].transition.loads, loads);
}

TEST(Envelope, StateThatMissesNamesItself)
{
    auto smooth = [](double slew, double load) { return plane(slew, load); };
    auto stepped = [](double slew, double load) {
        auto point = plane(slew, load);
        point.delay += slew > 12 * ps ? 30 * ps : 0;
        return point;
    };
    std::string message;
    try {
        timing::time_states({smooth, stepped}, true, kit_slews, kit_loads);
    } catch (const Error& error) {
        message = error.what();
    }
    EXPECT_NE(message.find("of side state 2 of 2"), std::string::npos) << message;
}


TEST(Envelope, EnvelopeThatStillMissesNamesItself)
{
    // Each state's transition is a line in load, but their envelope bends
    // by 2 ps/aF at 0.748 fF, sharper than 16 points an axis resolve
    auto first = [](double slew, double load) {
        return Point{40 * ps + 0.5 * slew + 4e3 * load, 2 * ps + 2e6 * (load - 0.72 * ff)};
    };
    auto second = [](double slew, double load) { return Point{20 * ps + 0.5 * slew + 4e3 * load, 58 * ps}; };
    std::string message;
    try {
        timing::time_states({first, second}, true, kit_slews, kit_loads);
    } catch (const Error& error) {
        message = error.what();
    }
    EXPECT_NE(message.find("of the envelope of the side states"), std::string::npos) << message;
    EXPECT_NE(message.find("worst transition"), std::string::npos) << message;
}

// -----------------------------------------------------------------------------
// Excursions
// -----------------------------------------------------------------------------

TEST(Excursions, LowestAndHighestInBothOrders)
{
    ita::PlayResult first, second;
    first.volts["X"] = {0.1, -0.05, 0.3};
    first.volts["Y"] = {0.7, 0.75, 0.0};
    second.volts["X"] = {0.2, -0.12, 0.25};
    second.volts["Y"] = {0.7, 0.71, -0.02};

    timing::Excursions one, other;
    one.offer(first, {"X", "Y"});
    one.offer(second, {"X", "Y"});
    other.offer(second, {"X", "Y"});
    other.offer(first, {"X", "Y"});
    for (const auto* excursions : {&one, &other}) {
        EXPECT_DOUBLE_EQ(excursions->nodes.at("X").first, -0.12);
        EXPECT_DOUBLE_EQ(excursions->nodes.at("X").second, 0.3);
        EXPECT_DOUBLE_EQ(excursions->nodes.at("Y").first, -0.02);
        EXPECT_DOUBLE_EQ(excursions->nodes.at("Y").second, 0.75);
    }

    timing::Excursions merged;
    merged.offer(first, {"X"});
    timing::Excursions later;
    later.offer(second, {"X", "Y"});
    merged.merge(later);
    EXPECT_DOUBLE_EQ(merged.nodes.at("X").first, -0.12);
    EXPECT_DOUBLE_EQ(merged.nodes.at("X").second, 0.3);
    EXPECT_DOUBLE_EQ(merged.nodes.at("Y").second, 0.71);
}

TEST(Excursions, MissingNodeFails)
{
    ita::PlayResult result;
    result.volts["X"] = {0.1};
    result.volts["Y"] = {};
    timing::Excursions excursions;
    EXPECT_THROW(excursions.offer(result, {"Z"}), Error);
    EXPECT_THROW(excursions.offer(result, {"Y"}), Error);
}
