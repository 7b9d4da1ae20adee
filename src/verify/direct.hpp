// =============================================================================
// direct.hpp  Direct characterisation by one transient a grid point
// =============================================================================
#pragma once

#include <vector>

#include "csm/extract.hpp"
#include "csm/setup.hpp"
#include "kit/header.hpp"
#include "spice/spice.hpp"
#include "timing/nldm.hpp"

namespace isocsm::verify {

// One grid point of an arc; expected sets the length of its run as it does
// for the transistor checks
struct DirectPoint {
    double slew = 0;            // s
    double load = 0;            // F
    timing::Point expected;
};

// One ngspice session that runs a transistor-level transient for every
// point, in order, with the input ramp and thresholds of the NLDM tables
// (decks/direct_tran.sp). Each point appends the input and output at
// ngspice's own time points. An empty list is an Error.
spice::Deck direct_deck(const csm::Setup& setup, const csm::ArcState& arc, bool input_rising,
                        const std::vector<DirectPoint>& points, const kit::Header& header);

// Delay and transition of every point of such a session. Each point's rows
// start at t = 0. A row count of points that does not match, a missing
// crossing or an output edge against the arc's sense is an Error naming the
// point.
std::vector<timing::Point> direct_points(const spice::Result& result, const std::vector<DirectPoint>& points,
                                         bool input_rising, bool output_rising, double vdd,
                                         const kit::Header& header);

}  // namespace isocsm::verify
