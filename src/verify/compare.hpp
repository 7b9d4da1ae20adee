// =============================================================================
// compare.hpp  CSM timing against transistor-level transients
// =============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "csm/extract.hpp"
#include "csm/transient.hpp"
#include "ita/playback.hpp"
#include "kit/header.hpp"
#include "timing/nldm.hpp"

namespace isocsm::verify {

// Arc bound of a sign-off configuration, the larger of a share of the
// transistor-level value and a floor. An unset or unusable bound is an Error
// wherever it is applied.
struct ArcBound {
    double share = 0;  // 0.05 for 5%
    double floor = 0;  // s
};
void check_bound(const ArcBound& bound);
double arc_allowance(double reference, const ArcBound& bound);

// Transistor-level delay and transition of one arc point, with the same ramp,
// thresholds and derate as the NLDM tables. The run lasts 1 ns after the
// ramp, or four times the expected delay plus transition where that is
// longer. A missing crossing is an Error.
spice::Deck transistor_deck(const csm::Setup& setup, const csm::ArcState& arc, const csm::Stage& stage,
                            bool input_rising, double slew, double load, const kit::Header& header,
                            const timing::Point& expected = {});
timing::Point transistor_point(const spice::Result& result, const csm::ArcState& arc, const csm::Stage& stage,
                               bool input_rising, bool output_rising, double vdd, const kit::Header& header);

// Stop time of such a run for the ramp, on a whole picosecond
double transistor_stop(const timing::Ramp& ramp, const timing::Point& expected);

// Delay and transition of a sampled input and output edge, timed from the
// input's threshold crossing as the NLDM tables are
timing::Point edge_point(const std::vector<double>& time, const std::vector<double>& input,
                         const std::vector<double>& output, bool input_rising, bool output_rising, double vdd,
                         const kit::Header& header);

struct Comparison {
    double slew = 0, load = 0;       // s, F
    bool output_rising = false;
    timing::Point csm, spice;
    double delay_ratio = 0;          // |error| over its allowance
    double transition_ratio = 0;
    bool pass() const { return delay_ratio <= 1 && transition_ratio <= 1; }
    std::string describe() const;

    // Error of the quantity that misses by the larger share of its
    // allowance, delay on a tie, as "error 7.31% (3.10 ps) of delay"
    std::string quote() const;
};

Comparison compare(const timing::Point& csm, const timing::Point& spice, double slew, double load, bool output_rising,
                   const ArcBound& bound);

// -----------------------------------------------------------------------------
// Node voltages
// -----------------------------------------------------------------------------

// Playback against the transistor-level transient of the same point, one
// CSM node at a time. Playback is interpolated onto the transistor samples
// and holds its last value once it has settled. The first sample of each is
// its DC operating point, so start compares the held levels.
struct NodeGap {
    double start = 0;    // V, |playback - transistor| at t = 0
    double largest = 0;  // V, largest |playback - transistor| over the run
    double time = 0;     // s, of the largest, the first where it recurs
};
std::map<std::string, NodeGap> node_gaps(const csm::Waveforms& transistor, const ita::PlayResult& playback,
                                         const std::vector<std::string>& nodes);

}  // namespace isocsm::verify
