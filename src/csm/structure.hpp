// =============================================================================
// structure.hpp  CSM nodes of an arc from the flattened netlist
// =============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/kit.hpp"

namespace isocsm::csm {

// Channel-connected component that drives at least one CSM node. Its
// current tables run over controls, then nodes.
struct Component {
    std::vector<std::string> controls;  // switching input if it gates it, then CSM nodes that gate it, in model order
    std::vector<std::string> nodes;     // its own CSM nodes, in model order
};

// CSM nodes of one arc under one side state. Stack nodes are named XN
// (pull-down) and XP (pull-up); an internal net that drives a gate keeps its
// merged net name; the output keeps its pin name.
struct Stage {
    // Model order: component by component from the input, each component's
    // stack nodes (XN, then XP) before its own output net; the output pin last
    std::vector<std::string> nodes;

    // Raw node (cell level, no instance prefix) where each internal CSM node
    // is forced, reached in a deck as xdut.NODE: a stack node at the
    // terminal of the input's transistor that faces the output, an internal
    // gate net at the drain or source of the first transistor of its
    // component that drives it. The output pin is forced at its port.
    std::map<std::string, std::string> forced_at;

    // Side of each stack node: 'n' pull-down, 'p' pull-up
    std::map<std::string, char> side;

    // Components in model order, the output's last
    std::vector<Component> components;
};

// Section 5.1 rule. Internal nets that the side state ties to a supply
// through conducting transistors are held at that rail and are no CSM node;
// a transistor gated by a held net conducts or not by its level. Every other
// internal net that drives a gate is a CSM node. A stack node lies on each
// side of a component where a transistor of the switching input is separated
// from the component's output by another transistor that can conduct (gated
// by a side input or a held net at its conducting level, or by a CSM node).
// side_state holds a level (0 or 1) for every other signal pin. Two stack
// nodes on one side of the cell, or a loop of components, is an Error.
Stage derive_stage(const kit::NetView& view, const std::string& input, const std::string& output,
                   const std::map<std::string, int>& side_state);

}  // namespace isocsm::csm
