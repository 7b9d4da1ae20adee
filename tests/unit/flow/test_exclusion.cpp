// =============================================================================
// test_exclusion.cpp  A cell with one failing arc leaves the library whole
// =============================================================================
#include <gtest/gtest.h>

#include <filesystem>

#include "base/files.hpp"
#include "flow/characterise.hpp"
#include "kit/header.hpp"

using namespace isocsm;

// OAI21xp5 inputs A1 and A2 can be modelled, but input B has three side
// states, which this flow does not build. The whole cell must be left out
// and listed, never written with its B arcs missing.
TEST(Exclusion, OneFailingArcLeavesTheWholeCellOut)
{
    auto root = std::filesystem::path(::testing::TempDir()) / "exclusion_root";
    std::filesystem::remove_all(root);
    std::filesystem::create_directories(root / "cells");
    std::filesystem::copy_file(project_root() / "cells/cells.toml", root / "cells/cells.toml");

    corner::Corner corner{"ss", 0.63, 125, false};
    flow::Options options;
    options.root = root;
    options.cells = {"OAI21xp5_ASAP7_75t_SL"};
    options.jobs = 2;
    options.arc_bound = flow::arc_bound_of_config(project_root(), "signoff/isocsm_ci.toml");

    // a library of an earlier run must not survive a run in which no cell passed
    write_text(root / corner::library_path(corner), "library (stale) { }\n");
    EXPECT_EQ(flow::characterise(corner, options), 1);

    EXPECT_FALSE(std::filesystem::exists(root / corner::library_path(corner)));
    auto misses = read_text(root / "build/misses.txt");
    EXPECT_NE(misses.find("ss_0p63v_125c OAI21xp5_ASAP7_75t_SL"), std::string::npos);
    EXPECT_NE(misses.find("input B has 3 sensitising side states"), std::string::npos) << misses;
}

TEST(Exclusion, ConfigurationCorners)
{
    auto corners = flow::corners_of_config(project_root(), "signoff/isocsm_ci.toml");
    ASSERT_EQ(corners.size(), 3u);
    EXPECT_EQ(corners[0].name, "ss_0p63v_125c");
    EXPECT_FALSE(corners[0].against_kit);
    EXPECT_EQ(corners[1].name, "ss_0p63v_m40c");
    EXPECT_FALSE(corners[1].against_kit);
    EXPECT_DOUBLE_EQ(corners[1].temp, -40);
    EXPECT_EQ(corners[2].name, "tt_0p70v_25c");
    EXPECT_TRUE(corners[2].against_kit);
    EXPECT_THROW(flow::corners_of_config(project_root(), "signoff/missing.toml"), Error);
}

TEST(Exclusion, SlowestLightestInBothOrders)
{
    auto up = flow::slowest_lightest({{5, 320, 40}, {0.36, 23.04, 2.88}});
    EXPECT_DOUBLE_EQ(up.slew, 320);
    EXPECT_DOUBLE_EQ(up.load, 0.36);
    auto down = flow::slowest_lightest({{40, 5, 320}, {23.04, 2.88, 0.36}});
    EXPECT_DOUBLE_EQ(down.slew, 320);
    EXPECT_DOUBLE_EQ(down.load, 0.36);
    EXPECT_THROW(flow::slowest_lightest({{}, {1.0}}), Error);
}
