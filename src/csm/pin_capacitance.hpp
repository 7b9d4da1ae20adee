// =============================================================================
// pin_capacitance.hpp  Input pin capacitance by transistor-level charge
// =============================================================================
#pragma once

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

spice::Deck pin_capacitance_deck(const Setup& setup, const ArcState& arc);

// Trapezoidal charge of each window, less the current the pin draws at rest
// before the edge. A charge of the wrong sign is an Error.
PinCapacitance pin_capacitance(const spice::Result& result, double vdd, const std::string& label);

}  // namespace isocsm::csm
