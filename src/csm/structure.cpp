// =============================================================================
// structure.cpp  CSM nodes of an network from the flattened netlist
// =============================================================================
#include "csm/structure.hpp"

#include <algorithm>
#include <cctype>
#include <numeric>
#include <optional>
#include <set>

#include "base/error.hpp"

namespace isocsm::csm {

namespace {

std::string upper(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

std::string port_list(const kit::NetView& view)
{
    std::string list;
    for (const auto& port : view.ports)
        list += " " + port;
    return list;
}

const std::string& port_named(const kit::NetView& view, const std::string& name)
{
    for (const auto& port : view.ports)
        if (upper(port) == upper(name))
            return port;
    throw Error(view.cell + ": no port " + name + " (ports:" + port_list(view) + ")");
}

std::string side_name(char side)
{
    return side == 'n' ? "pull-down" : "pull-up";
}

// Net at the other end of the channel, if the device touches the net
std::optional<std::string> far_end(const kit::Device& device, const std::string& net)
{
    if (device.drain == device.source)
        return std::nullopt;
    if (device.drain == net)
        return device.source;
    if (device.source == net)
        return device.drain;
    return std::nullopt;
}

// -----------------------------------------------------------------------------
// Cell under one side state
// -----------------------------------------------------------------------------

struct Network {
    const kit::NetView& view;
    std::string label;
    std::string input, output, vdd, vss;
    std::map<std::string, int> levels;  // side inputs
    std::map<std::string, int> held;    // internal nets at a rail
    std::set<std::string> driving;      // CSM nodes that can gate: internal gate nets and the output

    bool is_port(const std::string& net) const
    {
        return std::find(view.ports.begin(), view.ports.end(), net) != view.ports.end();
    }

    bool is_supply(const std::string& net) const { return net == vdd || net == vss; }

    std::optional<int> level(const std::string& net) const
    {
        if (auto found = levels.find(net); found != levels.end())
            return found->second;
        if (auto found = held.find(net); found != held.end())
            return found->second;
        return std::nullopt;
    }

    // On by a known level at its gate
    bool on(const kit::Device& device) const
    {
        auto gate = level(device.gate);
        return gate && *gate == (device.type == 'n' ? 1 : 0);
    }

    // On, or gated by a CSM node. A transistor of the switching input is
    // never counted here.
    bool can_conduct(const kit::Device& device) const { return on(device) || driving.count(device.gate) > 0; }
};

// A newly held net can turn on the transistors it gates, which can tie
// further nets, so the rails are spread again until nothing changes. Ports
// stop the spread because every one of them is driven in the testbench.
void hold_nets(Network& network)
{
    bool changed = true;
    while (changed) {
        changed = false;
        for (const auto& [rail, level] : {std::pair{network.vss, 0}, std::pair{network.vdd, 1}}) {
            std::set<std::string> seen{rail};
            std::vector<std::string> open{rail};
            while (!open.empty()) {
                auto net = open.back();
                open.pop_back();
                for (const auto& device : network.view.devices) {
                    if (!network.on(device))
                        continue;
                    auto other = far_end(device, net);
                    if (!other || network.is_port(*other) || !seen.insert(*other).second)
                        continue;
                    auto [found, added] = network.held.emplace(*other, level);
                    if (found->second != level)
                        throw Error(network.label + ": the side state ties " + *other + " to both "
                                    + network.vss + " and " + network.vdd);
                    changed = changed || added;
                    open.push_back(*other);
                }
            }
        }
    }
}

// -----------------------------------------------------------------------------
// Channel-connected components
// -----------------------------------------------------------------------------

// Device indices of each component, components in the order of their first device
std::vector<std::vector<std::size_t>> channel_groups(const Network& network)
{
    const auto& devices = network.view.devices;
    std::vector<std::size_t> parent(devices.size());
    std::iota(parent.begin(), parent.end(), 0);
    auto root = [&](std::size_t i) {
        while (parent[i] != i)
            i = parent[i] = parent[parent[i]];
        return i;
    };

    std::map<std::string, std::size_t> first_on;
    for (std::size_t i = 0; i < devices.size(); ++i)
        for (const auto* net : {&devices[i].drain, &devices[i].source}) {
            if (network.is_supply(*net))
                continue;
            auto [found, added] = first_on.emplace(*net, i);
            if (!added)
                parent[root(i)] = root(found->second);
        }

    std::vector<std::vector<std::size_t>> groups;
    std::map<std::size_t, std::size_t> group_of_root;
    for (std::size_t i = 0; i < devices.size(); ++i) {
        auto [found, added] = group_of_root.emplace(root(i), groups.size());
        if (added)
            groups.emplace_back();
        groups[found->second].push_back(i);
    }
    return groups;
}

// -----------------------------------------------------------------------------
// Stack nodes
// -----------------------------------------------------------------------------

struct StackNode {
    std::string net;
    std::string raw;  // terminal of the input's transistor
    std::size_t group = 0;
};

// Whether a conducting path leads from the net to one of the component's
// outputs without the excluded transistor. Held nets and ports act as rails.
bool reaches_output(const Network& network, const std::string& start, const kit::Device& excluded,
                    const std::vector<std::string>& outputs)
{
    std::set<std::string> seen{start};
    std::vector<std::string> open{start};
    while (!open.empty()) {
        auto net = open.back();
        open.pop_back();
        for (const auto& device : network.view.devices) {
            if (device.name == excluded.name || device.gate == network.input || !network.can_conduct(device))
                continue;
            auto other = far_end(device, net);
            if (!other || !seen.insert(*other).second)
                continue;
            if (std::find(outputs.begin(), outputs.end(), *other) != outputs.end())
                return true;
            if (!network.is_port(*other) && !network.held.count(*other))
                open.push_back(*other);
        }
    }
    return false;
}

}  // namespace

// -----------------------------------------------------------------------------
// Stage derivation
// -----------------------------------------------------------------------------

Stage derive_stage(const kit::NetView& view, const std::string& input, const std::string& output,
                   const std::map<std::string, int>& side_state)
{
    const auto& vdd = port_named(view, "VDD");
    const auto& vss = port_named(view, "VSS");
    const std::set<std::string> supplies{vdd, vss};
    const auto& input_pin = port_named(view, input);
    const auto& output_pin = port_named(view, output);
    auto label = view.cell + " " + input_pin + "->" + output_pin;
    if (input_pin == output_pin || supplies.count(input_pin) || supplies.count(output_pin))
        throw Error(label + ": input and output must be distinct signal pins");

    // side state covers every other signal pin
    Network network{view, label, input_pin, output_pin, vdd, vss, {}, {}, {}};
    for (const auto& [pin, level] : side_state) {
        const auto& port = port_named(view, pin);
        if (port == input_pin || port == output_pin || supplies.count(port))
            throw Error(label + ": side state holds " + port + ", which is not a side input");
        if (level != 0 && level != 1)
            throw Error(label + ": side input " + port + " at level " + std::to_string(level));
        network.levels[port] = level;
    }
    for (const auto& port : view.ports)
        if (port != input_pin && port != output_pin && !supplies.count(port) && !network.levels.count(port))
            throw Error(label + ": side state has no level for " + port);

    if (std::none_of(view.devices.begin(), view.devices.end(),
                     [&](const kit::Device& device) { return device.gate == input_pin; }))
        throw Error(label + ": no transistor is gated by " + input_pin);

    // held nets, then the internal gate nets left over
    hold_nets(network);
    for (const auto& device : view.devices)
        if (!network.is_port(device.gate) && !network.held.count(device.gate))
            network.driving.insert(device.gate);
    network.driving.insert(output_pin);

    // outputs of each component, each forced at its first driver
    auto groups = channel_groups(network);
    std::vector<std::size_t> group_of_device(view.devices.size());
    for (std::size_t g = 0; g < groups.size(); ++g)
        for (auto i : groups[g])
            group_of_device[i] = g;

    Stage stage;
    std::vector<std::vector<std::string>> outputs(groups.size());
    std::map<std::string, std::size_t> group_of_node;
    for (std::size_t i = 0; i < view.devices.size(); ++i) {
        const auto& device = view.devices[i];
        for (bool drain : {true, false}) {
            const auto& net = drain ? device.drain : device.source;
            if (!network.driving.count(net) || group_of_node.count(net))
                continue;
            group_of_node[net] = group_of_device[i];
            if (net == output_pin)
                continue;
            const auto& raw = drain ? view.device_drain_node : view.device_source_node;
            auto node = raw.find(device.name);
            if (node == raw.end())
                throw Error(label + ": no cell-level node for a terminal of " + device.name);
            outputs[group_of_device[i]].push_back(net);
            stage.forced_at[net] = node->second;
        }
    }
    for (const auto& net : network.driving)
        if (!group_of_node.count(net))
            throw Error(label + ": no transistor drives " + net);
    auto output_group = group_of_node.at(output_pin);
    outputs[output_group].push_back(output_pin);

    // stack node on each side, at most one in the cell
    std::map<char, StackNode> stacks;
    for (std::size_t i = 0; i < view.devices.size(); ++i) {
        const auto& device = view.devices[i];
        const auto& targets = outputs[group_of_device[i]];
        if (device.gate != input_pin || targets.empty())
            continue;
        for (bool drain : {true, false}) {
            const auto& net = drain ? device.drain : device.source;
            if (network.is_port(net) || network.held.count(net) || network.driving.count(net))
                continue;
            if (!reaches_output(network, net, device, targets))
                continue;
            const auto& raw = drain ? view.device_drain_node : view.device_source_node;
            auto node = raw.find(device.name);
            if (node == raw.end())
                throw Error(label + ": no cell-level node for a terminal of " + device.name);
            auto [found, added] = stacks.emplace(device.type, StackNode{net, node->second, group_of_device[i]});
            if (!added && found->second.net != net)
                throw Error(label + ": two " + side_name(device.type) + " stack nodes (" + found->second.net
                            + ", " + net + ")");
        }
    }
    for (const auto& [side, stack] : stacks) {
        std::string name = side == 'n' ? "XN" : "XP";
        if (network.is_port(name) || network.driving.count(name))
            throw Error(label + ": stack node name " + name + " is already a net of the cell");
    }

    // component order: every component after the ones whose nodes gate it
    std::vector<std::set<std::size_t>> sources(groups.size());
    for (std::size_t g = 0; g < groups.size(); ++g) {
        if (outputs[g].empty())
            continue;
        for (auto i : groups[g]) {
            const auto& gate = view.devices[i].gate;
            if (!network.driving.count(gate))
                continue;
            auto from = group_of_node.at(gate);
            if (from == g)
                throw Error(label + ": " + gate + " gates " + view.devices[i].name + " of its own component");
            sources[g].insert(from);
        }
    }

    std::vector<std::size_t> order;
    std::set<std::size_t> placed;
    auto wanted = static_cast<std::size_t>(
        std::count_if(outputs.begin(), outputs.end(), [](const auto& nets) { return !nets.empty(); }));
    auto ready = [&](std::size_t g) {
        return !outputs[g].empty() && !placed.count(g)
            && std::includes(placed.begin(), placed.end(), sources[g].begin(), sources[g].end());
    };
    while (order.size() < wanted) {
        std::optional<std::size_t> next;
        for (std::size_t g = 0; g < groups.size() && !next; ++g)
            if (g != output_group && ready(g))
                next = g;
        if (!next && order.size() + 1 == wanted && ready(output_group))
            next = output_group;
        if (!next) {
            std::string loop;
            for (std::size_t g = 0; g < groups.size(); ++g)
                if (!outputs[g].empty() && !placed.count(g))
                    for (const auto& net : outputs[g])
                        loop += " " + net;
            throw Error(label + ": loop of components among" + loop);
        }
        order.push_back(*next);
        placed.insert(*next);
    }

    // nodes and components in model order
    for (auto g : order) {
        Component component;
        for (const auto& [side, stack] : stacks) {
            if (stack.group != g)
                continue;
            std::string name = side == 'n' ? "XN" : "XP";
            component.nodes.push_back(name);
            stage.forced_at[name] = stack.raw;
            stage.side[name] = side;
        }
        component.nodes.insert(component.nodes.end(), outputs[g].begin(), outputs[g].end());

        auto gates = [&](const std::string& net) {
            return std::any_of(groups[g].begin(), groups[g].end(),
                               [&](std::size_t i) { return view.devices[i].gate == net; });
        };
        if (gates(input_pin))
            component.controls.push_back(input_pin);
        for (const auto& node : stage.nodes)
            if (gates(node))
                component.controls.push_back(node);
        if (component.controls.empty())
            throw Error(label + ": neither " + input_pin + " nor a CSM node gates the component of "
                        + outputs[g].back());

        stage.nodes.insert(stage.nodes.end(), component.nodes.begin(), component.nodes.end());
        stage.components.push_back(std::move(component));
    }
    return stage;
}

}  // namespace isocsm::csm
