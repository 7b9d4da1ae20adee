// =============================================================================
// test_cost.cpp  Stage times, cost figures and goals
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "base/error.hpp"
#include "verify/cost.hpp"

using namespace isocsm;
using verify::cost_figures;
using verify::stage_times;

namespace {

const std::string stage_line = "ss_0p63v_125c: extraction 1.6e+03 s, trajectory 17.8 s, timing 136 s (4120 points "
                               "played), transistor checks 0.95 s, total 1.8e+03 s";

// 60 s extraction, 2 s trajectory, 10 s timing over 2000 playbacks and 8 s
// of checks in a run of 90 s
verify::StageTimes hand_stages()
{
    verify::StageTimes stages;
    stages.extraction = 60;
    stages.trajectory = 2;
    stages.timing = 10;
    stages.checks = 8;
    stages.total = 85;
    stages.played = 2000;
    return stages;
}

}  // namespace

// -----------------------------------------------------------------------------
// Stage times
// -----------------------------------------------------------------------------

TEST(StageTimes, ReadsTheCornerLine)
{
    auto log = "isocsm: NAND2 extraction 3 s of ngspice for 2 models\n" + stage_line +
               "\ntt_0p70v_25c: extraction 1 s, trajectory 1 s, timing 1 s (1 points played), transistor checks 1 "
               "s, total 5 s\n";
    auto times = stage_times(log, "ss_0p63v_125c");
    EXPECT_DOUBLE_EQ(times.extraction, 1600);
    EXPECT_DOUBLE_EQ(times.trajectory, 17.8);
    EXPECT_DOUBLE_EQ(times.timing, 136);
    EXPECT_EQ(times.played, 4120);
    EXPECT_DOUBLE_EQ(times.checks, 0.95);
    EXPECT_DOUBLE_EQ(times.total, 1800);
}

TEST(StageTimes, MissingOrRepeatedLineFails)
{
    EXPECT_THROW(stage_times("ss_0p63v_125c: no cell passed, no library written\n", "ss_0p63v_125c"), Error);
    EXPECT_THROW(stage_times(stage_line + "\n" + stage_line + "\n", "ss_0p63v_125c"), Error);
    EXPECT_THROW(stage_times(stage_line, "ss_0p63v_m40c"), Error);
}

TEST(StageTimes, GarbledLineFails)
{
    auto without_count = "ss_0p63v_125c: extraction 1 s, trajectory 1 s, timing 1 s, transistor checks 1 s, total 5 s";
    EXPECT_THROW(stage_times(without_count, "ss_0p63v_125c"), Error);
    auto word = "ss_0p63v_125c: extraction fast s, trajectory 1 s, timing 1 s (1 points played), transistor checks "
                "1 s, total 5 s";
    EXPECT_THROW(stage_times(word, "ss_0p63v_125c"), Error);
    auto cut = "ss_0p63v_125c: extraction 1 s, trajectory 1 s, timing 1 s (1 points played), transistor checks 1 s";
    EXPECT_THROW(stage_times(cut, "ss_0p63v_125c"), Error);
}

// -----------------------------------------------------------------------------
// Cost figures
// -----------------------------------------------------------------------------

// 500 grid points and 50 s of direct sessions: isocsm grows by 20 ms a grid
// point against 100 ms, so its fixed 80 s are caught up at 80 / 0.08 = 1000
// points, where both take 100 s
TEST(CostFigures, HandCalculation)
{
    auto figures = cost_figures(hand_stages(), 90, 500, 50);
    EXPECT_DOUBLE_EQ(figures.rest, 10);
    EXPECT_DOUBLE_EQ(figures.over_direct, 1.8);
    EXPECT_DOUBLE_EQ(figures.playback_point, 0.005);
    EXPECT_DOUBLE_EQ(figures.grid_point, 0.02);
    EXPECT_DOUBLE_EQ(figures.direct_point, 0.1);
    EXPECT_DOUBLE_EQ(figures.point_ratio, 0.05);
    EXPECT_DOUBLE_EQ(figures.fixed, 80);
    ASSERT_TRUE(figures.has_break_even);
    EXPECT_NEAR(figures.break_even, 1000, 1e-9);
    EXPECT_NEAR(figures.fixed + figures.grid_point * figures.break_even, figures.direct_point * figures.break_even,
                1e-9);
}

// 60 s of timing on 500 points is 120 ms a point, more than a transient
TEST(CostFigures, NoBreakEvenWhenAGridPointCostsMore)
{
    auto stages = hand_stages();
    stages.extraction = 10;
    stages.timing = 60;
    auto figures = cost_figures(stages, 90, 500, 50);
    EXPECT_FALSE(figures.has_break_even);
    EXPECT_DOUBLE_EQ(figures.break_even, 0);

    stages.timing = 50;
    EXPECT_FALSE(cost_figures(stages, 90, 500, 50).has_break_even);
}

TEST(CostFigures, UnusableInputsFail)
{
    auto stages = hand_stages();
    EXPECT_THROW(cost_figures(stages, 90, 0, 50), Error);
    EXPECT_THROW(cost_figures(stages, 0, 500, 50), Error);
    EXPECT_THROW(cost_figures(stages, 90, 500, std::nan("")), Error);
    EXPECT_THROW(cost_figures(stages, 79, 500, 50), Error);

    auto unplayed = stages;
    unplayed.played = 0;
    EXPECT_THROW(cost_figures(unplayed, 90, 500, 50), Error);
    auto untimed = stages;
    untimed.timing = 0;
    EXPECT_THROW(cost_figures(untimed, 90, 500, 50), Error);
}

// -----------------------------------------------------------------------------
// Goals
// -----------------------------------------------------------------------------

TEST(Goals, JustPastEachTarget)
{
    EXPECT_TRUE(verify::isocsm_over_direct.met(0.7));
    EXPECT_FALSE(verify::isocsm_over_direct.met(0.7001));
    EXPECT_TRUE(verify::playback_over_transient.met(0.03));
    EXPECT_FALSE(verify::playback_over_transient.met(0.0301));
    EXPECT_TRUE(verify::transient_over_playback.met(150));
    EXPECT_FALSE(verify::transient_over_playback.met(149.9));
    EXPECT_TRUE(verify::read_over_playback.met(0.0999));
    EXPECT_FALSE(verify::read_over_playback.met(0.1));
}

TEST(Goals, FigureThatIsNotFiniteIsNotMet)
{
    for (const auto* goal : {&verify::isocsm_over_direct, &verify::playback_over_transient,
                             &verify::transient_over_playback, &verify::read_over_playback}) {
        EXPECT_FALSE(goal->met(std::nan("")));
        EXPECT_EQ(verify::verdict(*goal, std::nan("")), "not met");
    }
    EXPECT_FALSE(verify::transient_over_playback.met(INFINITY));
}

TEST(Goals, Texts)
{
    EXPECT_EQ(verify::isocsm_over_direct.target_text(), "0.7 or less");
    EXPECT_EQ(verify::transient_over_playback.target_text(), "150 or more");
    EXPECT_EQ(verify::read_over_playback.target_text(), "below 0.1");
    EXPECT_EQ(verify::verdict(verify::isocsm_over_direct, 0.5), "met");
    EXPECT_EQ(verify::verdict(verify::isocsm_over_direct, 1.42), "not met");
}
