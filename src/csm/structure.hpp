// =============================================================================
// structure.hpp  CSM nodes of an arc from the flattened netlist
// =============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/kit.hpp"

namespace isocsm::csm {

// Stack nodes are named XN (pull-down) and XP (pull-up).
struct Stage {
    std::vector<std::string> nodes;      // CSM nodes of this arc, XN and XP first, output last
    // Raw node (cell level, no instance prefix) where each stack node is
    // forced: the terminal of the input's transistor that faces the output,
    // reached in a deck as xdut.NODE
    std::map<std::string, std::string> forced_at;
    // Side of each stack node: 'n' pull-down, 'p' pull-up
    std::map<std::string, char> side;
};

// Section 5.1 rule for single-stage cells: a stack node on each side where a
// transistor of the switching input is separated from the output by another
// transistor that conducts under the side state. Nets tied to a supply by
// the side state are not CSM nodes. side_state holds a level (0 or 1) for
// every other signal pin. A cell with an internal gate net is an Error.
Stage derive_stage(const kit::NetView& view, const std::string& input, const std::string& output,
                   const std::map<std::string, int>& side_state);

}  // namespace isocsm::csm
