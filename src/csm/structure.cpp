// =============================================================================
// structure.cpp  CSM nodes of an arc from the flattened netlist
// =============================================================================
#include "csm/structure.hpp"

#include <algorithm>
#include <cctype>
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

// -----------------------------------------------------------------------------
// Side-state conduction
// -----------------------------------------------------------------------------

class Network {
public:
    Network(const kit::NetView& view, const std::string& output, const std::map<std::string, int>& side_state,
            const std::set<std::string>& supplies)
        : view_(view), output_(output), side_state_(side_state), supplies_(supplies)
    {
    }

    // On under the side state: gated by a side input at its conducting level
    bool conducts(const kit::Device& device) const
    {
        auto level = side_state_.find(device.gate);
        if (level == side_state_.end())
            return false;
        return device.type == 'n' ? level->second == 1 : level->second == 0;
    }

    // Nets reached from a start net through conducting devices, never passing
    // through the output or a supply
    struct Reach {
        bool output = false;
        bool supply = false;
    };

    Reach reach(const std::string& start, const kit::Device& excluded) const
    {
        Reach found;
        std::set<std::string> seen{start};
        std::vector<std::string> open{start};
        while (!open.empty()) {
            auto net = open.back();
            open.pop_back();
            for (const auto& device : view_.devices) {
                if (device.name == excluded.name || !conducts(device))
                    continue;
                std::string other;
                if (device.drain == net)
                    other = device.source;
                else if (device.source == net)
                    other = device.drain;
                else
                    continue;
                if (other == output_) {
                    found.output = true;
                    continue;
                }
                if (supplies_.count(other)) {
                    found.supply = true;
                    continue;
                }
                if (seen.insert(other).second)
                    open.push_back(other);
            }
        }
        return found;
    }

private:
    const kit::NetView& view_;
    std::string output_;
    const std::map<std::string, int>& side_state_;
    const std::set<std::string>& supplies_;
};

struct Candidate {
    std::string net;
    std::string raw;  // terminal node of the input's transistor
};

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
    std::map<std::string, int> levels;
    for (const auto& [pin, level] : side_state) {
        const auto& port = port_named(view, pin);
        if (port == input_pin || port == output_pin || supplies.count(port))
            throw Error(label + ": side state holds " + port + ", which is not a side input");
        if (level != 0 && level != 1)
            throw Error(label + ": side input " + port + " at level " + std::to_string(level));
        levels[port] = level;
    }
    for (const auto& port : view.ports)
        if (port != input_pin && port != output_pin && !supplies.count(port) && !levels.count(port))
            throw Error(label + ": side state has no level for " + port);

    // single stage: every gate is a pin
    bool driven = false;
    for (const auto& device : view.devices) {
        if (std::find(view.ports.begin(), view.ports.end(), device.gate) == view.ports.end())
            throw Error(label + ": gate of " + device.name + " is the internal net " + device.gate +
                        ", so the cell has more than one stage");
        driven = driven || device.gate == input_pin;
    }
    if (!driven)
        throw Error(label + ": no transistor is gated by " + input_pin);

    // terminal of each input transistor that faces the output
    Network network(view, output_pin, levels, supplies);
    std::map<char, std::vector<Candidate>> found;
    for (const auto& device : view.devices) {
        if (device.gate != input_pin)
            continue;
        for (bool drain : {true, false}) {
            const auto& net = drain ? device.drain : device.source;
            if (net == output_pin || supplies.count(net))
                continue;
            auto reach = network.reach(net, device);
            if (!reach.output || reach.supply)
                continue;
            const auto& raw = drain ? view.device_drain_node : view.device_source_node;
            auto node = raw.find(device.name);
            if (node == raw.end())
                throw Error(label + ": no cell-level node for a terminal of " + device.name);
            found[device.type].push_back(Candidate{net, node->second});
        }
    }

    // XN pull-down stack, XP pull-up stack, then the output
    Stage stage;
    for (char side : {'n', 'p'}) {
        auto candidates = found[side];
        if (candidates.empty())
            continue;
        for (const auto& candidate : candidates)
            if (candidate.net != candidates.front().net)
                throw Error(label + ": two " + std::string(side == 'n' ? "pull-down" : "pull-up") +
                            " stack nodes (" + candidates.front().net + ", " + candidate.net + ")");
        std::string name = side == 'n' ? "XN" : "XP";
        if (std::find(view.ports.begin(), view.ports.end(), name) != view.ports.end())
            throw Error(label + ": stack node name " + name + " is a pin of the cell");
        stage.nodes.push_back(name);
        stage.forced_at[name] = candidates.front().raw;
        stage.side[name] = side;
    }
    stage.nodes.push_back(output_pin);
    return stage;
}

}  // namespace isocsm::csm
