// =============================================================================
// test_arc_bound.cpp  Arc bound from the limits of a configuration
// =============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "base/error.hpp"
#include "base/files.hpp"
#include "flow/characterise.hpp"
#include "verify/compare.hpp"

using namespace isocsm;

namespace {

constexpr double ps = 1e-12;

std::string message_of(const char* config)
{
    try {
        flow::arc_bound_of_config(project_root(), config);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST(ArcLimits, ThreePercentJustPastEachLimit)
{
    // 3% and 4 ps over an included 5% and 1 ps: the share is tightened by
    // the top file and the floor by the included one
    auto bound = flow::arc_bound_of_config(project_root(), "tests/cases/limits/three_pct.toml");
    EXPECT_DOUBLE_EQ(bound.share, 0.03);
    EXPECT_DOUBLE_EQ(bound.floor, 1 * ps);

    // 100 ps reference: share 3 ps
    timing::Point spice{100 * ps, 100 * ps};
    EXPECT_TRUE(verify::compare({102.9 * ps, 97.1 * ps}, spice, 10 * ps, 1e-15, true, bound).pass());
    EXPECT_FALSE(verify::compare({103.1 * ps, 100 * ps}, spice, 10 * ps, 1e-15, true, bound).pass());
    EXPECT_FALSE(verify::compare({100 * ps, 96.9 * ps}, spice, 10 * ps, 1e-15, true, bound).pass());

    // 10 ps reference: floor 1 ps
    timing::Point fast{10 * ps, 10 * ps};
    EXPECT_TRUE(verify::compare({10.99 * ps, 9.01 * ps}, fast, 10 * ps, 1e-15, false, bound).pass());
    EXPECT_FALSE(verify::compare({11.01 * ps, 10 * ps}, fast, 10 * ps, 1e-15, false, bound).pass());
    EXPECT_FALSE(verify::compare({10 * ps, 8.99 * ps}, fast, 10 * ps, 1e-15, false, bound).pass());
}

TEST(ArcLimits, SignoffConfigurations)
{
    for (const char* config : {"signoff/isocsm.toml", "signoff/isocsm_ci.toml"}) {
        auto bound = flow::arc_bound_of_config(project_root(), config);
        EXPECT_DOUBLE_EQ(bound.share, 0.05) << config;
        EXPECT_DOUBLE_EQ(bound.floor, 2 * ps) << config;
    }
}

TEST(ArcLimits, MissingKeyFails)
{
    auto missing = message_of("tests/cases/limits/missing_key.toml");
    EXPECT_NE(missing.find("no [limits] arc_error_ps"), std::string::npos) << missing;
    auto no_file = message_of("tests/cases/limits/absent.toml");
    EXPECT_NE(no_file.find("absent.toml"), std::string::npos) << no_file;
}

TEST(ArcLimits, GarbledValueFails)
{
    auto garbled = message_of("tests/cases/limits/garbled_value.toml");
    EXPECT_NE(garbled.find("arc_error_ps is not a positive number"), std::string::npos) << garbled;

    // a garbled included file fails even under usable values of the includer
    auto included = message_of("tests/cases/limits/garbled_include.toml");
    EXPECT_NE(included.find("garbled_value.toml"), std::string::npos) << included;

    auto zero = message_of("tests/cases/limits/zero_value.toml");
    EXPECT_NE(zero.find("arc_error_pct is not a positive number"), std::string::npos) << zero;

    auto include = message_of("tests/cases/limits/bad_include.toml");
    EXPECT_NE(include.find("include is neither a file name nor a list"), std::string::npos) << include;
}

TEST(ArcLimits, CharacteriseWithoutBoundFails)
{
    auto root = std::filesystem::path(::testing::TempDir()) / "unbound_root";
    std::filesystem::remove_all(root);
    std::filesystem::create_directories(root / "cells");
    std::filesystem::copy_file(project_root() / "cells/cells.toml", root / "cells/cells.toml");

    flow::Options options;
    options.root = root;
    options.cells = {"INVx1_ASAP7_75t_SL"};
    corner::Corner corner{"ss", 0.63, 125, false};
    EXPECT_THROW(flow::characterise(corner, options), Error);
}
