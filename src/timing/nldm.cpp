// =============================================================================
// nldm.cpp  NLDM delay and transition tables from CSM playback
// =============================================================================
#include "timing/nldm.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <set>
#include <utility>

#include "base/error.hpp"
#include "base/text.hpp"
#include "ita/playback.hpp"

namespace isocsm::timing {

namespace {

constexpr double ramp_lead      = 1e-12;   // s, input held at its rail before the ramp
constexpr double miss_share     = 0.015;   // interpolation share of the arc bound
constexpr double miss_floor     = 0.6e-12; // s
constexpr std::size_t axis_limit = 16;     // points an axis

std::string picoseconds(double seconds) { return figure(seconds * 1e12) + " ps"; }
std::string femtofarads(double farads) { return figure(farads * 1e15) + " fF"; }

void check_axis(const std::vector<double>& axis, const std::string& name, bool allow_zero)
{
    if (axis.empty())
        throw Error("NLDM grid: empty " + name + " axis");
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]) || axis[i] < 0 || (!allow_zero && axis[i] == 0))
            throw Error("NLDM grid: " + name + " index " + figure(axis[i]) + " is not usable");
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw Error("NLDM grid: " + name + " axis is not increasing at " + figure(axis[i]));
    }
}

// Bilinear interpolation on a grid point set, exact at the grid
double interpolate(const std::vector<double>& slews, const std::vector<double>& loads,
                   const std::vector<std::vector<double>>& values, double slew, double load)
{
    auto bracket = [](const std::vector<double>& axis, double x, std::size_t& low, double& weight) {
        if (axis.size() == 1) {
            low = 0;
            weight = 0;
            return;
        }
        auto upper = std::upper_bound(axis.begin(), axis.end(), x);
        low = std::min<std::size_t>(std::max<std::ptrdiff_t>(upper - axis.begin(), 1) - 1, axis.size() - 2);
        weight = (x - axis[low]) / (axis[low + 1] - axis[low]);
    };

    std::size_t i = 0, j = 0;
    double u = 0, w = 0;
    bracket(slews, slew, i, u);
    bracket(loads, load, j, w);
    auto value = [&](std::size_t a, std::size_t b) {
        return values[std::min(a, slews.size() - 1)][std::min(b, loads.size() - 1)];
    };
    return (1 - u) * (1 - w) * value(i, j) + u * (1 - w) * value(i + 1, j) + (1 - u) * w * value(i, j + 1) +
           u * w * value(i + 1, j + 1);
}

struct Check {
    double slew = 0, load = 0;
    bool on_slew = false, on_load = false;  // axes that gain the middle on a miss
};

struct Miss {
    double slew = 0, load = 0;
    std::string quantity;      // delay or transition
    double timed = 0, interpolated = 0;
    double ratio = 0;          // miss over its allowance
    bool on_slew = false, on_load = false;
    std::size_t table = 0;     // side state, or the state count for the envelope
};

}  // namespace

// -----------------------------------------------------------------------------
// Stimulus and measurement
// -----------------------------------------------------------------------------

Ramp ramp_for(double slew, bool rising, const kit::Header& header)
{
    double lower = rising ? header.slew_lower_rise : header.slew_lower_fall;
    double upper = rising ? header.slew_upper_rise : header.slew_upper_fall;
    if (!(upper > lower) || lower < 0 || upper > 100)
        throw Error("slew thresholds " + figure(lower) + " and " + figure(upper) + " % are not usable");
    if (!(header.slew_derate > 0) || !std::isfinite(header.slew_derate))
        throw Error("slew derate " + figure(header.slew_derate) + " is not usable");
    if (!(slew > 0) || !std::isfinite(slew))
        throw Error("input slew " + figure(slew) + " s is not usable");

    Ramp ramp;
    ramp.start = ramp_lead;
    ramp.duration = slew * header.slew_derate / ((upper - lower) / 100);
    return ramp;
}

double crossing(const std::vector<double>& time, const std::vector<double>& volts, double level, bool rising)
{
    if (time.size() != volts.size())
        throw Error("crossing: " + std::to_string(time.size()) + " times against " +
                    std::to_string(volts.size()) + " voltages");
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        double a = volts[i], b = volts[i + 1];
        bool crosses = rising ? (a < level && b >= level) : (a > level && b <= level);
        if (crosses)
            return time[i] + (level - a) / (b - a) * (time[i + 1] - time[i]);
    }
    throw Error("crossing: the waveform never " + std::string(rising ? "rises" : "falls") + " through " +
                figure(level) + " V");
}

ita::PlayResult play_ramp(const csm::Model& model, bool input_rising, double slew, double load,
                          const kit::Header& header, const ita::PlayOptions& options)
{
    auto label = model.cell + " " + model.input + (input_rising ? " rise" : " fall") + " at " +
                 picoseconds(slew) + ", " + femtofarads(load);
    if (!(model.vdd > 0))
        throw Error(label + ": model supply " + figure(model.vdd) + " V is not usable");

    auto ramp = ramp_for(slew, input_rising, header);
    double low = input_rising ? 0 : model.vdd;
    double high = input_rising ? model.vdd : 0;
    ita::Pwl input;
    input.time = {0, ramp.start, ramp.start + ramp.duration};
    input.volts = {low, low, high};

    auto result = ita::play(model, input, load, options);
    for (const auto& line : result.log)
        std::cerr << label << ": " << line << '\n';
    return result;
}

void Excursions::offer(const ita::PlayResult& result, const std::vector<std::string>& names)
{
    for (const auto& name : names) {
        auto found = result.volts.find(name);
        if (found == result.volts.end() || found->second.empty())
            throw Error("playback holds no waveform of " + name);
        auto [low, high] = std::minmax_element(found->second.begin(), found->second.end());
        auto [entry, fresh] = nodes.emplace(name, std::make_pair(*low, *high));
        if (!fresh) {
            entry->second.first = std::min(entry->second.first, *low);
            entry->second.second = std::max(entry->second.second, *high);
        }
    }
}

void Excursions::merge(const Excursions& other)
{
    for (const auto& [name, range] : other.nodes) {
        auto [entry, fresh] = nodes.emplace(name, range);
        if (!fresh) {
            entry->second.first = std::min(entry->second.first, range.first);
            entry->second.second = std::max(entry->second.second, range.second);
        }
    }
}

Point time_point(const csm::Model& model, bool input_rising, bool output_rising, double slew, double load,
                 const kit::Header& header, Excursions* excursions)
{
    auto result = play_ramp(model, input_rising, slew, load, header);
    if (excursions)
        excursions->offer(result, model.nodes);
    return measure_playback(model, result, input_rising, output_rising, slew, load, header);
}

Point measure_playback(const csm::Model& model, const ita::PlayResult& result, bool input_rising,
                       bool output_rising, double slew, double load, const kit::Header& header)
{
    auto label = model.cell + " " + model.input + (input_rising ? " rise" : " fall") + " at " +
                 picoseconds(slew) + ", " + femtofarads(load);
    auto ramp = ramp_for(slew, input_rising, header);
    auto found = result.volts.find(model.output);
    if (found == result.volts.end() || found->second.empty())
        throw Error(label + ": playback holds no waveform of " + model.output);
    const auto& output = found->second;

    double input_pct = input_rising ? header.input_threshold_rise : header.input_threshold_fall;
    try {
        return measure(result.time, output, ramp.start + ramp.duration * input_pct / 100, model.vdd, output_rising,
                       header);
    } catch (const Error& error) {
        throw Error(label + ": " + model.output + " " + error.what());
    }
}

Point measure(const std::vector<double>& time, const std::vector<double>& output, double input_time, double vdd,
              bool output_rising, const kit::Header& header)
{
    if (output.empty())
        throw Error("empty output waveform");
    if (!(vdd > 0))
        throw Error("supply " + figure(vdd) + " V is not usable");

    // edge against the arc's sense
    double middle = vdd / 2;
    bool found_rising = output.front() < middle && output.back() > middle;
    bool found_falling = output.front() > middle && output.back() < middle;
    if (output_rising ? !found_rising : !found_falling)
        throw Error(std::string("output edge expected ") + (output_rising ? "rising" : "falling") + ", found " +
                    (found_rising ? "rising" : found_falling ? "falling" : "no edge") + " (" +
                    figure(output.front()) + " V to " + figure(output.back()) + " V about VDD/2 of " +
                    figure(middle) + " V)");

    double output_pct = output_rising ? header.output_threshold_rise : header.output_threshold_fall;
    double lower_pct = output_rising ? header.slew_lower_rise : header.slew_lower_fall;
    double upper_pct = output_rising ? header.slew_upper_rise : header.slew_upper_fall;

    double output_time = crossing(time, output, vdd * output_pct / 100, output_rising);
    double first = crossing(time, output, vdd * (output_rising ? lower_pct : upper_pct) / 100, output_rising);
    double second = crossing(time, output, vdd * (output_rising ? upper_pct : lower_pct) / 100, output_rising);

    Point point;
    point.delay = output_time - input_time;
    point.transition = (second - first) / header.slew_derate;
    return point;
}

// -----------------------------------------------------------------------------
// Grid refinement
// -----------------------------------------------------------------------------

Point envelope_of(const std::vector<Point>& states)
{
    if (states.empty())
        throw Error("envelope of no side state");
    Point envelope = states.front();
    for (std::size_t k = 0; k < states.size(); ++k) {
        if (!std::isfinite(states[k].delay) || !std::isfinite(states[k].transition))
            throw Error("side state " + std::to_string(k + 1) + " has a delay or transition that is not finite");
        envelope.delay = std::max(envelope.delay, states[k].delay);
        envelope.transition = std::max(envelope.transition, states[k].transition);
    }
    return envelope;
}

ArcTables time_arc(const Timer& timer, bool output_rising, const std::vector<double>& slews,
                   const std::vector<double>& loads)
{
    return time_states({timer}, output_rising, slews, loads).states.front();
}

StateTables time_states(const std::vector<Timer>& timers, bool output_rising, const std::vector<double>& slews,
                        const std::vector<double>& loads)
{
    check_axis(slews, "slew", false);
    check_axis(loads, "load", true);
    if (timers.empty())
        throw Error("NLDM tables of no side state");

    // every state is timed once at each point, and the envelope follows
    const std::size_t count = timers.size();
    std::map<std::pair<double, double>, std::vector<Point>> timed;
    auto time_at = [&](double slew, double load) -> const std::vector<Point>& {
        auto key = std::make_pair(slew, load);
        auto found = timed.find(key);
        if (found != timed.end())
            return found->second;
        std::vector<Point> points;
        for (const auto& timer : timers) {
            auto point = timer(slew, load);
            if (!std::isfinite(point.delay) || !std::isfinite(point.transition))
                throw Error("NLDM point at " + picoseconds(slew) + ", " + femtofarads(load) + " is not finite: delay " +
                            figure(point.delay) + ", transition " + figure(point.transition));
            points.push_back(point);
        }
        points.push_back(envelope_of(points));
        return timed.emplace(key, std::move(points)).first->second;
    };

    // tables 0 to count-1 are the states, table count the envelope
    std::vector<double> slew_axis = slews, load_axis = loads;
    while (true) {
        // Grid points
        using Grid = std::vector<std::vector<double>>;
        std::vector<Grid> delays(count + 1, Grid(slew_axis.size(), std::vector<double>(load_axis.size())));
        auto transitions = delays;
        for (std::size_t i = 0; i < slew_axis.size(); ++i)
            for (std::size_t j = 0; j < load_axis.size(); ++j) {
                const auto& points = time_at(slew_axis[i], load_axis[j]);
                for (std::size_t t = 0; t <= count; ++t) {
                    delays[t][i][j] = points[t].delay;
                    transitions[t][i][j] = points[t].transition;
                }
            }

        // Edge middles and cell centres
        std::vector<Check> checks;
        for (std::size_t i = 0; i < slew_axis.size(); ++i)
            for (std::size_t j = 0; j < load_axis.size(); ++j) {
                bool next_slew = i + 1 < slew_axis.size();
                bool next_load = j + 1 < load_axis.size();
                double middle_slew = next_slew ? (slew_axis[i] + slew_axis[i + 1]) / 2 : 0;
                double middle_load = next_load ? (load_axis[j] + load_axis[j + 1]) / 2 : 0;
                if (next_slew)
                    checks.push_back({middle_slew, load_axis[j], true, false});
                if (next_load)
                    checks.push_back({slew_axis[i], middle_load, false, true});
                if (next_slew && next_load)
                    checks.push_back({middle_slew, middle_load, true, true});
            }

        std::vector<Miss> misses;
        for (const auto& check : checks) {
            const auto& points = time_at(check.slew, check.load);
            // a single state is its own envelope, so it is judged once
            for (std::size_t t = 0; t < (count == 1 ? 1 : count + 1); ++t) {
                auto judge = [&](const char* quantity, double value, const Grid& table) {
                    double estimate = interpolate(slew_axis, load_axis, table, check.slew, check.load);
                    double allowance = std::max(miss_share * std::abs(value), miss_floor);
                    double ratio = std::abs(estimate - value) / allowance;
                    if (ratio > 1)
                        misses.push_back({check.slew, check.load, quantity, value, estimate, ratio, check.on_slew,
                                          check.on_load, t});
                };
                judge("delay", points[t].delay, delays[t]);
                judge("transition", points[t].transition, transitions[t]);
            }
        }

        if (misses.empty()) {
            StateTables result;
            for (std::size_t t = 0; t <= count; ++t) {
                ArcTables tables;
                tables.output_rising = output_rising;
                tables.delay = {slew_axis, load_axis, delays[t]};
                tables.transition = {slew_axis, load_axis, transitions[t]};
                (t < count ? result.states.emplace_back() : result.envelope) = std::move(tables);
            }
            return result;
        }

        std::stable_sort(misses.begin(), misses.end(),
                         [](const Miss& a, const Miss& b) { return a.ratio > b.ratio; });

        if (slew_axis.size() >= axis_limit || load_axis.size() >= axis_limit) {
            const auto& worst = misses.front();
            double miss = worst.interpolated - worst.timed;
            std::string which = count == 1 ? ""
                : worst.table == count ? " of the envelope of the side states"
                : " of side state " + std::to_string(worst.table + 1) + " of " + std::to_string(count);
            auto quote = "interpolation error " + fixed(100 * miss / std::abs(worst.timed), 2) + "% (" +
                         fixed(miss * 1e12, 2) + " ps) of " + worst.quantity;
            throw MeasuredMiss("NLDM " + std::string(output_rising ? "rise" : "fall") + " table" + which + " still misses at " +
                        std::to_string(slew_axis.size()) + " x " + std::to_string(load_axis.size()) +
                        " points: worst " + worst.quantity + " at " + picoseconds(worst.slew) + ", " +
                        femtofarads(worst.load) + ", timed " + picoseconds(worst.timed) + ", interpolated " +
                        picoseconds(worst.interpolated) + ", miss " + picoseconds(miss) + " (" +
                        figure(100 * std::abs(miss) / std::abs(worst.timed)) + "%, " + figure(worst.ratio) +
                        " times its allowance); " + std::to_string(misses.size()) + " checks miss", quote);
        }

        // Middles join their axes, worst first, up to the axis limit
        std::set<double> new_slews, new_loads;
        for (const auto& miss : misses) {
            if (miss.on_slew && slew_axis.size() + new_slews.size() < axis_limit)
                new_slews.insert(miss.slew);
            if (miss.on_load && load_axis.size() + new_loads.size() < axis_limit)
                new_loads.insert(miss.load);
        }
        slew_axis.insert(slew_axis.end(), new_slews.begin(), new_slews.end());
        load_axis.insert(load_axis.end(), new_loads.begin(), new_loads.end());
        std::sort(slew_axis.begin(), slew_axis.end());
        std::sort(load_axis.begin(), load_axis.end());
    }
}

}  // namespace isocsm::timing
