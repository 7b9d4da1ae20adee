// =============================================================================
// traces.cpp  Node waveforms, resampling, differences and crossings
// =============================================================================
#include "verify/traces.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "base/error.hpp"
#include "base/text.hpp"

namespace isocsm::verify {

void check_traces(const Traces& traces, const std::string& what)
{
    if (traces.time.size() < 2)
        throw Error(what + ": " + std::to_string(traces.time.size()) + " time points, at least 2 needed");
    if (traces.nodes.empty() || traces.nodes.size() != traces.volts.size())
        throw Error(what + ": " + std::to_string(traces.nodes.size()) + " node names for " +
                    std::to_string(traces.volts.size()) + " waveforms");
    for (std::size_t k = 0; k < traces.time.size(); ++k) {
        if (!std::isfinite(traces.time[k]))
            throw Error(what + ": time point " + std::to_string(k) + " is not finite");
        if (k > 0 && !(traces.time[k] > traces.time[k - 1]))
            throw Error(what + ": time does not increase at point " + std::to_string(k) + " (" +
                        seconds(traces.time[k]) + ")");
    }
    for (std::size_t n = 0; n < traces.nodes.size(); ++n) {
        const auto& wave = traces.volts[n];
        if (wave.size() != traces.time.size())
            throw Error(what + ": node " + traces.nodes[n] + " has " + std::to_string(wave.size()) + " points for " +
                        std::to_string(traces.time.size()) + " times");
        for (std::size_t k = 0; k < wave.size(); ++k)
            if (!std::isfinite(wave[k]))
                throw Error(what + ": node " + traces.nodes[n] + " is not finite at " + seconds(traces.time[k]));
    }
}

// -----------------------------------------------------------------------------
// Resampling
// -----------------------------------------------------------------------------

// The interval holding t is the one with time[i] <= t < time[i + 1], and the
// last interval also holds its end point.
Traces resample(const Traces& traces, const std::vector<double>& time)
{
    check_traces(traces, "resampled trace");
    const auto& source = traces.time;
    Traces out;
    out.time = time;
    out.nodes = traces.nodes;
    out.volts.assign(traces.nodes.size(), std::vector<double>(time.size()));

    // A time past an end by rounding (a part in 1e9 of the span) takes the end
    const double slack = 1e-9 * (source.back() - source.front());
    for (std::size_t k = 0; k < time.size(); ++k) {
        double t = time[k];
        if (t < source.front() && t >= source.front() - slack)
            t = source.front();
        if (t > source.back() && t <= source.back() + slack)
            t = source.back();
        if (!(t >= source.front() && t <= source.back()))
            throw Error("time " + seconds(t) + " is outside the trace from " + seconds(source.front()) + " to " +
                        seconds(source.back()));
        std::size_t i = std::upper_bound(source.begin(), source.end(), t) - source.begin();
        i = std::min(i, source.size() - 1) - 1;
        const double share = (t - source[i]) / (source[i + 1] - source[i]);
        for (std::size_t n = 0; n < traces.nodes.size(); ++n) {
            const auto& wave = traces.volts[n];
            out.volts[n][k] = wave[i] + share * (wave[i + 1] - wave[i]);
        }
    }
    return out;
}

// -----------------------------------------------------------------------------
// Differences
// -----------------------------------------------------------------------------

namespace {

void check_pair(const Traces& a, const Traces& b)
{
    check_traces(a, "first trace");
    check_traces(b, "second trace");
    if (a.nodes != b.nodes)
        throw Error("the two traces hold different nodes");
}

}  // namespace

Worst largest_difference(const Traces& a, const Traces& b)
{
    check_pair(a, b);
    if (a.time != b.time)
        throw Error("the two traces have different time points");
    Worst worst;
    worst.node = a.nodes.front();
    worst.time = a.time.front();
    for (std::size_t n = 0; n < a.nodes.size(); ++n) {
        for (std::size_t k = 0; k < a.time.size(); ++k) {
            const double difference = std::abs(a.volts[n][k] - b.volts[n][k]);
            if (difference > worst.value) {
                worst.value = difference;
                worst.node = a.nodes[n];
                worst.time = a.time[k];
            }
        }
    }
    return worst;
}

std::optional<double> first_crossing(const std::vector<double>& time, const std::vector<double>& volts, double level)
{
    if (time.size() != volts.size())
        throw Error("crossing: " + std::to_string(time.size()) + " times for " + std::to_string(volts.size()) +
                    " values");
    for (std::size_t k = 0; k + 1 < time.size(); ++k) {
        const double below = volts[k] - level, above = volts[k + 1] - level;
        if (below * above <= 0 && volts[k] != volts[k + 1])
            return time[k] + (level - volts[k]) / (volts[k + 1] - volts[k]) * (time[k + 1] - time[k]);
    }
    return std::nullopt;
}

Worst largest_crossing_difference(const Traces& a, const Traces& b, double level)
{
    check_pair(a, b);
    Worst worst;
    bool seen = false;
    for (std::size_t n = 0; n < a.nodes.size(); ++n) {
        const auto first = first_crossing(a.time, a.volts[n], level);
        const auto second = first_crossing(b.time, b.volts[n], level);
        if (bool(first) != bool(second))
            throw Error("node " + a.nodes[n] + " crosses " + std::to_string(level) + " V in " +
                        (first ? "the first" : "the second") + " trace only");
        if (!first)
            continue;
        const double difference = std::abs(*first - *second);
        if (!seen || difference > worst.value) {
            worst.value = difference;
            worst.node = a.nodes[n];
            worst.time = *first;
            seen = true;
        }
    }
    if (!seen)
        throw Error("no node crosses " + std::to_string(level) + " V in either trace");
    return worst;
}

Worst largest_step(const std::vector<double>& time)
{
    if (time.size() < 2)
        throw Error("a time vector of " + std::to_string(time.size()) + " points has no step");
    Worst worst;
    worst.value = -1;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const double step = time[k] - time[k - 1];
        if (!std::isfinite(step) || !(step > 0))
            throw Error("time does not increase at point " + std::to_string(k));
        if (step > worst.value) {
            worst.value = step;
            worst.time = time[k];
        }
    }
    return worst;
}

}  // namespace isocsm::verify
