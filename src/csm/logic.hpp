// =============================================================================
// logic.hpp  Truth table, function, unateness and side states from ngspice
// =============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "csm/setup.hpp"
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

// `when` and sdf_cond strings of a side state: "A&!B" style and "A == 1'b1 && B == 1'b0".
// Both are empty for a state without side inputs.
std::string when_of(const SideState& state);
std::string sdf_cond_of(const SideState& state);

// Level of a settled output: 0 or 1 within 10% of VDD of that rail, else -1
int rail_level(double voltage, double vdd);

// Truth table from one power-up transient (decks/logic_tran.sp) that holds
// every input vector for a slot in turn. The inputs are the ports other than
// VDD, VSS and the output. An output farther than 10% of VDD from both rails,
// or one that still moves by more than 1% of VDD over the second half of its
// slot, is an Error.
Logic derive_logic(const Setup& setup, const std::string& output);

// Value of a Liberty boolean expression (! ' ^ & * + | parentheses, space as
// AND, constants 0 and 1). A garbled expression, an unknown name or a level
// other than 0 or 1 is an Error.
bool evaluate_function(const std::string& liberty_function, const std::map<std::string, int>& levels);

}  // namespace isocsm::csm
