// =============================================================================
// structure.hpp  CSM nodes of an arc from the flattened netlist
// =============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/kit.hpp"

namespace isocsm::csm {

struct Stage {
    std::vector<std::string> nodes;      // CSM nodes of this arc, internal first, output last
    // Raw node (cell level, no instance prefix) where each internal node is
    // forced: the drain of the transistor that drives it
    std::map<std::string, std::string> forced_at;
    // Side of each stack node: 'n' pull-down, 'p' pull-up
    std::map<std::string, char> side;
};

// Section 5.1 rule for single-stage cells: a stack node on each side where a
// transistor of the switching input is separated from the output by another
// transistor that can conduct under the side state. Nets tied to a supply by
// the side state are not CSM nodes.
Stage derive_stage(const kit::NetView& view, const std::string& input, const std::string& output,
                   const std::map<std::string, int>& side_state);

}  // namespace isocsm::csm
