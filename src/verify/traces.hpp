// =============================================================================
// traces.hpp  Node waveforms, resampling, differences and crossings
// =============================================================================
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace isocsm::verify {

// Waveforms of named nodes on one time vector
struct Traces {
    std::vector<double> time;                // s, strictly increasing
    std::vector<std::string> nodes;
    std::vector<std::vector<double>> volts;  // [node][point]
};

// Sizes, increasing times and finite values; Error naming what
void check_traces(const Traces& traces, const std::string& what);

// Every node at the given times, by linear interpolation between the two
// points around each time. A time outside the trace by more than a part in
// 1e9 of its span is an Error.
Traces resample(const Traces& traces, const std::vector<double>& time);

// Largest of some figure, where it occurred, and the first on a tie
struct Worst {
    double value = 0;
    std::string node;
    double time = 0;  // s
};

// Largest |a - b| over every node and point. The traces must share times
// and node names.
Worst largest_difference(const Traces& a, const Traces& b);

// First time at which volts passes level, by linear interpolation between
// the two points around it
std::optional<double> first_crossing(const std::vector<double>& time, const std::vector<double>& volts,
                                     double level);

// Largest difference of first crossings of level over the nodes. A node that
// crosses in one trace and not in the other, or no crossing at all, is an
// Error. time holds the crossing in a.
Worst largest_crossing_difference(const Traces& a, const Traces& b, double level);

// Largest step of a time vector and the time at which it ends
Worst largest_step(const std::vector<double>& time);

}  // namespace isocsm::verify
