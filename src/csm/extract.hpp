// =============================================================================
// extract.hpp  CSM current and capacitance tables from ngspice
// =============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "csm/model.hpp"
#include "csm/setup.hpp"
#include "csm/structure.hpp"
#include "spice/spice.hpp"

namespace isocsm::csm {

// One arc of a cell under one sensitising side state
struct ArcState {
    std::string input;                   // switching input pin
    std::string output;                  // output pin
    std::map<std::string, int> side;     // other input pins and their levels
    std::string label() const;           // C_A1B1 style, for titles and file names
};

// Axes of the current tables and of the capacitance tables
constexpr std::size_t current_points = 46;
std::vector<double> current_axis(double vdd, std::size_t points = current_points);
std::size_t capacitance_points(std::size_t dimensions);   // 16 in 2D, 13 in 3D
std::vector<double> capacitance_axis(double vdd, std::size_t dimensions);

constexpr double ac_frequency = 100e6;  // Hz

// One ngspice session each. A stage with more than two CSM nodes is an Error.
// points other than current_points serve only the tests of the trajectory check.
spice::Deck current_deck(const Setup& setup, const ArcState& arc, const Stage& stage,
                         std::size_t points = current_points);
spice::Deck capacitance_deck(const Setup& setup, const ArcState& arc, const Stage& stage);

// Model from the two results, which must come from the decks above
Model assemble(const Setup& setup, const ArcState& arc, const Stage& stage,
               const spice::Result& currents, const spice::Result& capacitances,
               std::size_t points = current_points);

// Both decks run with setup.run, then assemble
Model extract(const Setup& setup, const ArcState& arc, const Stage& stage);

// Deck of one arc from a template in decks/: the values every deck uses,
// the arc label and the given values, the kit links, and rows x columns
// numbers in result.txt. The title is the template's stem, the cell, the
// corner, the arc and the suffix.
spice::Deck arc_deck(const std::string& template_name, const Setup& setup, const ArcState& arc,
                     const std::map<std::string, std::string>& values, std::size_t rows, std::size_t columns,
                     const std::string& suffix = "");

// Source names used in the decks
std::string input_source();                       // vin
std::string node_source(const std::string& node); // vn_Y

// Side inputs held at their rails
std::string side_lines(const Setup& setup, const ArcState& arc);

// Source lines: the input at in_volts, side inputs at their rails, and every
// CSM node forced at its voltage (the output at its port, internal nodes at
// the raw node of the driving drain)
std::string source_lines(const Setup& setup, const ArcState& arc, const Stage& stage,
                         double in_volts, const std::vector<double>& node_volts, bool ac);

}  // namespace isocsm::csm
