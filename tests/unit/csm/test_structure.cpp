// =============================================================================
// test_structure.cpp  Stack nodes of single-stage cells
// =============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/structure.hpp"
#include "kit/kit.hpp"

using namespace isocsm;
using namespace isocsm::csm;

namespace {

const char* const flavours[] = {"R", "L", "SL"};

kit::NetView view_of(const std::string& kind, const std::string& flavour)
{
    static const auto paths = kit::KitPaths::from_environment();
    auto cell = kind + "_ASAP7_75t_" + flavour;
    return kit::flatten(kit::cell_netlist(paths, cell), cell);
}

const kit::Device& gated_by(const kit::NetView& view, char type, const std::string& gate)
{
    for (const auto& device : view.devices)
        if (device.type == type && device.gate == gate)
            return device;
    throw Error(view.cell + ": no device gated by " + gate);
}

bool joins(const kit::Device& device, const std::string& net)
{
    return device.drain == net || device.source == net;
}

// Raw node is a terminal of the device and lies on the net it shares with the other
void expect_between(const kit::NetView& view, const std::string& raw, const kit::Device& input,
                    const kit::Device& next)
{
    auto net = view.net_of.at(raw);
    EXPECT_TRUE(joins(input, net)) << view.cell << " " << raw << " on " << net;
    EXPECT_TRUE(joins(next, net)) << view.cell << " " << raw << " on " << net;
    EXPECT_TRUE(view.device_drain_node.at(input.name) == raw || view.device_source_node.at(input.name) == raw)
        << view.cell << " " << raw << " is no terminal of " << input.name;
}

void expect_single(const Stage& stage, const std::string& label)
{
    EXPECT_EQ(stage.nodes, (std::vector<std::string>{"Y"})) << label;
    EXPECT_TRUE(stage.forced_at.empty()) << label;
}

void expect_pull_down(const Stage& stage, const std::string& label)
{
    EXPECT_EQ(stage.nodes, (std::vector<std::string>{"XN", "Y"})) << label;
    ASSERT_EQ(stage.side.count("XN"), 1u) << label;
    EXPECT_EQ(stage.side.at("XN"), 'n') << label;
    EXPECT_EQ(stage.forced_at.count("XN"), 1u) << label;
}

}  // namespace

// -----------------------------------------------------------------------------
// Kit cells in every flavour
// -----------------------------------------------------------------------------

TEST(Structure, Nand3)
{
    for (const auto* flavour : flavours) {
        auto view = view_of("NAND3xp33", flavour);
        auto label = view.cell;
        expect_single(derive_stage(view, "A", "Y", {{"B", 1}, {"C", 1}}), label + " A");

        auto b = derive_stage(view, "B", "Y", {{"A", 1}, {"C", 1}});
        expect_pull_down(b, label + " B");
        expect_between(view, b.forced_at.at("XN"), gated_by(view, 'n', "B"), gated_by(view, 'n', "A"));

        auto c = derive_stage(view, "C", "Y", {{"A", 1}, {"B", 1}});
        expect_pull_down(c, label + " C");
        expect_between(view, c.forced_at.at("XN"), gated_by(view, 'n', "C"), gated_by(view, 'n', "B"));

        // the forcing source is placed as xdut.N_M1_s and xdut.N_M2_s
        EXPECT_EQ(b.forced_at.at("XN"), "N_M1_s") << label;
        EXPECT_EQ(c.forced_at.at("XN"), "N_M2_s") << label;
    }
}

TEST(Structure, Nand2)
{
    for (const auto* flavour : flavours) {
        auto view = view_of("NAND2xp33", flavour);
        auto a = derive_stage(view, "A", "Y", {{"B", 1}});
        expect_pull_down(a, view.cell + " A");
        expect_between(view, a.forced_at.at("XN"), gated_by(view, 'n', "A"), gated_by(view, 'n', "B"));
        expect_single(derive_stage(view, "B", "Y", {{"A", 1}}), view.cell + " B");
    }
}

TEST(Structure, Inverter)
{
    for (const auto* flavour : flavours)
        expect_single(derive_stage(view_of("INVx1", flavour), "A", "Y", {}), std::string("INVx1 ") + flavour);
}

// -----------------------------------------------------------------------------
// Side states and bad requests
// -----------------------------------------------------------------------------

TEST(Structure, SideStateDecidesTheStack)
{
    auto view = view_of("NAND3xp33", "R");

    // with A off the stack above C cannot reach the output
    expect_single(derive_stage(view, "C", "Y", {{"A", 0}, {"B", 1}}), "C with A = 0");
    expect_single(derive_stage(view, "C", "Y", {{"A", 1}, {"B", 0}}), "C with B = 0");
}

TEST(Structure, TiedNetIsNoNode)
{
    auto text = read_text(std::filesystem::path(ISOCSM_CASES_DIR) / "kit" / "oai21_stack.sp");
    auto view = kit::flatten(text, "OAI21CASE");

    // C off: stacks on both sides of A
    auto open = derive_stage(view, "A", "Y", {{"B", 1}, {"C", 0}});
    EXPECT_EQ(open.nodes, (std::vector<std::string>{"XN", "XP", "Y"}));
    EXPECT_EQ(open.forced_at.at("XN"), "N_M1_d");
    EXPECT_EQ(open.forced_at.at("XP"), "N_M3_s");
    EXPECT_EQ(open.side.at("XP"), 'p');

    // C on ties the pull-down net to VSS and cuts the pull-up path
    expect_single(derive_stage(view, "A", "Y", {{"B", 1}, {"C", 1}}), "A with C = 1");
}

TEST(Structure, BadRequestsFail)
{
    auto view = view_of("NAND3xp33", "R");
    EXPECT_THROW(derive_stage(view, "C", "Y", {{"A", 1}}), Error);
    EXPECT_THROW(derive_stage(view, "C", "Y", {{"A", 1}, {"B", 2}}), Error);
    EXPECT_THROW(derive_stage(view, "D", "Y", {{"A", 1}, {"B", 1}}), Error);
    EXPECT_THROW(derive_stage(view, "C", "Y", {{"A", 1}, {"B", 1}, {"Y", 1}}), Error);
    EXPECT_THROW(derive_stage(view, "C", "VDD", {{"A", 1}, {"B", 1}}), Error);

    // a two-stage cell is beyond the single-stage rule
    auto buffer = view_of("BUFx4", "R");
    EXPECT_THROW(derive_stage(buffer, "A", "Y", {}), Error);
}
