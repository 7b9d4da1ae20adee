// =============================================================================
// test_trajectory.cpp  Trajectory check and pin charge
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>

#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/pin_capacitance.hpp"
#include "csm/structure.hpp"
#include "csm/transient.hpp"
#include "../listed.hpp"

using namespace isocsm;

namespace {

// I_Y = 1e-5 (V_A - V_Y) on a 2D table, exact under multilinear interpolation
csm::Model linear_model()
{
    csm::Model model;
    model.cell = "LINEAR";
    model.vdd = 0.7;
    model.input = "A";
    model.output = "Y";
    model.nodes = {"Y"};
    std::vector<double> axis{-0.2, 0.4, 1.0};
    std::vector<double> values;
    for (double a : axis)
        for (double y : axis)
            values.push_back(1e-5 * (a - y));
    csm::Model::Term term;
    term.current.node = "Y";
    term.current.controls = {"A", "Y"};
    term.current.table = csm::Table({axis, axis}, values);
    model.currents.push_back(term);
    return model;
}

spice::Result forced_rows(const std::vector<double>& currents)
{
    spice::Result result;
    for (double current : currents)
        result.rows.push_back({0.0, current});
    return result;
}

}  // namespace

// -----------------------------------------------------------------------------
// Worst pick and bound
// -----------------------------------------------------------------------------

TEST(Trajectory, WorstPointInBothOrders)
{
    auto model = linear_model();
    std::vector<std::vector<double>> points{{0.5, 0.1}, {0.3, 0.2}};  // model: 4 uA, 1 uA
    std::vector<double> instants{1e-12, 2e-12};

    auto first = csm::compare_trajectory(model, points, forced_rows({4.3e-6, 1.1e-6}), instants);
    EXPECT_NEAR(first.worst, 0.3e-6, 1e-12);
    EXPECT_DOUBLE_EQ(first.worst_time, 1e-12);

    auto second = csm::compare_trajectory(model, points, forced_rows({4.1e-6, 1.3e-6}), instants);
    EXPECT_NEAR(second.worst, 0.3e-6, 1e-12);
    EXPECT_DOUBLE_EQ(second.worst_time, 2e-12);
    EXPECT_NEAR(second.largest, 4.1e-6, 1e-15);
}

TEST(Trajectory, JustPastTheBound)
{
    auto model = linear_model();
    std::vector<std::vector<double>> points{{0.5, 0.1}};
    std::vector<double> instants{1e-12};
    // model 4 uA: forced 4.19 uA is within 5% of itself, 4.22 uA is not
    EXPECT_TRUE(csm::compare_trajectory(model, points, forced_rows({4.19e-6}), instants).pass());
    EXPECT_FALSE(csm::compare_trajectory(model, points, forced_rows({4.22e-6}), instants).pass());
}

TEST(Trajectory, MissQuotesItsShareOfTheLargestCurrent)
{
    auto model = linear_model();
    std::vector<std::vector<double>> points{{0.5, 0.1}, {0.3, 0.2}};  // model: 4 uA, 1 uA
    std::vector<double> instants{1e-12, 2e-12};
    auto report = csm::compare_trajectory(model, points, forced_rows({4.22e-6, 1.1e-6}), instants);
    EXPECT_EQ(report.quote(), "trajectory error 5.21% (0.22 uA) of the largest current");
}

TEST(Trajectory, MissingRowsOrNoCurrentFail)
{
    auto model = linear_model();
    std::vector<std::vector<double>> points{{0.5, 0.1}, {0.3, 0.2}};
    std::vector<double> instants{1e-12, 2e-12};
    EXPECT_THROW(csm::compare_trajectory(model, points, forced_rows({4e-6}), instants), Error);
    EXPECT_THROW(csm::compare_trajectory(model, points, forced_rows({0.0, 0.0}), instants), Error);
}

// -----------------------------------------------------------------------------
// Pin charge
// -----------------------------------------------------------------------------

TEST(PinCharge, TriangleOfChargeByHand)
{
    // 1 uA drawn for 2 ps on the rise and returned on the fall, over a rest
    // current of 0.1 uA: 2e-18 C over 0.7 V
    spice::Result result;
    double step = csm::pin_step;
    std::size_t rows = static_cast<std::size_t>(std::llround(2 * csm::pin_window / step)) + 1;
    for (std::size_t i = 0; i < rows; ++i) {
        double t = i * step;
        double current = 0.1e-6;
        if (t > 20e-12 && t < 22e-12 - 1e-18)
            current -= 1e-6;
        if (t > csm::pin_window + 20e-12 && t < csm::pin_window + 22e-12 - 1e-18)
            current += 1e-6;
        result.rows.push_back({t, current});
    }
    auto capacitance = csm::pin_capacitance(result, 0.7, "synthetic triangle");
    EXPECT_NEAR(capacitance.rise, 2e-18 / 0.7, 0.02 * 2e-18 / 0.7);
    EXPECT_NEAR(capacitance.fall, 2e-18 / 0.7, 0.02 * 2e-18 / 0.7);
}

TEST(PinCharge, WrongSignOrEmptyFails)
{
    spice::Result result;
    for (std::size_t i = 0; i < 7; ++i)
        result.rows.push_back({i * csm::pin_window / 3, i == 1 ? 1e-6 : 0.0});
    EXPECT_THROW(csm::pin_capacitance(result, 0.7, "wrong sign"), Error);
    EXPECT_THROW(csm::pin_capacitance(spice::Result{}, 0.7, "empty"), Error);
}

// -----------------------------------------------------------------------------
// Half grid
// -----------------------------------------------------------------------------

// NAND3xp33 input C at tt with current axes at a step of VDD/15 in place of
// VDD/30: the check along the slowest kit input into the lightest load
// should see the coarse grid. It measured about 3.1% against the 5% bound,
// so the case stands in signoff/pending as a miss.
TEST(Trajectory, HalfGridModelFails)
{
    auto kit = kit::KitPaths::from_environment();
    auto build = project_root() / "build";
    spice::RunOptions run;
    run.cache_root = build / "cache";
    run.progress = false;
    auto setup = csm::make_setup(kit, "NAND3xp33_ASAP7_75t_R", "tt_0p70v_25c", "tt", 0.7, 25, build, run);
    csm::ArcState arc{"C", "Y", {{"A", 1}, {"B", 1}}};
    auto view = kit::flatten(read_text(setup.netlist_file), setup.cell);
    auto stage = csm::derive_stage(view, arc.input, arc.output, arc.side);
    int half = csm::steps_per_vdd / 2;
    auto currents = spice::run(csm::current_deck(setup, arc, stage, half), run);
    auto capacitances = spice::run(csm::capacitance_deck(setup, arc, stage), run);
    auto coarse = csm::assemble(setup, arc, stage, currents, capacitances, half);
    auto full = csm::extract(setup, arc, stage);

    for (bool rising : {true, false}) {
        double duration = 320e-12 / 0.8;
        csm::Edge edge{rising, 1e-12, duration};
        auto good = csm::check_trajectory(setup, arc, stage, full, edge, 0.36e-15);
        auto bad = csm::check_trajectory(setup, arc, stage, coarse, edge, 0.36e-15);
        std::cout << (rising ? "rise " : "fall ") << "full grid: " << good.describe() << "\n"
                  << (rising ? "rise " : "fall ") << "half grid: " << bad.describe() << "\n";
        EXPECT_TRUE(good.pass()) << good.describe();
        ISOCSM_EXPECT_OR_LISTED(std::string("own:trajectory:half_grid/C/") + (rising ? "rise" : "fall"),
                                !bad.pass(), "the half-grid model passes, " + bad.describe());
    }
}

// -----------------------------------------------------------------------------
// Instants
// -----------------------------------------------------------------------------

TEST(Trajectory, InstantsSpanTheEdgeAndSettling)
{
    csm::ArcState arc{"A", "Y", {}};
    csm::Waveforms waves;
    for (int i = 0; i <= 100; ++i) {
        double t = i * 1e-12;
        waves.time.push_back(t);
        waves.volts["A"].push_back(t < 10e-12 ? 0 : 0.7);
        waves.volts["Y"].push_back(t < 10e-12 ? 0.7 : (t < 50e-12 ? 0.7 * (50e-12 - t) / 40e-12 : 0.0));
    }
    csm::Edge edge{true, 10e-12, 1e-12};
    auto instants = csm::instants_of(waves, arc, edge, 0.7);
    ASSERT_EQ(instants.size(), csm::trajectory_instants);
    EXPECT_GT(instants.front(), 10e-12);
    // Y comes within 2% of its final value at 49.2 ps, the first sample inside is 50 ps
    EXPECT_LT(instants.back(), 50e-12);
    EXPECT_GT(instants.back(), 48e-12);

    auto flat = waves;
    flat.volts["Y"].assign(flat.time.size(), 0.7);
    EXPECT_THROW(csm::instants_of(flat, arc, edge, 0.7), Error);
    auto moving = waves;
    moving.volts["Y"].back() = 0.3;
    EXPECT_THROW(csm::instants_of(moving, arc, edge, 0.7), Error);
}

// -----------------------------------------------------------------------------
// Start spread
// -----------------------------------------------------------------------------

TEST(StartSpread, LargestNodeInBothOrders)
{
    csm::Stage stage;
    stage.nodes = {"XP", "Y"};
    spice::Result result;
    result.rows = {{0, 0.0371, 0.0}, {1e-12, 0.0371, 0.0}, {0.63, 0.0339, 0.0005}};
    auto spread = csm::start_spread(result, stage);
    EXPECT_NEAR(spread.volts, 0.0032, 1e-12);
    EXPECT_EQ(spread.node, "XP");

    // The transient's second row plays no part
    result.rows = {{0, 0.0339, 0.0}, {1e-12, 0.5, 0.5}, {0.63, 0.0344, 0.0040}};
    spread = csm::start_spread(result, stage);
    EXPECT_NEAR(spread.volts, 0.0040, 1e-12);
    EXPECT_EQ(spread.node, "Y");

    result.rows = {{0, 0.01, 0.02}, {1e-12, 0.01, 0.02}, {0.63, 0.01, 0.02}};
    spread = csm::start_spread(result, stage);
    EXPECT_EQ(spread.volts, 0.0);
    EXPECT_EQ(spread.node, "XP");
}

TEST(StartSpread, GarbledResultFails)
{
    csm::Stage stage;
    stage.nodes = {"XP", "Y"};
    spice::Result two_rows;
    two_rows.rows = {{0, 0.03, 0.0}, {0.63, 0.03, 0.0}};
    EXPECT_THROW(csm::start_spread(two_rows, stage), Error);
    spice::Result four_rows;
    four_rows.rows = {{0, 0.03, 0.0}, {1e-12, 0.03, 0.0}, {0.63, 0.03, 0.0}, {0.63, 0.03, 0.0}};
    EXPECT_THROW(csm::start_spread(four_rows, stage), Error);
    spice::Result narrow;
    narrow.rows = {{0, 0.03}, {1e-12, 0.03}, {0.63, 0.03}};
    EXPECT_THROW(csm::start_spread(narrow, stage), Error);
    spice::Result late;
    late.rows = {{1e-12, 0.03, 0.0}, {2e-12, 0.03, 0.0}, {0.63, 0.03, 0.0}};
    EXPECT_THROW(csm::start_spread(late, stage), Error);
    spice::Result one_time;
    one_time.rows = {{0, 0.03, 0.0}, {0, 0.03, 0.0}, {0.63, 0.03, 0.0}};
    EXPECT_THROW(csm::start_spread(one_time, stage), Error);
    spice::Result not_finite;
    not_finite.rows = {{0, std::nan(""), 0.0}, {1e-12, 0.03, 0.0}, {0.63, 0.03, 0.0}};
    EXPECT_THROW(csm::start_spread(not_finite, stage), Error);
}
