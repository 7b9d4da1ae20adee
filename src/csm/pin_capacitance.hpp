// =============================================================================
// pin_capacitance.hpp  Input pin capacitance by transistor-level charge
// =============================================================================
#pragma once

#include <string>
#include <vector>

#include "csm/extract.hpp"

namespace isocsm::csm {

// Rising edge, then a falling edge, each a straight ramp of edge seconds
// with the side inputs at one sensitising state and the output unloaded
struct PinCapacitance {
    double rise = 0;  // F, charge into the pin over the rising swing over VDD
    double fall = 0;  // F, charge out of the pin over the falling swing over VDD
};

constexpr double pin_edge = 20e-12;     // s, 0% to 100%
constexpr double pin_window = 300e-12;  // s, one edge and its settling
constexpr double pin_step = 0.1e-12;    // s

// Capacitance of one side state, the mean of its rise and fall
double mean_of(const PinCapacitance& capacitance);

struct PinState {
    std::string label;           // B_A0
    PinCapacitance capacitance;
};

// Index of the state of largest capacitance, the first of equal ones in the
// list. An empty list or a rise, fall or mean that is not finite is an Error.
std::size_t largest_state(const std::vector<PinState>& states);

// Every state's rise and fall, the largest and smallest capacitance and
// their spread in percent of the largest, on one line
std::string spread_line(const std::string& cell, const std::string& pin, const std::vector<PinState>& states);

spice::Deck pin_capacitance_deck(const Setup& setup, const ArcState& arc);

// Trapezoidal charge of each window, less the current the pin draws at rest
// before the edge. A charge of the wrong sign is an Error.
PinCapacitance pin_capacitance(const spice::Result& result, double vdd, const std::string& label);

}  // namespace isocsm::csm
