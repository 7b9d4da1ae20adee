// =============================================================================
// test_structure.cpp  CSM nodes and components of kit and case cells
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/structure.hpp"
#include "kit/kit.hpp"

using namespace isocsm;
using namespace isocsm::csm;

namespace {

using Levels = std::map<std::string, int>;

const char* const flavours[] = {"R", "L", "SL"};

kit::NetView view_of(const std::string& kind, const std::string& flavour)
{
    static const auto paths = kit::KitPaths::from_environment();
    auto cell = kind + "_ASAP7_75t_" + flavour;
    return kit::flatten(kit::cell_netlist(paths, cell), cell);
}

kit::NetView case_view(const std::string& file, const std::string& cell)
{
    return kit::flatten(read_text(std::filesystem::path(ISOCSM_CASES_DIR) / "kit" / file), cell);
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

std::string describe(const Levels& side)
{
    std::string text;
    for (const auto& [pin, level] : side)
        text += " " + pin + "=" + std::to_string(level);
    return text;
}

// Fails with an Error that names the limit
void expect_error(const kit::NetView& view, const Levels& side, const std::string& reason)
{
    try {
        derive_stage(view, "A", "Y", side);
        ADD_FAILURE() << view.cell << describe(side) << ": no Error";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(reason), std::string::npos) << error.what();
    }
}

// -----------------------------------------------------------------------------
// Logic of the kit cells
// -----------------------------------------------------------------------------

struct Kind {
    std::string name;
    std::vector<std::string> inputs;
    std::function<bool(const Levels&)> output;
};

const std::vector<Kind>& kinds()
{
    static const std::vector<Kind> all = {
        {"NAND3xp33", {"A", "B", "C"}, [](const Levels& v) { return !(v.at("A") && v.at("B") && v.at("C")); }},
        {"NAND2xp33", {"A", "B"}, [](const Levels& v) { return !(v.at("A") && v.at("B")); }},
        {"AOI22xp5", {"A1", "A2", "B1", "B2"},
         [](const Levels& v) { return !((v.at("A1") && v.at("A2")) || (v.at("B1") && v.at("B2"))); }},
        {"OAI21xp5", {"A1", "A2", "B"}, [](const Levels& v) { return !((v.at("A1") || v.at("A2")) && v.at("B")); }},
        {"MAJIxp5", {"A", "B", "C"},
         [](const Levels& v) {
             return !((v.at("A") && v.at("B")) || (v.at("B") && v.at("C")) || (v.at("C") && v.at("A")));
         }},
        {"XOR2xp5", {"A", "B"}, [](const Levels& v) { return v.at("A") != v.at("B"); }},
        {"INVx1", {"A"}, [](const Levels& v) { return !v.at("A"); }},
        {"BUFx4", {"A"}, [](const Levels& v) { return v.at("A") == 1; }},
    };
    return all;
}

// Side states under which the output toggles with the input
std::vector<Levels> sensitising(const Kind& kind, const std::string& input)
{
    std::vector<std::string> others;
    for (const auto& pin : kind.inputs)
        if (pin != input)
            others.push_back(pin);

    std::vector<Levels> states;
    for (unsigned code = 0; code < (1u << others.size()); ++code) {
        Levels side;
        for (std::size_t k = 0; k < others.size(); ++k)
            side[others[k]] = (code >> k) & 1;
        auto low = side;
        auto high = side;
        low[input] = 0;
        high[input] = 1;
        if (kind.output(low) != kind.output(high))
            states.push_back(side);
    }
    return states;
}

// -----------------------------------------------------------------------------
// Expected stages
// -----------------------------------------------------------------------------

// Stack node and the gate of the transistor between it and the output
struct Stack {
    std::string name;
    std::string next;
};

struct Expected {
    std::vector<Component> components;
    std::vector<Stack> stacks;
};

Expected one_component(const std::string& input, const std::vector<Stack>& stacks)
{
    Component component{{input}, {}};
    for (const auto& stack : stacks)
        component.nodes.push_back(stack.name);
    component.nodes.push_back("Y");
    return {{component}, stacks};
}

// Inner is the merged name of the internal gate net of a two-stage cell
Expected expected_stage(const std::string& kind, const std::string& input, const Levels& side,
                        const std::string& inner)
{
    auto low = [&](const std::string& pin) { return side.at(pin) == 0; };

    if (kind == "NAND3xp33") {
        if (input == "A")
            return one_component(input, {});
        return one_component(input, {{"XN", input == "B" ? "A" : "B"}});
    }
    if (kind == "NAND2xp33")
        return input == "A" ? one_component(input, {{"XN", "B"}}) : one_component(input, {});
    if (kind == "AOI22xp5") {
        if (input == "A1" || input == "A2") {
            auto open = low("B1") ? "B1" : "B2";
            if (input == "A1")
                return one_component(input, {{"XN", "A2"}, {"XP", open}});
            return one_component(input, {{"XP", open}});
        }
        if (input == "B1")
            return one_component(input, {{"XN", "B2"}});
        return one_component(input, {});
    }
    if (kind == "OAI21xp5") {
        if (input == "A1")
            return one_component(input, {{"XP", "A2"}});
        if (input == "A2")
            return one_component(input, {});
        return one_component(input, {{"XN", low("A1") ? "A2" : "A1"}});
    }
    if (kind == "MAJIxp5") {
        if (input == "A")
            return one_component(input, {});
        if (input == "B")
            return one_component(input, {{low("A") ? "XP" : "XN", "A"}});
        if (low("A"))
            return one_component(input, {{"XN", "B"}, {"XP", "A"}});
        return one_component(input, {{"XN", "A"}, {"XP", "B"}});
    }
    // the output stage's pull-up stack lies under NM9, gated by the NOR node
    // (held at 0 when the other input is 1)
    if (kind == "XOR2xp5") {
        if (input == "A" && low("B"))
            return {{{{"A"}, {"XP", inner}}, {{"A", inner}, {"Y"}}}, {{"XP", "B"}}};
        if (input == "A")
            return one_component(input, {{"XN", "B"}, {"XP", inner}});
        if (low("A"))
            return {{{{"B"}, {inner}}, {{"B", inner}, {"Y"}}}, {}};
        return one_component(input, {{"XP", inner}});
    }
    if (kind == "INVx1")
        return one_component(input, {});
    if (kind == "BUFx4")
        return {{{{"A"}, {inner}}, {{inner}, {"Y"}}}, {}};
    ADD_FAILURE() << "no expected stage for " << kind;
    return {};
}

// The internal net that gates transistors, empty in a single-stage cell
std::string inner_gate(const kit::NetView& view)
{
    std::set<std::string> nets;
    for (const auto& device : view.devices)
        if (std::find(view.ports.begin(), view.ports.end(), device.gate) == view.ports.end())
            nets.insert(device.gate);
    EXPECT_LE(nets.size(), 1u) << view.cell;
    return nets.empty() ? "" : *nets.begin();
}

// -----------------------------------------------------------------------------
// Forcing points
// -----------------------------------------------------------------------------

// Terminal of a transistor of the input that faces the next transistor
void expect_stack(const kit::NetView& view, const std::string& raw, char side, const std::string& input,
                  const std::string& next, const std::string& label)
{
    ASSERT_EQ(view.net_of.count(raw), 1u) << label << ": " << raw << " is no node of the cell";
    auto net = view.net_of.at(raw);
    EXPECT_NE(net, "Y") << label;

    bool at_input = false;
    bool at_next = false;
    for (const auto& device : view.devices) {
        if (device.type != side)
            continue;
        if (device.gate == input && joins(device, net)
            && (view.device_drain_node.at(device.name) == raw || view.device_source_node.at(device.name) == raw))
            at_input = true;
        if (device.gate == next && joins(device, net))
            at_next = true;
    }
    EXPECT_TRUE(at_input) << label << ": " << raw << " is no terminal of a transistor gated by " << input;
    EXPECT_TRUE(at_next) << label << ": no transistor gated by " << next << " on " << net;
}

// Terminal on the net of the first transistor that drives it
void expect_driver(const kit::NetView& view, const std::string& net, const std::string& raw, const std::string& label)
{
    ASSERT_EQ(view.net_of.count(raw), 1u) << label << ": " << raw << " is no node of the cell";
    EXPECT_EQ(view.net_of.at(raw), net) << label;
    for (const auto& device : view.devices) {
        if (!joins(device, net))
            continue;
        bool at_drain = device.drain == net && view.device_drain_node.at(device.name) == raw;
        bool at_source = device.source == net && view.device_source_node.at(device.name) == raw;
        EXPECT_TRUE(at_drain || at_source) << label << ": " << raw << " is no terminal of " << device.name;
        return;
    }
    ADD_FAILURE() << label << ": no transistor drives " << net;
}

void expect_stage(const kit::NetView& view, const Stage& stage, const Expected& expected, const std::string& input,
                  const std::string& label)
{
    // components in model order
    ASSERT_EQ(stage.components.size(), expected.components.size()) << label;
    std::vector<std::string> nodes;
    for (std::size_t k = 0; k < expected.components.size(); ++k) {
        EXPECT_EQ(stage.components[k].controls, expected.components[k].controls) << label << ", component " << k;
        EXPECT_EQ(stage.components[k].nodes, expected.components[k].nodes) << label << ", component " << k;
        nodes.insert(nodes.end(), expected.components[k].nodes.begin(), expected.components[k].nodes.end());
    }
    EXPECT_EQ(stage.nodes, nodes) << label;

    // every internal node forced, the output at its port
    std::set<std::string> forced;
    for (const auto& [node, raw] : stage.forced_at)
        forced.insert(node);
    EXPECT_EQ(forced, std::set<std::string>(nodes.begin(), nodes.end() - 1)) << label;

    // stack nodes
    EXPECT_EQ(stage.side.size(), expected.stacks.size()) << label;
    for (const auto& stack : expected.stacks) {
        char side = stack.name == "XN" ? 'n' : 'p';
        ASSERT_EQ(stage.side.count(stack.name), 1u) << label << ": no " << stack.name;
        EXPECT_EQ(stage.side.at(stack.name), side) << label;
        ASSERT_EQ(stage.forced_at.count(stack.name), 1u) << label;
        expect_stack(view, stage.forced_at.at(stack.name), side, input, stack.next, label + " " + stack.name);
    }

    // internal gate nets
    for (auto node = nodes.begin(); node + 1 < nodes.end(); ++node)
        if (!stage.side.count(*node) && stage.forced_at.count(*node))
            expect_driver(view, *node, stage.forced_at.at(*node), label + " " + *node);
}

}  // namespace

// -----------------------------------------------------------------------------
// Kit cells in every flavour
// -----------------------------------------------------------------------------

TEST(Structure, EverySensitisingState)
{
    std::size_t checked = 0;
    for (const auto* flavour : flavours)
        for (const auto& kind : kinds()) {
            auto view = view_of(kind.name, flavour);
            auto inner = inner_gate(view);
            for (const auto& input : kind.inputs) {
                auto states = sensitising(kind, input);
                EXPECT_FALSE(states.empty()) << view.cell << " " << input;
                for (const auto& side : states) {
                    auto label = view.cell + " " + input + " at" + describe(side);
                    ++checked;
                    try {
                        auto stage = derive_stage(view, input, "Y", side);
                        expect_stage(view, stage, expected_stage(kind.name, input, side, inner), input, label);
                    } catch (const std::exception& error) {
                        ADD_FAILURE() << label << ": " << error.what();
                    }
                }
            }
        }

    // 34 sensitising states a flavour
    EXPECT_EQ(checked, 3u * 34u);
}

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

TEST(Structure, InternalGateNetForcedAtItsDriver)
{
    // the inverter of BUFx4 drives N_4_1 through the source of NM0
    auto buffer = derive_stage(view_of("BUFx4", "R"), "A", "Y", {});
    EXPECT_EQ(buffer.nodes, (std::vector<std::string>{"N_4_1", "Y"}));
    EXPECT_EQ(buffer.forced_at.at("N_4_1"), "N_M0_s");
    EXPECT_TRUE(buffer.side.empty());

    // the NOR node of XOR2xp5 at the drain of NM0, its pull-up stack at NM5
    auto exclusive = derive_stage(view_of("XOR2xp5", "R"), "A", "Y", {{"B", 0}});
    EXPECT_EQ(exclusive.nodes, (std::vector<std::string>{"XP", "N_5_1", "Y"}));
    EXPECT_EQ(exclusive.forced_at.at("N_5_1"), "N_M0_d");
    EXPECT_EQ(exclusive.forced_at.at("XP"), "N_M5_d");
}

// -----------------------------------------------------------------------------
// Side states, held nets and limits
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
    auto view = case_view("oai21_stack.sp", "OAI21CASE");

    // C off: stacks on both sides of A
    auto open = derive_stage(view, "A", "Y", {{"B", 1}, {"C", 0}});
    EXPECT_EQ(open.nodes, (std::vector<std::string>{"XN", "XP", "Y"}));
    EXPECT_EQ(open.forced_at.at("XN"), "N_M1_d");
    EXPECT_EQ(open.forced_at.at("XP"), "N_M3_s");
    EXPECT_EQ(open.side.at("XP"), 'p');

    // C on ties the pull-down net to VSS and cuts the pull-up path
    expect_single(derive_stage(view, "A", "Y", {{"B", 1}, {"C", 1}}), "A with C = 1");
}

TEST(Structure, NetTiedToBothRailsFails)
{
    auto view = case_view("rail_short.sp", "RAILSHORT");
    expect_single(derive_stage(view, "A", "Y", {{"S", 1}, {"T", 0}}), "S = 1, T = 0");
    expect_single(derive_stage(view, "A", "Y", {{"S", 0}, {"T", 1}}), "S = 0, T = 1");

    // N_M0_d is held at 1 first, and only then turns on the pull-down of N_M2_d
    expect_error(view, {{"S", 0}, {"T", 0}}, "ties N_M2_d to both VSS and VDD");
}

TEST(Structure, TwoStackNodesOnOneSideFail)
{
    auto legs = case_view("double_stack.sp", "DOUBLESTACK");
    auto one_leg = derive_stage(legs, "A", "Y", {{"B", 1}, {"C", 0}});
    expect_pull_down(one_leg, "DOUBLESTACK with C = 0");
    EXPECT_EQ(one_leg.forced_at.at("XN"), legs.device_drain_node.at("NM1"));
    expect_error(legs, {{"B", 1}, {"C", 1}}, "two pull-down stack nodes");

    // B = 0 holds MID at 1, so only the second stage keeps a stack
    auto stages = case_view("double_stack.sp", "TWOSTAGE");
    auto held = derive_stage(stages, "A", "Y", {{"B", 0}});
    expect_pull_down(held, "TWOSTAGE with B = 0");
    EXPECT_EQ(held.forced_at.at("XN"), stages.device_drain_node.at("NM5"));
    EXPECT_EQ(held.components.size(), 1u);
    expect_error(stages, {{"B", 1}}, "two pull-down stack nodes");
}

TEST(Structure, ComponentLoopFails)
{
    expect_error(case_view("component_loop.sp", "LOOPCASE"), {}, "loop of components");
    expect_error(case_view("component_loop.sp", "SELFLOAD"), {}, "Y gates NM2 of its own component");
}

TEST(Structure, UndrivenGateFails)
{
    expect_error(case_view("undriven_gate.sp", "UNDRIVEN"), {}, "no transistor drives N_M2_g");

    // a gate net left floating by the side state has no control
    auto view = case_view("undriven_gate.sp", "FLOATING");
    expect_single(derive_stage(view, "A", "Y", {{"S", 0}, {"T", 0}}), "FLOATING with S = 0");
    expect_error(view, {{"S", 1}, {"T", 0}}, "nor a CSM node gates");
}

TEST(Structure, BadRequestsFail)
{
    auto view = view_of("NAND3xp33", "R");
    EXPECT_THROW(derive_stage(view, "C", "Y", {{"A", 1}}), Error);
    EXPECT_THROW(derive_stage(view, "C", "Y", {{"A", 1}, {"B", 2}}), Error);
    EXPECT_THROW(derive_stage(view, "D", "Y", {{"A", 1}, {"B", 1}}), Error);
    EXPECT_THROW(derive_stage(view, "C", "Y", {{"A", 1}, {"B", 1}, {"Y", 1}}), Error);
    EXPECT_THROW(derive_stage(view, "C", "VDD", {{"A", 1}, {"B", 1}}), Error);

    // a two-stage cell is within the rule
    auto buffer = view_of("BUFx4", "R");
    EXPECT_NO_THROW(derive_stage(buffer, "A", "Y", {}));
    EXPECT_THROW(derive_stage(buffer, "A", "Y", {{"Y", 0}}), Error);
}
