// =============================================================================
// logic.hpp  Truth table, function, unateness and side states from ngspice
// =============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "spice/spice.hpp"

namespace isocsm::csm {

struct SideState {
    std::map<std::string, int> levels;  // every input but the switching one
    bool positive = false;              // output follows the input under this state
};

struct Arc {
    std::string input;
    std::vector<SideState> states;      // sensitising side states, sorted by their levels
    std::string sense;                  // positive_unate, negative_unate or non_unate
};

struct Logic {
    std::vector<std::string> inputs;    // in port order
    std::string output;
    std::vector<int> truth;             // output level for vector v, input i at bit (n-1-i)
    std::string function;               // Liberty sum of products, e.g. "(!A) + (!B)"
    std::vector<Arc> arcs;
};

// Builds the table from pure data (tested without ngspice)
Logic logic_from_truth(const std::vector<std::string>& inputs, const std::string& output,
                       const std::vector<int>& truth);

// `when` and sdf_cond strings of a side state: "A&!B" style and "A == 1'b1 && B == 1'b0"
std::string when_of(const SideState& state);
std::string sdf_cond_of(const SideState& state);

}  // namespace isocsm::csm
