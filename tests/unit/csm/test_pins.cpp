// =============================================================================
// test_pins.cpp  Choice of the side state of largest pin capacitance
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "csm/pin_capacitance.hpp"

using namespace isocsm;
using namespace isocsm::csm;

namespace {

PinState state(const std::string& label, double rise_ff, double fall_ff)
{
    return {label, {rise_ff * 1e-15, fall_ff * 1e-15}};
}

}  // namespace

// -----------------------------------------------------------------------------
// Largest state
// -----------------------------------------------------------------------------

TEST(PinStates, MeanOfRiseAndFall)
{
    EXPECT_DOUBLE_EQ(mean_of({0.8e-15, 1.0e-15}), 0.9e-15);
}

TEST(PinStates, LargestInBothOrders)
{
    // the mean decides, not the larger of rise and fall
    auto low = state("B_A0", 0.70, 0.97);
    auto high = state("B_A1", 0.95, 0.85);
    EXPECT_EQ(largest_state({low, high}), 1u);
    EXPECT_EQ(largest_state({high, low}), 0u);

    // just past an equal mean either way
    auto above = state("A_B0", 0.900001, 0.9);
    auto below = state("A_B1", 0.9, 0.9);
    EXPECT_EQ(largest_state({below, above}), 1u);
    EXPECT_EQ(largest_state({above, below}), 0u);
}

TEST(PinStates, LargestOfThree)
{
    auto first = state("A1_A21_B10_B20", 0.60, 0.62);
    auto second = state("A1_A21_B10_B21", 0.64, 0.66);
    auto third = state("A1_A21_B11_B20", 0.61, 0.63);
    EXPECT_EQ(largest_state({first, second, third}), 1u);
    EXPECT_EQ(largest_state({second, third, first}), 0u);
    EXPECT_EQ(largest_state({third, first, second}), 2u);
}

TEST(PinStates, TieTakesTheFirst)
{
    // equal means from unequal edges: the first in the logic's order stands
    auto one = state("B_A0", 0.80, 1.00);
    auto other = state("B_A1", 1.00, 0.80);
    EXPECT_EQ(largest_state({one, other}), 0u);
    EXPECT_EQ(largest_state({other, one}), 0u);
}

TEST(PinStates, OneState)
{
    EXPECT_EQ(largest_state({state("A_B1_C1", 0.62, 0.64)}), 0u);
}

TEST(PinStates, EmptyListFails)
{
    EXPECT_THROW(largest_state({}), Error);
    EXPECT_THROW(spread_line("NAND2xp33_ASAP7_75t_R", "A", {}), Error);
}

TEST(PinStates, NotFiniteFails)
{
    double nan = std::numeric_limits<double>::quiet_NaN();
    double infinity = std::numeric_limits<double>::infinity();
    auto good = state("B_A0", 0.8, 0.8);

    // NaN compares false and would never be chosen, so it must throw in
    // either place of the list
    EXPECT_THROW(largest_state({good, {"B_A1", {nan, 0.8e-15}}}), Error);
    EXPECT_THROW(largest_state({{"B_A1", {0.8e-15, nan}}, good}), Error);
    EXPECT_THROW(largest_state({good, {"B_A1", {infinity, 0.8e-15}}}), Error);
    EXPECT_THROW(largest_state({{"B_A1", {0.8e-15, -infinity}}, good}), Error);
    EXPECT_THROW(largest_state({{"B_A1", {std::numeric_limits<double>::max(),
                                          std::numeric_limits<double>::max()}}}),
                 Error);
    EXPECT_THROW(spread_line("XOR2xp5_ASAP7_75t_R", "B", {good, {"B_A1", {nan, nan}}}), Error);
}

// -----------------------------------------------------------------------------
// Spread line
// -----------------------------------------------------------------------------

TEST(PinStates, SpreadLine)
{
    auto line = spread_line("XOR2xp5_ASAP7_75t_R", "B", {state("B_A0", 0.80, 0.82), state("B_A1", 0.98, 1.00)});
    EXPECT_EQ(line, "XOR2xp5_ASAP7_75t_R B B_A0 rise 0.8000 fall 0.8200 fF, B_A1 rise 0.9800 fall 1.0000 fF,"
                    " largest 0.9900 fF (B_A1), smallest 0.8100 fF, spread 18.18%");

    // one state has no spread
    EXPECT_EQ(spread_line("INVx1_ASAP7_75t_R", "A", {state("A", 0.5, 0.7)}),
              "INVx1_ASAP7_75t_R A A rise 0.5000 fall 0.7000 fF, largest 0.6000 fF (A), smallest 0.6000 fF,"
              " spread 0.00%");
}

TEST(PinStates, SpreadWithoutPositiveStateFails)
{
    EXPECT_THROW(spread_line("XOR2xp5_ASAP7_75t_R", "B", {state("B_A0", 0.8, 0.8), state("B_A1", 0, 0)}), Error);
    EXPECT_THROW(spread_line("XOR2xp5_ASAP7_75t_R", "B", {state("B_A0", -0.1, -0.1)}), Error);
}
