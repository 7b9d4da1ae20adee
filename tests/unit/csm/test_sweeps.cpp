// =============================================================================
// test_sweeps.cpp  DC sweeps of the current session by component
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/extract.hpp"
#include "csm/setup.hpp"
#include "csm/structure.hpp"
#include "kit/kit.hpp"
#include "spice/spice.hpp"

using namespace isocsm;
using namespace isocsm::csm;

namespace {

constexpr double vdd = 0.7;

using Names = std::vector<std::string>;

Stage two_sided()
{
    Stage stage;
    stage.nodes = {"XN", "XP", "Y"};
    stage.forced_at = {{"XN", "N_M0_d"}, {"XP", "N_M4_s"}};
    stage.side = {{"XN", 'n'}, {"XP", 'p'}};
    stage.components = {Component{{"A1"}, {"XN", "XP", "Y"}}};
    return stage;
}

}  // namespace

TEST(Sweeps, SingleComponentSweepsControlsThenNodes)
{
    Stage stage;
    stage.nodes = {"XN", "Y"};
    stage.forced_at = {{"XN", "N_M1_s"}};
    stage.side = {{"XN", 'n'}};
    stage.components = {Component{{"C"}, {"XN", "Y"}}};
    auto sweeps = sweeps_of(ArcState{"C", "Y", {{"A", 1}, {"B", 1}}}, stage, vdd);
    ASSERT_EQ(sweeps.size(), 1u);
    EXPECT_EQ(sweeps[0].axes, (Names{"C", "XN", "Y"}));
    EXPECT_TRUE(sweeps[0].held.empty());
}

TEST(Sweeps, TwoStagesSweepEachComponent)
{
    Stage stage;
    stage.nodes = {"N_4_1", "Y"};
    stage.forced_at = {{"N_4_1", "N_M0_s"}};
    stage.components = {Component{{"A"}, {"N_4_1"}}, Component{{"N_4_1"}, {"Y"}}};
    auto sweeps = sweeps_of(ArcState{"A", "Y", {}}, stage, vdd);
    ASSERT_EQ(sweeps.size(), 2u);
    EXPECT_EQ(sweeps[0].axes, (Names{"A", "N_4_1"}));
    EXPECT_EQ(sweeps[1].axes, (Names{"N_4_1", "Y"}));
    EXPECT_EQ(sweeps[1].component, 1u);
}

TEST(Sweeps, TwoSidedComponentSplitsInThree)
{
    auto sweeps = sweeps_of(ArcState{"A1", "Y", {{"A2", 1}, {"B1", 0}, {"B2", 0}}}, two_sided(), vdd);
    ASSERT_EQ(sweeps.size(), 3u);
    EXPECT_EQ(sweeps[0].axes, (Names{"A1", "XN", "Y"}));
    EXPECT_EQ(sweeps[1].axes, (Names{"A1", "XP", "Y"}));
    EXPECT_EQ(sweeps[2].axes, (Names{"A1", "Y"}));

    // each stack node held off its rail, the pull-up one high
    EXPECT_EQ(sweeps[0].held, (std::map<std::string, double>{{"XP", 0.95 * vdd}}));
    EXPECT_EQ(sweeps[1].held, (std::map<std::string, double>{{"XN", 0.05 * vdd}}));
    EXPECT_EQ(sweeps[2].held, (std::map<std::string, double>{{"XN", 0.05 * vdd}, {"XP", 0.95 * vdd}}));
}

TEST(Sweeps, FourAxesOrBadStagesFail)
{
    ArcState arc{"A", "Y", {{"B", 0}}};

    // two controls and two nodes in one component
    Stage wide;
    wide.nodes = {"XP", "Y"};
    wide.forced_at = {{"XP", "N_M1_s"}};
    wide.side = {{"XP", 'p'}};
    wide.components = {Component{{"A", "N_5_1"}, {"XP", "Y"}}};
    EXPECT_THROW(sweeps_of(arc, wide, vdd), Error);

    // two-sided component whose output is not last
    auto swapped = two_sided();
    swapped.components[0].nodes = {"XN", "Y", "XP"};
    EXPECT_THROW(sweeps_of(arc, swapped, vdd), Error);

    // components that miss a CSM node, or a stage without components
    auto missing = two_sided();
    missing.components[0].nodes = {"XN", "Y"};
    EXPECT_THROW(sweeps_of(arc, missing, vdd), Error);
    auto bare = two_sided();
    bare.components.clear();
    EXPECT_THROW(sweeps_of(arc, bare, vdd), Error);

    // output not last
    auto order = two_sided();
    order.nodes = {"Y", "XN", "XP"};
    EXPECT_THROW(sweeps_of(arc, order, vdd), Error);
}

// -----------------------------------------------------------------------------
// Nesting orders in ngspice
// -----------------------------------------------------------------------------

// NAND2xp33 A with B high, a three-axis table on 23 points an axis, swept in
// every nesting order. The entries differ only by ngspice's convergence
// tolerance, within 1e-3 of the largest current.
TEST(Sweeps, EveryOrderGivesTheSameTables)
{
    spice::RunOptions run;
    run.cache_root = project_root() / "build" / "cache";
    run.jobs = 1;
    run.progress = false;
    auto setup = make_setup(kit::KitPaths::from_environment(), "NAND2xp33_ASAP7_75t_R", "tt_0p70v_25c", "tt", vdd, 25,
                            project_root() / "build", run);
    ArcState arc{"A", "Y", {{"B", 1}}};
    auto view = kit::flatten(read_text(setup.netlist_file), setup.cell);
    auto stage = derive_stage(view, arc.input, arc.output, arc.side);
    ASSERT_EQ(stage.nodes.size(), 2u);
    constexpr int steps = 15;  // a coarse grid, VDD/15
    auto capacitances = spice::run(capacitance_deck(setup, arc, stage), run);

    std::vector<Model> models;
    for (std::size_t order = 0; order < current_orders; ++order) {
        auto currents = spice::run(current_deck(setup, arc, stage, steps, order), run);
        models.push_back(assemble(setup, arc, stage, currents, capacitances, steps, order));
    }
    for (std::size_t order = 1; order < current_orders; ++order) {
        ASSERT_EQ(models[order].currents.size(), models[0].currents.size());
        for (std::size_t t = 0; t < models[0].currents.size(); ++t) {
            const auto& reference = models[0].currents[t].current.table.values();
            const auto& other = models[order].currents[t].current.table.values();
            ASSERT_EQ(reference.size(), other.size());
            double largest = 0, worst = 0;
            for (std::size_t k = 0; k < reference.size(); ++k) {
                largest = std::max(largest, std::fabs(reference[k]));
                worst = std::max(worst, std::fabs(reference[k] - other[k]));
            }
            std::printf("order %zu table %zu: worst %.3e A of %.3e A\n", order, t, worst, largest);
            EXPECT_LT(worst, 1e-3 * largest) << "order " << order << " table " << t;
        }
    }

    // a table read in the wrong order is caught
    auto currents = spice::run(current_deck(setup, arc, stage, steps, 1), run);
    auto misread = assemble(setup, arc, stage, currents, capacitances, steps, 0);
    const auto& reference = models[0].currents[0].current.table.values();
    const auto& wrong = misread.currents[0].current.table.values();
    double largest = 0, worst = 0;
    for (std::size_t k = 0; k < reference.size(); ++k) {
        largest = std::max(largest, std::fabs(reference[k]));
        worst = std::max(worst, std::fabs(reference[k] - wrong[k]));
    }
    EXPECT_GT(worst, 0.1 * largest);
    EXPECT_THROW(current_deck(setup, arc, stage, steps, current_orders), Error);
}

// -----------------------------------------------------------------------------
// Axis spans
// -----------------------------------------------------------------------------

TEST(Axes, EveryKindCoversTheLeastSpan)
{
    const double vdd = 0.63;
    for (auto kind : {AxisKind::input, AxisKind::output, AxisKind::stage, AxisKind::stack}) {
        auto axis = current_axis(vdd, kind);
        auto span = span_of(kind);
        EXPECT_LE(span.low, -0.25 * steps_per_vdd) << kind_name(kind);
        EXPECT_GE(span.high, 1.25 * steps_per_vdd) << kind_name(kind);
        ASSERT_EQ(axis.size(), static_cast<std::size_t>(std::lround(span.high - span.low)) + 1) << kind_name(kind);
        EXPECT_NEAR(axis.front(), vdd * span.low / steps_per_vdd, 1e-15);
        EXPECT_NEAR(axis.back(), vdd * span.high / steps_per_vdd, 1e-12);
        for (std::size_t k = 1; k < axis.size(); ++k)
            EXPECT_NEAR(axis[k] - axis[k - 1], vdd / steps_per_vdd, 1e-12);

        const CapacitanceGrid grid;
        const auto points = static_cast<long>(grid.points(3));
        auto caps = capacitance_axis(vdd, kind, 3);
        EXPECT_NEAR(caps.front(), axis.front(), 1e-15);
        EXPECT_NEAR(caps.back(), axis.back(), 1e-12);
        auto inner = std::find_if(caps.begin(), caps.end(), [&](double x) { return x > -0.25 * vdd - 1e-12; });
        ASSERT_EQ(caps.end() - inner - (span.high > 37.5 ? 1 : 0), points) << kind_name(kind);
        for (long k = 0; k < points; ++k)
            EXPECT_NEAR(inner[k], vdd * (-0.25 + 1.5 * double(k) / double(points - 1)), 1e-12) << kind_name(kind);

        auto four = capacitance_axis(vdd, kind, 4);
        ASSERT_EQ(four.size(), grid.points(4));
        EXPECT_NEAR(four.front(), axis.front(), 1e-15);
        EXPECT_NEAR(four.back(), axis.back(), 1e-12);
    }
}

TEST(Axes, EveryKindHoldsTheRailsMidInterval)
{
    const double vdd = 0.7;
    for (auto kind : {AxisKind::input, AxisKind::output, AxisKind::stage, AxisKind::stack}) {
        auto axis = current_axis(vdd, kind);
        for (double rail : {0.0, vdd}) {
            auto above = std::upper_bound(axis.begin(), axis.end(), rail);
            ASSERT_TRUE(above != axis.begin() && above != axis.end()) << kind_name(kind);
            EXPECT_NEAR(*above - rail, rail - *(above - 1), 1e-12) << kind_name(kind);
        }
    }
}

TEST(Axes, HalfStepCoversTheSpan)
{
    auto full = current_axis(0.7, AxisKind::stack);
    auto half = current_axis(0.7, AxisKind::stack, steps_per_vdd / 2);
    EXPECT_LE(half.front(), full.front() + 1e-12);
    EXPECT_GE(half.back(), full.back() - 1e-12);
    EXPECT_NEAR(half[1] - half[0], 2 * (full[1] - full[0]), 1e-12);
    EXPECT_THROW(current_axis(0.7, AxisKind::stack, 1), Error);
}

TEST(Axes, KindOfEveryName)
{
    ArcState arc{"A", "Y", {{"B", 1}}};
    Stage stage;
    stage.nodes = {"XP", "n1", "Y"};
    stage.side = {{"XP", 'p'}};
    EXPECT_EQ(axis_kind(arc, stage, "A"), AxisKind::input);
    EXPECT_EQ(axis_kind(arc, stage, "Y"), AxisKind::output);
    EXPECT_EQ(axis_kind(arc, stage, "XP"), AxisKind::stack);
    EXPECT_EQ(axis_kind(arc, stage, "n1"), AxisKind::stage);
    EXPECT_THROW(axis_kind(arc, stage, "B"), Error);
}

// -----------------------------------------------------------------------------
// Attempts of a current session
// -----------------------------------------------------------------------------

TEST(Attempts, EveryOrderWithShunt)
{
    auto attempts = current_attempts();
    ASSERT_EQ(attempts.size(), current_orders);
    EXPECT_TRUE(attempts[0].label.empty());
    std::set<std::string> labels;
    for (std::size_t k = 0; k < attempts.size(); ++k) {
        EXPECT_EQ(attempts[k].order, k);
        EXPECT_EQ(attempts[k].options, ".options gshunt=1e-10");
        EXPECT_TRUE(labels.insert(attempts[k].label).second) << attempts[k].label;
    }
}
