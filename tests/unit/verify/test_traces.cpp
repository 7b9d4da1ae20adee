// =============================================================================
// test_traces.cpp  Resampling, differences, crossings and chain bounds
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "verify/chain.hpp"
#include "verify/traces.hpp"

using namespace isocsm::verify;
using isocsm::Error;

namespace {

// Two nodes on uneven times, every value different
Traces two_nodes()
{
    Traces traces;
    traces.time = {0, 1e-12, 3e-12, 4e-12};
    traces.nodes = {"a", "b"};
    traces.volts = {{0.0, 0.2, 1.0, 1.3}, {1.8, 1.5, 0.7, 0.1}};
    return traces;
}

bool mentions(const std::vector<std::string>& lines, const std::string& text)
{
    for (const auto& line : lines)
        if (line.find(text) != std::string::npos)
            return true;
    return false;
}

}  // namespace

// -----------------------------------------------------------------------------
// Resampling
// -----------------------------------------------------------------------------

TEST(Traces, ResampleBetweenPointsAndInTheLastInterval)
{
    // a: 0.2 + (1.0 - 0.2) x 0.25 at 1.5 ps, 1.0 + 0.3 x 0.6 at 3.6 ps
    const auto out = resample(two_nodes(), {0, 1.5e-12, 3.6e-12, 4e-12});
    EXPECT_NEAR(out.volts[0][1], 0.4, 1e-15);
    EXPECT_NEAR(out.volts[1][1], 1.3, 1e-15);
    EXPECT_NEAR(out.volts[0][2], 1.18, 1e-15);
    EXPECT_NEAR(out.volts[1][2], 0.34, 1e-15);
    EXPECT_DOUBLE_EQ(out.volts[0][3], 1.3);
    EXPECT_DOUBLE_EQ(out.volts[1][0], 1.8);
}

TEST(Traces, ResampleOutsideFails)
{
    EXPECT_THROW(resample(two_nodes(), {4.1e-12}), Error);
    EXPECT_THROW(resample(two_nodes(), {-0.1e-12}), Error);

    // rounding of the last time is taken as the end
    const auto out = resample(two_nodes(), {4e-12 * (1 + 1e-12)});
    EXPECT_DOUBLE_EQ(out.volts[0][0], 1.3);
}

TEST(Traces, GarbledTracesFail)
{
    auto backwards = two_nodes();
    backwards.time[2] = 0.5e-12;
    EXPECT_THROW(check_traces(backwards, "test"), Error);

    auto repeated = two_nodes();
    repeated.time[2] = repeated.time[1];
    EXPECT_THROW(check_traces(repeated, "test"), Error);

    auto short_node = two_nodes();
    short_node.volts[1].pop_back();
    EXPECT_THROW(check_traces(short_node, "test"), Error);

    auto not_finite = two_nodes();
    not_finite.volts[0][1] = NAN;
    EXPECT_THROW(check_traces(not_finite, "test"), Error);

    auto unnamed = two_nodes();
    unnamed.nodes.pop_back();
    EXPECT_THROW(check_traces(unnamed, "test"), Error);

    EXPECT_THROW(check_traces(Traces{}, "test"), Error);
}

// -----------------------------------------------------------------------------
// Differences and crossings
// -----------------------------------------------------------------------------

TEST(Traces, LargestDifferenceInBothOrders)
{
    const auto a = two_nodes();
    auto b = a;
    b.volts[0][1] += 2e-3;
    b.volts[1][2] -= 3e-3;

    const auto forward = largest_difference(a, b);
    EXPECT_NEAR(forward.value, 3e-3, 1e-15);
    EXPECT_EQ(forward.node, "b");
    EXPECT_EQ(forward.time, 3e-12);

    auto c = a;
    c.volts[0][1] += 3e-3;
    c.volts[1][2] -= 2e-3;
    const auto reverse = largest_difference(c, a);
    EXPECT_NEAR(reverse.value, 3e-3, 1e-15);
    EXPECT_EQ(reverse.node, "a");
    EXPECT_EQ(reverse.time, 1e-12);

    auto other_times = a;
    other_times.time[1] = 2e-12;
    EXPECT_THROW(largest_difference(a, other_times), Error);
    auto other_nodes = a;
    other_nodes.nodes[1] = "c";
    EXPECT_THROW(largest_difference(a, other_nodes), Error);
}

TEST(Traces, CrossingByHand)
{
    // 0.2 V at 1 ps to 1.0 V at 3 ps crosses 0.9 V at 2.75 ps
    const auto traces = two_nodes();
    EXPECT_NEAR(*first_crossing(traces.time, traces.volts[0], 0.9), 2.75e-12, 1e-24);
    // falling: 1.5 V at 1 ps to 0.7 V at 3 ps crosses 0.9 V at 2.5 ps
    EXPECT_NEAR(*first_crossing(traces.time, traces.volts[1], 0.9), 2.5e-12, 1e-24);
    EXPECT_FALSE(first_crossing(traces.time, traces.volts[0], 1.5));
}

TEST(Traces, LargestCrossingDifferenceInBothOrders)
{
    const auto a = two_nodes();
    auto b = a;
    b.time = {0, 1e-12, 3e-12, 4e-12};
    b.volts[0] = {0.0, 0.2, 1.0, 1.3};
    b.volts[1] = {1.8, 1.5, 0.9, 0.1};  // b crosses at 3 ps instead of 2.5 ps
    const auto forward = largest_crossing_difference(a, b, 0.9);
    EXPECT_NEAR(forward.value, 0.5e-12, 1e-24);
    EXPECT_EQ(forward.node, "b");

    auto c = a;
    c.volts[0] = {0.0, 0.2, 0.9, 1.3};  // c crosses a at 3 ps instead of 2.75 ps
    const auto reverse = largest_crossing_difference(c, a, 0.9);
    EXPECT_NEAR(reverse.value, 0.25e-12, 1e-24);
    EXPECT_EQ(reverse.node, "a");
}

TEST(Traces, MissingCrossingFails)
{
    const auto a = two_nodes();
    auto flat = a;
    flat.volts[0] = {0.0, 0.1, 0.2, 0.3};
    EXPECT_THROW(largest_crossing_difference(a, flat, 0.9), Error);
    EXPECT_THROW(largest_crossing_difference(flat, a, 0.9), Error);
    EXPECT_THROW(largest_crossing_difference(a, a, 5.0), Error);
}

TEST(Traces, LargestStepInBothOrders)
{
    const auto rising = largest_step({0, 1e-12, 3e-12, 4e-12});
    EXPECT_NEAR(rising.value, 2e-12, 1e-24);
    EXPECT_EQ(rising.time, 3e-12);
    const auto falling = largest_step({0, 2e-12, 3e-12, 4e-12});
    EXPECT_NEAR(falling.value, 2e-12, 1e-24);
    EXPECT_EQ(falling.time, 2e-12);
    EXPECT_THROW(largest_step({0}), Error);
    EXPECT_THROW(largest_step({0, 1e-12, 1e-12}), Error);
}

// -----------------------------------------------------------------------------
// Chain bounds
// -----------------------------------------------------------------------------

namespace {

// Figures each at a fixed share of its bound
ChainFigures at_share(double share)
{
    const ChainBounds bounds;
    ChainFigures figures;
    figures.ngspice_step = {share * bounds.ngspice_step, "", 10e-12};
    figures.grid = {share * bounds.grid, "out2", 300e-12};
    figures.grid_crossing = {share * bounds.grid_crossing, "out1", 225e-12};
    figures.steps = {share * bounds.steps, "out3", 400e-12};
    figures.steps_crossing = {share * bounds.steps_crossing, "out3", 544e-12};
    ItaFigures ita;
    ita.tau = 1e-6;
    ita.difference = {share * bounds.ita_taus * 1e-6, "out3", 500e-12};
    ita.crossing = {share * bounds.ita_crossing, "out3", 544e-12};
    figures.ita.push_back(ita);
    return figures;
}

}  // namespace

TEST(Chain, BoundsJustMetAndJustPast)
{
    EXPECT_TRUE(chain_misses(at_share(0.999)).empty());
    EXPECT_EQ(chain_misses(at_share(1.001)).size(), 7u);
}

TEST(Chain, NgspiceStepRoundingIsNoMiss)
{
    auto figures = at_share(0.5);
    figures.ngspice_step.value = 1e-12 * (1 + 1e-13);
    EXPECT_TRUE(chain_misses(figures).empty());
    figures.ngspice_step.value = 1.01e-12;
    EXPECT_TRUE(mentions(chain_misses(figures), "ngspice took a step of 1.01 ps"));
}

TEST(Chain, GrossCrossingErrorNamesTwoPicoseconds)
{
    auto figures = at_share(0.5);
    figures.ita[0].crossing = {12.8e-12, "out3", 544e-12};
    const auto misses = chain_misses(figures);
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_TRUE(mentions(misses, "crossing error beyond 2 ps on out3 (12.8 ps)")) << misses[0];

    figures.ita[0].crossing = {0.5e-12, "out3", 544e-12};
    EXPECT_TRUE(mentions(chain_misses(figures), "crossing error beyond 0.01 ps on out3 (0.5 ps)"));
}
