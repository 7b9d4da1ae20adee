// =============================================================================
// compare.cpp  CSM timing against transistor-level transients
// =============================================================================
#include "verify/compare.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "base/error.hpp"
#include "base/text.hpp"
#include "csm/transient.hpp"

namespace isocsm::verify {

namespace {

constexpr double sample_step = 0.1e-12;  // s
constexpr double settle_time = 1000e-12; // s after the ramp

}  // namespace

void check_bound(const ArcBound& bound)
{
    bool usable = std::isfinite(bound.share) && bound.share > 0 && std::isfinite(bound.floor) && bound.floor > 0;
    if (!usable) {
        std::ostringstream text;
        text << "arc bound of " << 100 * bound.share << "% or " << bound.floor * 1e12 << " ps is not usable";
        throw Error(text.str());
    }
}

double arc_allowance(double reference, const ArcBound& bound)
{
    check_bound(bound);
    return std::max(bound.share * std::fabs(reference), bound.floor);
}

spice::Deck transistor_deck(const csm::Setup& setup, const csm::ArcState& arc, const csm::Stage& stage,
                            bool input_rising, double slew, double load, const kit::Header& header,
                            const timing::Point& expected)
{
    auto ramp = timing::ramp_for(slew, input_rising, header);
    csm::Edge edge{input_rising, ramp.start, ramp.duration};
    return csm::transient_deck(setup, arc, stage, edge, load, transistor_stop(ramp, expected), sample_step);
}

double transistor_stop(const timing::Ramp& ramp, const timing::Point& expected)
{
    double settle = std::max(settle_time, 4 * (expected.delay + expected.transition));
    return std::ceil((ramp.start + ramp.duration + settle) / 1e-12) * 1e-12;
}

timing::Point edge_point(const std::vector<double>& time, const std::vector<double>& input,
                         const std::vector<double>& output, bool input_rising, bool output_rising, double vdd,
                         const kit::Header& header)
{
    double input_pct = input_rising ? header.input_threshold_rise : header.input_threshold_fall;
    double input_time = timing::crossing(time, input, vdd * input_pct / 100, input_rising);
    return timing::measure(time, output, input_time, vdd, output_rising, header);
}

timing::Point transistor_point(const spice::Result& result, const csm::ArcState& arc, const csm::Stage& stage,
                               bool input_rising, bool output_rising, double vdd, const kit::Header& header)
{
    auto waves = csm::read_waveforms(result, arc, stage);
    try {
        return edge_point(waves.time, waves.volts.at(arc.input), waves.volts.at(arc.output), input_rising,
                          output_rising, vdd, header);
    } catch (const Error& error) {
        throw Error("transistor-level " + arc.label() + " (" + result.folder.string() + "): " + error.what());
    }
}

Comparison compare(const timing::Point& csm, const timing::Point& spice, double slew, double load, bool output_rising,
                   const ArcBound& bound)
{
    Comparison comparison;
    comparison.slew = slew;
    comparison.load = load;
    comparison.output_rising = output_rising;
    comparison.csm = csm;
    comparison.spice = spice;
    comparison.delay_ratio = std::fabs(csm.delay - spice.delay) / arc_allowance(spice.delay, bound);
    comparison.transition_ratio = std::fabs(csm.transition - spice.transition) / arc_allowance(spice.transition, bound);
    return comparison;
}

std::string Comparison::describe() const
{
    auto percent = [](double value, double reference) { return 100 * (value - reference) / reference; };
    std::ostringstream text;
    text.precision(4);
    text << (output_rising ? "output rising" : "output falling") << " at " << slew * 1e12 << " ps, " << load * 1e15
         << " fF: delay " << csm.delay * 1e12 << " ps against " << spice.delay * 1e12 << " ps ("
         << percent(csm.delay, spice.delay) << "%, " << delay_ratio << " of its allowance), transition "
         << csm.transition * 1e12 << " ps against " << spice.transition * 1e12 << " ps ("
         << percent(csm.transition, spice.transition) << "%, " << transition_ratio << " of its allowance)";
    return text.str();
}

std::string Comparison::quote() const
{
    bool delay_misses = !(delay_ratio <= 1);
    bool transition_misses = !(transition_ratio <= 1);
    bool by_delay = delay_misses ? !(transition_misses && transition_ratio > delay_ratio) : !transition_misses;
    double value = by_delay ? csm.delay : csm.transition;
    double reference = by_delay ? spice.delay : spice.transition;
    double error = value - reference;
    return "error " + fixed(100 * error / std::fabs(reference), 2) + "% (" + fixed(error * 1e12, 2) + " ps) of "
           + (by_delay ? "delay" : "transition");
}

// -----------------------------------------------------------------------------
// Node voltages
// -----------------------------------------------------------------------------

std::map<std::string, NodeGap> node_gaps(const csm::Waveforms& transistor, const ita::PlayResult& playback,
                                         const std::vector<std::string>& nodes)
{
    const auto& times = transistor.time;
    if (times.empty() || playback.time.empty())
        throw Error("node comparison of an empty waveform");
    if (std::fabs(times.front() - playback.time.front()) > 1e-15)
        throw Error("node comparison of waveforms that start at " + figure(times.front() * 1e12) + " ps and " +
                    figure(playback.time.front() * 1e12) + " ps");

    std::map<std::string, NodeGap> gaps;
    for (const auto& node : nodes) {
        auto reference = transistor.volts.find(node);
        auto played = playback.volts.find(node);
        if (reference == transistor.volts.end() || played == playback.volts.end())
            throw Error("node " + node + " is missing from the " +
                        (reference == transistor.volts.end() ? "transistor-level" : "playback") + " waveforms");
        const auto& v = reference->second;
        const auto& p = played->second;
        if (v.size() != times.size() || p.size() != playback.time.size())
            throw Error("node " + node + " has a waveform of another length than its time axis");
        auto finite = [](double x) { return std::isfinite(x); };
        if (!std::all_of(v.begin(), v.end(), finite) || !std::all_of(p.begin(), p.end(), finite))
            throw Error("node " + node + " has a voltage that is not finite");

        NodeGap gap;
        std::size_t k = 0;
        for (std::size_t i = 0; i < times.size(); ++i) {
            double t = times[i];
            while (k + 1 < playback.time.size() && playback.time[k + 1] <= t)
                ++k;
            double value = p[k];
            if (k + 1 < playback.time.size() && t > playback.time[k])
                value += (p[k + 1] - p[k]) * (t - playback.time[k]) / (playback.time[k + 1] - playback.time[k]);
            double difference = std::fabs(value - v[i]);
            if (i == 0)
                gap.start = difference;
            if (difference > gap.largest) {
                gap.largest = difference;
                gap.time = t;
            }
        }
        gaps[node] = gap;
    }
    return gaps;
}

}  // namespace isocsm::verify
