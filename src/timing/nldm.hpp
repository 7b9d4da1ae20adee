// =============================================================================
// nldm.hpp  NLDM delay and transition tables from CSM playback
// =============================================================================
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "csm/model.hpp"
#include "ita/playback.hpp"
#include "kit/header.hpp"

namespace isocsm::timing {

// One input edge into one load
struct Point {
    double delay = 0;       // s
    double transition = 0;  // s, output slew threshold span over the derate
};

// Rail-to-rail ramp whose span between the slew thresholds, over the derate,
// equals slew (s). rising gives the input edge.
struct Ramp {
    double start = 0, duration = 0;
};
Ramp ramp_for(double slew, bool rising, const kit::Header& header);

// Crossing time of level on a sampled waveform by linear interpolation
// between samples, in the given direction. A missing crossing is an Error.
double crossing(const std::vector<double>& time, const std::vector<double>& volts, double level, bool rising);

// Delay from input_time to the output's delay threshold, and transition
// between its slew thresholds over the derate, for the output edge that the
// arc expects. An output that starts or ends on the wrong side of VDD/2, or a
// missing crossing, is an Error.
Point measure(const std::vector<double>& time, const std::vector<double>& output, double input_time, double vdd,
              bool output_rising, const kit::Header& header);

// Playback of one ramp into one load
ita::PlayResult play_ramp(const csm::Model& model, bool input_rising, double slew, double load,
                          const kit::Header& header, const ita::PlayOptions& options = {});

// Delay and transition of a playback of play_ramp
Point measure_playback(const csm::Model& model, const ita::PlayResult& result, bool input_rising,
                       bool output_rising, double slew, double load, const kit::Header& header);

// Lowest and highest voltage of each CSM node over the playbacks offered
struct Excursions {
    std::map<std::string, std::pair<double, double>> nodes;  // V
    void offer(const ita::PlayResult& result, const std::vector<std::string>& names);
    void merge(const Excursions& other);
};

// Times one point by playback; excursions, when given, take the run's
// lowest and highest node voltages
Point time_point(const csm::Model& model, bool input_rising, bool output_rising, double slew, double load,
                 const kit::Header& header, Excursions* excursions = nullptr);

struct Table2 {
    std::vector<double> slews, loads;          // s, F
    std::vector<std::vector<double>> values;   // [slew][load], s
};

struct ArcTables {
    bool output_rising = false;
    Table2 delay, transition;
};

// Kit points, then refinement at edge middles and cell centres (section 7.2):
// a miss of bilinear interpolation beyond max(1.5%, 0.6 ps) adds the middle
// to its axis, until no check misses or an axis reaches 16 points. A table
// that still misses is an Error naming the worst point.
using Timer = std::function<Point(double slew, double load)>;
ArcTables time_arc(const Timer& timer, bool output_rising, const std::vector<double>& slews,
                   const std::vector<double>& loads);

// Envelope of the side states at one point: the largest delay and, taken on
// its own, the largest transition. An empty list or a value that is not
// finite is an Error.
Point envelope_of(const std::vector<Point>& states);

// Tables of the side states of one arc and output edge on one grid, and the
// table of the group without `when`, which holds the states' envelope at
// each point. Refinement judges the delay and transition of every state and
// of the envelope.
struct StateTables {
    std::vector<ArcTables> states;  // in the order of the timers
    ArcTables envelope;
};
StateTables time_states(const std::vector<Timer>& timers, bool output_rising, const std::vector<double>& slews,
                        const std::vector<double>& loads);

}  // namespace isocsm::timing
