// =============================================================================
// netlist.hpp  SPICE subset reader for the solver
// =============================================================================
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "ita/circuit.hpp"

namespace isocsm::ita {

struct Netlist {
    std::string title;
    Circuit<double> circuit;            // built
    std::map<std::string, int> nodes;   // lower-case name, ground is "0"
    std::map<int, double> initial;      // .ic v(node)=volts
    std::optional<double> tran_step;    // s, from .tran
    std::optional<double> tran_stop;    // s

    // Index of a node by name, any case; Error on an unknown name
    int node(const std::string& name) const;
};

// Reads R, C, G and M (level-1 .model cards) elements and V sources as fixed
// nodes (DC, PWL, EXP, PULSE), .ic, .tran and .end. The first line is the
// title. Any other line is an Error naming the source and line number.
Netlist parse_netlist(const std::string& text, const std::string& source);
Netlist read_netlist(const std::filesystem::path& file);

}  // namespace isocsm::ita
