// =============================================================================
// test_logic.cpp  Truth tables, Liberty functions and ngspice logic
// =============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "csm/logic.hpp"
#include "csm/setup.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_reader.hpp"

namespace fs = std::filesystem;
using namespace isocsm;
using namespace isocsm::csm;

namespace {

std::map<std::string, int> levels_of(const std::vector<std::string>& inputs, std::size_t vector)
{
    std::map<std::string, int> levels;
    std::size_t n = inputs.size();
    for (std::size_t i = 0; i < n; ++i)
        levels[inputs[i]] = static_cast<int>((vector >> (n - 1 - i)) & 1);
    return levels;
}

// The derived function reproduces its own table
void expect_function_matches(const Logic& logic)
{
    for (std::size_t vector = 0; vector < logic.truth.size(); ++vector)
        EXPECT_EQ(evaluate_function(logic.function, levels_of(logic.inputs, vector)), logic.truth[vector] == 1)
            << logic.function << " at vector " << vector;
}

const Arc& arc_of(const Logic& logic, const std::string& input)
{
    for (const auto& arc : logic.arcs)
        if (arc.input == input)
            return arc;
    throw Error("no arc from " + input);
}

// Folder next to the test binary, so runs stay in this build tree
fs::path build_folder()
{
    return fs::read_symlink("/proc/self/exe").parent_path();
}

}  // namespace

// -----------------------------------------------------------------------------
// Truth tables
// -----------------------------------------------------------------------------

TEST(LogicFromTruth, Nand3)
{
    Logic logic = logic_from_truth({"A", "B", "C"}, "Y", {1, 1, 1, 1, 1, 1, 1, 0});
    EXPECT_EQ(logic.function, "(!A) + (!B) + (!C)");
    expect_function_matches(logic);
    ASSERT_EQ(logic.arcs.size(), 3u);
    for (const auto& arc : logic.arcs) {
        EXPECT_EQ(arc.sense, "negative_unate") << arc.input;
        ASSERT_EQ(arc.states.size(), 1u) << arc.input;
        EXPECT_FALSE(arc.states[0].positive);
    }

    const Arc& c = arc_of(logic, "C");
    std::map<std::string, int> expected{{"A", 1}, {"B", 1}};
    EXPECT_EQ(c.states[0].levels, expected);
    EXPECT_EQ(when_of(c.states[0]), "A&B");
    EXPECT_EQ(sdf_cond_of(c.states[0]), "A == 1'b1 && B == 1'b1");
}

TEST(LogicFromTruth, PositiveUnate)
{
    // Y = A | (B & C)
    std::vector<int> truth;
    for (int vector = 0; vector < 8; ++vector)
        truth.push_back(((vector >> 2) & 1) | (((vector >> 1) & 1) & (vector & 1)));
    Logic logic = logic_from_truth({"A", "B", "C"}, "Y", truth);
    EXPECT_EQ(logic.function, "(A) + (B * C)");
    expect_function_matches(logic);

    for (const auto& arc : logic.arcs) {
        EXPECT_EQ(arc.sense, "positive_unate") << arc.input;
        for (const auto& state : arc.states)
            EXPECT_TRUE(state.positive);
    }
    ASSERT_EQ(arc_of(logic, "A").states.size(), 3u);
    const Arc& b = arc_of(logic, "B");
    ASSERT_EQ(b.states.size(), 1u);
    std::map<std::string, int> expected{{"A", 0}, {"C", 1}};
    EXPECT_EQ(b.states[0].levels, expected);
    EXPECT_EQ(when_of(b.states[0]), "!A&C");
    EXPECT_EQ(sdf_cond_of(b.states[0]), "A == 1'b0 && C == 1'b1");
}

TEST(LogicFromTruth, NonUnate)
{
    // Y = A ^ B
    Logic logic = logic_from_truth({"A", "B"}, "Y", {0, 1, 1, 0});
    EXPECT_EQ(logic.function, "(A * !B) + (!A * B)");
    expect_function_matches(logic);

    const Arc& a = arc_of(logic, "A");
    EXPECT_EQ(a.sense, "non_unate");
    ASSERT_EQ(a.states.size(), 2u);
    EXPECT_EQ(a.states[0].levels.at("B"), 0);
    EXPECT_TRUE(a.states[0].positive);
    EXPECT_EQ(a.states[1].levels.at("B"), 1);
    EXPECT_FALSE(a.states[1].positive);
}

TEST(LogicFromTruth, InverterHasOneEmptyState)
{
    Logic logic = logic_from_truth({"A"}, "Y", {1, 0});
    EXPECT_EQ(logic.function, "!A");
    ASSERT_EQ(logic.arcs.size(), 1u);
    ASSERT_EQ(logic.arcs[0].states.size(), 1u);
    EXPECT_TRUE(logic.arcs[0].states[0].levels.empty());
    EXPECT_EQ(when_of(logic.arcs[0].states[0]), "");
    EXPECT_EQ(sdf_cond_of(logic.arcs[0].states[0]), "");
}

TEST(LogicFromTruth, MajorityNeedsThreeProducts)
{
    Logic logic = logic_from_truth({"A", "B", "C"}, "Y", {0, 0, 0, 1, 0, 1, 1, 1});
    EXPECT_EQ(logic.function, "(A * B) + (A * C) + (B * C)");
    expect_function_matches(logic);
}

TEST(LogicFromTruth, BadTablesFail)
{
    EXPECT_THROW(logic_from_truth({"A", "B"}, "Y", {1, 1, 0}), Error);         // short
    EXPECT_THROW(logic_from_truth({"A", "B"}, "Y", {1, 1, 0, 0, 1}), Error);   // long
    EXPECT_THROW(logic_from_truth({"A", "B"}, "Y", {1, 2, 0, 0}), Error);      // level
    EXPECT_THROW(logic_from_truth({"A", "A"}, "Y", {1, 1, 1, 0}), Error);      // name twice
    EXPECT_THROW(logic_from_truth({"A", "Y"}, "Y", {1, 1, 1, 0}), Error);      // output as input
    EXPECT_THROW(logic_from_truth({"A", "B"}, "Y", {1, 1, 0, 0}), Error);      // B never matters
}

// -----------------------------------------------------------------------------
// Liberty expressions
// -----------------------------------------------------------------------------

TEST(EvaluateFunction, Operators)
{
    std::map<std::string, int> levels{{"A", 1}, {"B", 0}, {"C", 1}};
    EXPECT_TRUE(evaluate_function("A", levels));
    EXPECT_FALSE(evaluate_function("!A", levels));
    EXPECT_FALSE(evaluate_function("A'", levels));
    EXPECT_TRUE(evaluate_function("B''' ", levels));
    EXPECT_FALSE(evaluate_function("A & B", levels));
    EXPECT_FALSE(evaluate_function("A * B", levels));
    EXPECT_FALSE(evaluate_function("A B", levels));
    EXPECT_TRUE(evaluate_function("A C", levels));
    EXPECT_TRUE(evaluate_function("A !B", levels));
    EXPECT_TRUE(evaluate_function("A + B", levels));
    EXPECT_TRUE(evaluate_function("B | A", levels));
    EXPECT_TRUE(evaluate_function("A ^ B", levels));
    EXPECT_FALSE(evaluate_function("A ^ C", levels));
    EXPECT_TRUE(evaluate_function("1", levels));
    EXPECT_FALSE(evaluate_function("0", levels));
    EXPECT_TRUE(evaluate_function("(!A * !B) + (A * C)", levels));
}

TEST(EvaluateFunction, Precedence)
{
    // AND binds tighter than OR, XOR tighter than AND
    std::map<std::string, int> levels{{"A", 1}, {"B", 0}, {"C", 0}};
    EXPECT_TRUE(evaluate_function("A + B * C", levels));
    EXPECT_FALSE(evaluate_function("(A + B) * C", levels));
    EXPECT_FALSE(evaluate_function("C * A ^ A", levels));
    EXPECT_TRUE(evaluate_function("C ^ A * A", levels));
    EXPECT_FALSE(evaluate_function("!A + C", levels));
    EXPECT_TRUE(evaluate_function("!(A * C)", levels));
}

TEST(EvaluateFunction, GarbledFails)
{
    std::map<std::string, int> levels{{"A", 1}, {"B", 0}};
    for (const char* text : {"", "  ", "A +", "+ A", "(A * B", "A * B)", "A ** B", "A # B", "!", "()", "2",
                             "A + D"})
        EXPECT_THROW(evaluate_function(text, levels), Error) << "'" << text << "'";
    EXPECT_THROW(evaluate_function("A", {{"A", 2}}), Error);
}

TEST(RailLevel, TenPercentOfVdd)
{
    double vdd = 0.63;
    EXPECT_EQ(rail_level(0.0, vdd), 0);
    EXPECT_EQ(rail_level(0.0629, vdd), 0);
    EXPECT_EQ(rail_level(0.0631, vdd), -1);
    EXPECT_EQ(rail_level(-0.0629, vdd), 0);
    EXPECT_EQ(rail_level(-0.0631, vdd), -1);
    EXPECT_EQ(rail_level(0.5671, vdd), 1);
    EXPECT_EQ(rail_level(0.5669, vdd), -1);
    EXPECT_EQ(rail_level(0.6929, vdd), 1);
    EXPECT_EQ(rail_level(0.6931, vdd), -1);
    EXPECT_EQ(rail_level(0.315, vdd), -1);
    EXPECT_EQ(rail_level(0.0, 0.0), -1);
}

// -----------------------------------------------------------------------------
// ngspice
// -----------------------------------------------------------------------------

struct KitCell {
    std::string cell;
    std::string family;
    std::string corner = "ss_0p63v_125c";
    std::string process = "ss";
    double vdd = 0.63;
    double temp = 125;
};

void PrintTo(const KitCell& cell, std::ostream* out)
{
    *out << cell.cell << " " << cell.corner;
}

Logic derive_kit_logic(const KitCell& param)
{
    spice::RunOptions run;
    run.cache_root = build_folder() / "logic_cache";
    run.jobs = 1;
    run.progress = false;
    csm::Setup setup = make_setup(kit::KitPaths::from_environment(), param.cell, param.corner, param.process,
                                  param.vdd, param.temp, build_folder() / "logic_build", run);
    return derive_logic(setup, "Y");
}

class DeriveLogic : public ::testing::TestWithParam<KitCell> {};

TEST_P(DeriveLogic, MatchesKitFunction)
{
    const KitCell& param = GetParam();
    auto kit = kit::KitPaths::from_environment();
    Logic logic = derive_kit_logic(param);
    expect_function_matches(logic);

    auto file = kit::kit_library(kit, param.family, kit::flavour_of(param.cell), "ss");
    auto library = kit::read_liberty(file);
    std::string kit_function = kit::kit_function(library, param.cell, "Y");
    for (std::size_t vector = 0; vector < logic.truth.size(); ++vector)
        EXPECT_EQ(evaluate_function(kit_function, levels_of(logic.inputs, vector)), logic.truth[vector] == 1)
            << param.cell << " kit \"" << kit_function << "\" derived \"" << logic.function << "\" vector "
            << vector;

    std::cout << param.cell << ": derived \"" << logic.function << "\", kit \"" << kit_function << "\"\n";
}

INSTANTIATE_TEST_SUITE_P(Kit, DeriveLogic,
                         ::testing::Values(KitCell{"NAND3xp33_ASAP7_75t_R", "SIMPLE"},
                                           KitCell{"NAND2xp33_ASAP7_75t_R", "SIMPLE"},
                                           KitCell{"INVx1_ASAP7_75t_SL", "INVBUF"},
                                           KitCell{"NAND3xp33_ASAP7_75t_R", "SIMPLE", "ss_0p63v_m40c", "ss", 0.63, -40},
                                           KitCell{"NAND3xp33_ASAP7_75t_R", "SIMPLE", "ff_0p63v_m40c", "ff", 0.63, -40},
                                           KitCell{"XOR2xp5_ASAP7_75t_R", "SIMPLE"},
                                           KitCell{"BUFx4_ASAP7_75t_L", "INVBUF"},
                                           KitCell{"AOI22xp5_ASAP7_75t_L", "AO"},
                                           KitCell{"OAI21xp5_ASAP7_75t_SL", "OA"},
                                           KitCell{"MAJIxp5_ASAP7_75t_SL", "SIMPLE"}),
                         [](const auto& info) { return info.param.cell + "_" + info.param.corner; });

// -----------------------------------------------------------------------------
// Side states of the multi-state cells
// -----------------------------------------------------------------------------

TEST(DeriveSideStates, Aoi22InputA1HasThreeStates)
{
    // Y = !(A1 A2 + B1 B2): A1 switches Y while A2 is high and B1 B2 is not 11
    Logic logic = derive_kit_logic({"AOI22xp5_ASAP7_75t_L", "AO"});
    const Arc& a1 = arc_of(logic, "A1");
    EXPECT_EQ(a1.sense, "negative_unate");

    std::vector<std::map<std::string, int>> expected{
        {{"A2", 1}, {"B1", 0}, {"B2", 0}},
        {{"A2", 1}, {"B1", 0}, {"B2", 1}},
        {{"A2", 1}, {"B1", 1}, {"B2", 0}},
    };
    ASSERT_EQ(a1.states.size(), expected.size());
    for (std::size_t k = 0; k < expected.size(); ++k) {
        EXPECT_EQ(a1.states[k].levels, expected[k]) << "state " << k << ", when " << when_of(a1.states[k]);
        EXPECT_FALSE(a1.states[k].positive) << "state " << k;
    }
}

TEST(DeriveSideStates, Xor2IsNonUnateWithOneStateOfEachSense)
{
    Logic logic = derive_kit_logic({"XOR2xp5_ASAP7_75t_R", "SIMPLE"});
    ASSERT_EQ(logic.arcs.size(), 2u);
    for (const auto& arc : logic.arcs) {
        EXPECT_EQ(arc.sense, "non_unate") << arc.input;
        ASSERT_EQ(arc.states.size(), 2u) << arc.input;
        const std::string other = arc.input == "A" ? "B" : "A";
        for (const auto& state : arc.states) {
            ASSERT_EQ(state.levels.size(), 1u) << arc.input;
            EXPECT_EQ(state.positive, state.levels.at(other) == 0) << arc.input << " when " << when_of(state);
        }
        EXPECT_NE(arc.states[0].positive, arc.states[1].positive) << arc.input;
    }
}

// A made-up cell from tests/cases, run with the kit's SS model card
csm::Setup made_up_setup(const std::string& cell, const std::vector<std::string>& ports)
{
    csm::Setup setup;
    setup.kit = kit::KitPaths::from_environment();
    setup.cell = cell;
    setup.corner = "ss_0p63v_125c";
    setup.process = "ss";
    setup.vdd = 0.63;
    setup.temp = 125;
    setup.ports = ports;
    setup.netlist_file = fs::path(ISOCSM_CASES_DIR) / "spice" / "logic_cells.sp";
    setup.run.cache_root = build_folder() / "logic_cache";
    setup.run.progress = false;
    return setup;
}

std::string derive_failure(const csm::Setup& setup, const std::string& output)
{
    try {
        derive_logic(setup, output);
    } catch (const Error& error) {
        return error.what();
    }
    return {};
}

TEST(DeriveMadeUpCell, OutputBetweenRailsFails)
{
    std::string message = derive_failure(made_up_setup("HALFx1", {"VSS", "VDD", "A", "Y"}), "Y");
    EXPECT_NE(message.find("A=1"), std::string::npos) << message;
    EXPECT_NE(message.find("0.3150 V"), std::string::npos) << message;
    EXPECT_NE(message.find("ngspice.log"), std::string::npos) << message;
}

TEST(DeriveMadeUpCell, OutputStillMovingFails)
{
    std::string message = derive_failure(made_up_setup("SLOWx1", {"VSS", "VDD", "A", "Y"}), "Y");
    EXPECT_NE(message.find("second half of the slot of A=1"), std::string::npos) << message;
}

TEST(DeriveMadeUpCell, InputWithoutEffectFails)
{
    std::string message = derive_failure(made_up_setup("FOLLOWx1", {"VSS", "VDD", "A", "B", "Y"}), "Y");
    EXPECT_NE(message.find("never changes with input B"), std::string::npos) << message;
}

TEST(DeriveMadeUpCell, FollowerPasses)
{
    Logic logic = derive_logic(made_up_setup("FOLLOWx2", {"VSS", "VDD", "A", "Y"}), "Y");
    EXPECT_EQ(logic.function, "A");
    ASSERT_EQ(logic.arcs.size(), 1u);
    EXPECT_EQ(logic.arcs[0].sense, "positive_unate");
}

TEST(DeriveMadeUpCell, UnknownOutputFails)
{
    EXPECT_THROW(derive_logic(made_up_setup("FOLLOWx2", {"VSS", "VDD", "A", "Y"}), "Z"), Error);
    EXPECT_THROW(derive_logic(made_up_setup("FOLLOWx2", {"VSS", "A", "Y"}), "Y"), Error);
}
