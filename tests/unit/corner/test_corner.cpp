// =============================================================================
// test_corner.cpp  Corner names, refusals and library destinations
// =============================================================================
#include <gtest/gtest.h>

#include <cstdlib>
#include <string>
#include <tuple>
#include <vector>

#include "base/error.hpp"
#include "corner/corner.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"

using namespace isocsm;
using namespace isocsm::corner;

namespace {

// Shipped corners and nominal supply, read once from the kit
struct KitFacts {
    std::vector<kit::ShippedCorner> shipped;
    double nominal = 0;
};

const KitFacts& facts()
{
    static const KitFacts read = [] {
        auto paths = kit::KitPaths::from_environment();
        KitFacts result;
        result.shipped = kit::shipped_corners(paths);
        result.nominal = kit::read_header(kit::read_liberty(kit::kit_library(paths, "SIMPLE", "R", "tt"), true))
                             .nom_voltage;
        return result;
    }();
    return read;
}

Corner request(const std::string& process, double vdd, double temp, bool against_kit = false)
{
    return check_request(process, vdd, temp, against_kit, facts().shipped, facts().nominal);
}

std::string refusal_of(const std::string& process, double vdd, double temp, bool against_kit = false)
{
    try {
        request(process, vdd, temp, against_kit);
    } catch (const Refusal& refusal) {
        return refusal.what();
    }
    return "";
}

}  // namespace

// -----------------------------------------------------------------------------
// Names
// -----------------------------------------------------------------------------

TEST(Corner, Names)
{
    EXPECT_EQ((Corner{"ss", 0.63, 125}).name(), "ss_0p63v_125c");
    EXPECT_EQ((Corner{"tt", 0.63, -40}).name(), "tt_0p63v_m40c");
    EXPECT_EQ((Corner{"tt", 0.7, 25}).name(), "tt_0p70v_25c");
    EXPECT_EQ((Corner{"ff", 0.77, 0}).name(), "ff_0p77v_0c");
    EXPECT_EQ((Corner{"ss", 0.632, 25}).name(), "ss_0p632v_25c");
    EXPECT_EQ((Corner{"ss", 0.63, 37.5}).name(), "ss_0p63v_37p5c");
}

// -----------------------------------------------------------------------------
// Refusals
// -----------------------------------------------------------------------------

TEST(Corner, ShippedCornersRefused)
{
    ASSERT_DOUBLE_EQ(facts().nominal, 0.7);
    const std::tuple<const char*, double, double> cases[] = {{"tt", 0.70, 25}, {"ff", 0.77, 0}, {"ss", 0.63, 100}};
    for (const auto& [process, vdd, temp] : cases) {
        std::string file;
        for (const auto& corner : facts().shipped)
            if (corner.process == process && corner.vdd == vdd && corner.temp == temp)
                file = corner.file.string();
        ASSERT_FALSE(file.empty()) << process;
        auto message = refusal_of(process, vdd, temp);
        EXPECT_NE(message.find(file), std::string::npos) << message;
    }
}

TEST(Corner, ShippedVoltageWithinOneMillivolt)
{
    EXPECT_NE(refusal_of("ss", 0.6305, 100), "");
    EXPECT_NE(refusal_of("ss", 0.6295, 100), "");
    EXPECT_NE(refusal_of("ss", 0.631, 100), "");
    EXPECT_EQ(refusal_of("ss", 0.632, 100), "");
    EXPECT_EQ(refusal_of("ss", 0.628, 100), "");

    // temperature within 0.5 C
    EXPECT_NE(refusal_of("ss", 0.63, 100.4), "");
    EXPECT_EQ(refusal_of("ss", 0.63, 100.6), "");
    EXPECT_EQ(refusal_of("ss", 0.63, 99.4), "");

    // another process at a shipped supply and temperature
    EXPECT_EQ(refusal_of("tt", 0.63, 100), "");
}

TEST(Corner, TemperatureRange)
{
    EXPECT_EQ(refusal_of("ss", 0.63, 125), "");
    EXPECT_NE(refusal_of("ss", 0.63, 125.6), "");
    EXPECT_EQ(refusal_of("tt", 0.63, -40), "");
    EXPECT_NE(refusal_of("tt", 0.63, -40.6), "");
}

TEST(Corner, SupplyRange)
{
    // 0.5 and 1.2 times 0.7 V
    EXPECT_EQ(refusal_of("tt", 0.35, 25), "");
    EXPECT_NE(refusal_of("tt", 0.349, 25), "");
    EXPECT_EQ(refusal_of("tt", 0.84, 25), "");
    EXPECT_NE(refusal_of("tt", 0.841, 25), "");
    EXPECT_THROW(check_request("tt", 0.6, 25, false, facts().shipped, 0), Refusal);
}

TEST(Corner, ProcessRefused)
{
    auto message = refusal_of("nokit", 0.63, 25);
    EXPECT_NE(message.find("nokit"), std::string::npos) << message;
    EXPECT_NE(refusal_of("TT", 0.63, 25), "");
}

TEST(Corner, MissingKitVariable)
{
    std::string saved = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
    ASSERT_FALSE(saved.empty());
    unsetenv("PDK_ROOT");
    std::string message;
    try {
        kit::KitPaths::from_environment();
    } catch (const Error& error) {
        message = error.what();
    }
    setenv("PDK_ROOT", saved.c_str(), 1);
    EXPECT_NE(message.find("$PDK_ROOT"), std::string::npos) << message;

    // a variable that points nowhere names the path
    setenv("PDK_ROOT", "/nokit", 1);
    message.clear();
    try {
        kit::KitPaths::from_environment();
    } catch (const Error& error) {
        message = error.what();
    }
    setenv("PDK_ROOT", saved.c_str(), 1);
    EXPECT_NE(message.find("/nokit/asap7"), std::string::npos) << message;
}

// -----------------------------------------------------------------------------
// Kit checks and destinations
// -----------------------------------------------------------------------------

TEST(Corner, AgainstKit)
{
    auto check = request("tt", 0.70, 25, true);
    EXPECT_TRUE(check.kit_check);
    EXPECT_EQ(check.name(), "tt_0p70v_25c");
    EXPECT_EQ(library_name(check), "isocsm_check_tt_0p70v_25c");
    EXPECT_EQ(library_path(check), "build/check/tt_0p70v_25c/isocsm_check_tt_0p70v_25c.lib");

    // a corner the kit does not ship is no kit check
    EXPECT_NE(refusal_of("ss", 0.63, 125, true), "");
    EXPECT_NE(refusal_of("nokit", 0.70, 25, true), "");
}

TEST(Corner, NewCornerDestination)
{
    auto corner = request("ss", 0.63, 125);
    EXPECT_FALSE(corner.kit_check);
    EXPECT_EQ(library_name(corner), "isocsm_asap7_ss_0p63v_125c");
    EXPECT_EQ(library_path(corner), "build/lib/ss_0p63v_125c/isocsm_asap7_ss_0p63v_125c.lib");
    EXPECT_EQ(library_path(request("tt", 0.63, -40)), "build/lib/tt_0p63v_m40c/isocsm_asap7_tt_0p63v_m40c.lib");
}
