// =============================================================================
// test_exclusion.cpp  A cell with one failing arc leaves the library whole
// =============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <regex>
#include <sstream>
#include <string>

#include "base/files.hpp"
#include "flow/characterise.hpp"
#include "kit/header.hpp"

using namespace isocsm;

// NAND2xp33 at ss_0p63v_125c against transistors. Measured on the grids of
// the capacitance-grid study: input B is worst at 0.606% and input A at
// 0.581%, so a bound of 0.595% with a negligible floor fails B alone. The
// whole cell must be left out and listed, never written with its A arc only.
TEST(Exclusion, OneFailingArcLeavesTheWholeCellOut)
{
    auto root = std::filesystem::path(::testing::TempDir()) / "exclusion_root";
    std::filesystem::remove_all(root);
    std::filesystem::create_directories(root / "cells");
    std::filesystem::copy_file(project_root() / "cells/cells.toml", root / "cells/cells.toml");

    corner::Corner corner{"ss", 0.63, 125, false};
    flow::Options options;
    options.root = root;
    options.cells = {"NAND2xp33_ASAP7_75t_R"};
    options.jobs = 2;
    options.arc_bound = {0.00595, 1e-18};

    // a library of an earlier run must not survive a run in which no cell passed
    write_text(root / corner::library_path(corner), "library (stale) { }\n");
    EXPECT_EQ(flow::characterise(corner, options), 1);

    EXPECT_FALSE(std::filesystem::exists(root / corner::library_path(corner)));
    auto misses = read_text(root / "build/misses.txt");
    static const std::regex row(R"row(default ss_0p63v_125c NAND2xp33_ASAP7_75t_R "error -?[0-9]+\.[0-9]{2}% )row"
                                R"row(\(-?[0-9]+\.[0-9]{2} ps\) of (delay|transition)" B_A1 misses the arc bound .*\n)row");
    EXPECT_TRUE(std::regex_match(misses, row)) << misses;

    // every check of input A passed
    auto report = read_text(root / "build/verify/ss_0p63v_125c.txt");
    std::istringstream lines(report);
    int checked = 0;
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("NAND2xp33_ASAP7_75t_R A_B1 ", 0) != 0)
            continue;
        ++checked;
        static const std::regex ratio(R"(([0-9.e+-]+) of its allowance)");
        for (std::sregex_iterator match(line.begin(), line.end(), ratio), end; match != end; ++match)
            EXPECT_LE(std::stod((*match)[1]), 1.0) << line;
    }
    EXPECT_EQ(checked, 18);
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
