// =============================================================================
// test_direct.cpp  Direct sessions of one transient a grid point
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/structure.hpp"
#include "verify/compare.hpp"
#include "verify/direct.hpp"
#include "../headers.hpp"

using namespace isocsm;

namespace {

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;

const std::vector<verify::DirectPoint> two_points = {{10 * ps, 1 * ff, {}}, {20 * ps, 2 * ff, {}}};

// Rows of time, input and falling output for each scale: at scale 1 the
// input crosses 50% at 10 ps and the output at 20 ps (delay 10 ps), 90% at
// 12 ps and 10% at 60 ps (transition 48 ps at 10/90 and derate 1)
spice::Result session(const std::vector<double>& scales)
{
    const std::vector<double> time = {0, 10 * ps, 20 * ps, 60 * ps, 100 * ps};
    const std::vector<double> input = {0, 0.5, 1.0, 1.0, 1.0};
    const std::vector<double> output = {1.0, 1.0, 0.5, 0.1, 0};
    spice::Result result;
    result.folder = "session";
    for (double scale : scales)
        for (std::size_t k = 0; k < time.size(); ++k)
            result.rows.push_back({scale * time[k], input[k], output[k]});
    return result;
}

std::size_t count_of(const std::string& text, const std::string& part)
{
    std::size_t count = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++count;
    return count;
}

csm::Setup inverter_setup()
{
    auto kit = kit::KitPaths::from_environment();
    spice::RunOptions run;
    run.cache_root = project_root() / "build" / "cache";
    run.progress = false;
    return csm::make_setup(kit, "INVx1_ASAP7_75t_SL", "ss_0p63v_125c", "ss", 0.63, 125, project_root() / "build", run);
}

}  // namespace

// -----------------------------------------------------------------------------
// Measurement
// -----------------------------------------------------------------------------

TEST(DirectPoints, EachPointFromItsOwnRows)
{
    auto header = testing_support::header_of(10, 90, 1);
    auto points = verify::direct_points(session({1, 2}), two_points, true, false, 1.0, header);
    ASSERT_EQ(points.size(), 2u);
    EXPECT_NEAR(points[0].delay, 10 * ps, 1e-18);
    EXPECT_NEAR(points[0].transition, 48 * ps, 1e-18);
    EXPECT_NEAR(points[1].delay, 20 * ps, 1e-18);
    EXPECT_NEAR(points[1].transition, 96 * ps, 1e-18);
}

TEST(DirectPoints, RunCountMustMatch)
{
    auto header = testing_support::header_of(10, 90, 1);
    EXPECT_THROW(verify::direct_points(session({1}), two_points, true, false, 1.0, header), Error);
    EXPECT_THROW(verify::direct_points(session({1, 2, 3}), two_points, true, false, 1.0, header), Error);
    EXPECT_THROW(verify::direct_points(spice::Result{}, two_points, true, false, 1.0, header), Error);
}

TEST(DirectPoints, GarbledRowsFail)
{
    auto header = testing_support::header_of(10, 90, 1);
    auto late = session({1, 2});
    late.rows[5][0] = 1 * ps;
    late.rows[6][0] = 2 * ps;
    EXPECT_THROW(verify::direct_points(late, two_points, true, false, 1.0, header), Error);
    auto narrow = session({1, 2});
    narrow.rows[3].pop_back();
    EXPECT_THROW(verify::direct_points(narrow, two_points, true, false, 1.0, header), Error);
}

TEST(DirectPoints, WrongEdgeOrMissingCrossingFails)
{
    auto header = testing_support::header_of(10, 90, 1);
    EXPECT_THROW(verify::direct_points(session({1, 2}), two_points, true, true, 1.0, header), Error);
    EXPECT_THROW(verify::direct_points(session({1, 2}), two_points, false, false, 1.0, header), Error);

    auto flat = session({1, 2});
    for (std::size_t k = 5; k < 10; ++k)
        flat.rows[k][2] = 1.0;
    try {
        verify::direct_points(flat, two_points, true, false, 1.0, header);
        FAIL() << "an output that never falls was timed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("20 ps, 2 fF"), std::string::npos) << error.what();
    }
}

// -----------------------------------------------------------------------------
// Deck
// -----------------------------------------------------------------------------

TEST(DirectDeck, OneRunAndOneFreeAPoint)
{
    auto setup = inverter_setup();
    auto header = testing_support::header_of(10, 90, 1);
    csm::ArcState arc{"A", "Y", {}};
    auto deck = verify::direct_deck(setup, arc, true, two_points, header);
    EXPECT_EQ(count_of(deck.text, "alter @vin[pwl]"), 2u);
    EXPECT_EQ(count_of(deck.text, "alter cload = "), 2u);
    EXPECT_EQ(count_of(deck.text, "\ntran "), 2u);
    EXPECT_EQ(count_of(deck.text, "destroy all"), 2u);
    EXPECT_EQ(count_of(deck.text, "set num_threads=1"), 1u);

    // 10 ps at 10/90 and derate 1 is a 12.5 ps ramp from 1 ps, and the run
    // lasts 1 ns after it and a third of a picosecond more
    EXPECT_NE(deck.text.find("[ 0 0 1e-12 0 1.35e-11 0.63 ]"), std::string::npos) << deck.text;
    EXPECT_NE(deck.text.find("tran 1e-13 1.014333333e-09 0 1e-12"), std::string::npos) << deck.text;
    EXPECT_TRUE(deck.rows_at_least);
    EXPECT_EQ(deck.columns, 3u);

    EXPECT_THROW(verify::direct_deck(setup, arc, true, {}, header), Error);
}

// The session against the transistor check's own deck at two points of
// INVx1_ASAP7_75t_SL A rising, one ngspice run each
TEST(DirectDeck, MatchesTheTransistorCheck)
{
    auto setup = inverter_setup();
    auto kit = kit::KitPaths::from_environment();
    auto header = kit::read_header(kit::read_liberty(kit::kit_library(kit, "INVBUF", "SL", "tt"), true));
    csm::ArcState arc{"A", "Y", {}};
    auto view = kit::flatten(read_text(setup.netlist_file), setup.cell);
    auto stage = csm::derive_stage(view, arc.input, arc.output, arc.side);

    std::vector<verify::DirectPoint> points = {{20 * ps, 1.44 * ff, {}}, {160 * ps, 5.76 * ff, {}}};
    auto result = spice::run(verify::direct_deck(setup, arc, true, points, header), setup.run);
    auto direct = verify::direct_points(result, points, true, false, setup.vdd, header);
    ASSERT_EQ(direct.size(), 2u);
    for (std::size_t k = 0; k < points.size(); ++k) {
        auto deck = verify::transistor_deck(setup, arc, stage, true, points[k].slew, points[k].load, header);
        auto check = verify::transistor_point(spice::run(deck, setup.run), arc, stage, true, false, setup.vdd, header);
        std::cout << "direct at " << points[k].slew / ps << " ps, " << points[k].load / ff << " fF: delay "
                  << direct[k].delay / ps << " ps against " << check.delay / ps << " ps, transition "
                  << direct[k].transition / ps << " ps against " << check.transition / ps << " ps\n";
        EXPECT_NEAR(direct[k].delay, check.delay, 0.05 * ps);
        EXPECT_NEAR(direct[k].transition, check.transition, 0.05 * ps);
    }
    EXPECT_GT(direct[1].delay, direct[0].delay);
}
