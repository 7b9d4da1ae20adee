// =============================================================================
// playback.cpp  CSM playback in the ITA solver
// =============================================================================
#include "ita/playback.hpp"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>
#include <sstream>

#include "base/error.hpp"
#include "base/text.hpp"
#include "ita/circuit.hpp"
#include "ita/csm_elements.hpp"
#include "ita/ita.hpp"
#include "ita/newton.hpp"

namespace isocsm::ita {

namespace {

// -----------------------------------------------------------------------------
// Sliding range of one node
// -----------------------------------------------------------------------------

// Largest and smallest of the values pushed since a first index, by
// monotonic queues
class SlidingRange {
public:
    void push(long index, double x)
    {
        while (!high_.empty() && high_.back().second <= x)
            high_.pop_back();
        high_.emplace_back(index, x);
        while (!low_.empty() && low_.back().second >= x)
            low_.pop_back();
        low_.emplace_back(index, x);
    }

    void drop_before(long first)
    {
        while (high_.front().first < first)
            high_.pop_front();
        while (low_.front().first < first)
            low_.pop_front();
    }

    double high() const { return high_.front().second; }
    double low() const { return low_.front().second; }

private:
    std::deque<std::pair<long, double>> high_, low_;
};

// -----------------------------------------------------------------------------
// Checks
// -----------------------------------------------------------------------------

void check_pwl(const Pwl& pwl, const std::string& name)
{
    if (pwl.time.empty() || pwl.time.size() != pwl.volts.size())
        throw Error("waveform of " + name + " has " + std::to_string(pwl.time.size()) + " times and " +
                    std::to_string(pwl.volts.size()) + " voltages");
    for (std::size_t k = 0; k < pwl.time.size(); ++k) {
        if (!std::isfinite(pwl.time[k]) || !std::isfinite(pwl.volts[k]))
            throw Error("waveform of " + name + " point " + std::to_string(k) + " is not finite");
        if (k > 0 && pwl.time[k] < pwl.time[k - 1])
            throw Error("waveform of " + name + " goes back in time at point " + std::to_string(k));
    }
}

void check_options(const PlayOptions& options)
{
    if (!(options.step > 0) || !std::isfinite(options.step))
        throw Error("playback step " + figure(options.step) + " s is not positive");
    if (options.step_limit < 1)
        throw Error("playback step limit " + std::to_string(options.step_limit) + " is not positive");
    if (!(options.max_step >= options.step) || !std::isfinite(options.max_step))
        throw Error("playback maximum step " + figure(options.max_step) + " s is not at least the step " +
                    figure(options.step) + " s");
    if (!(options.growth >= 1) || !std::isfinite(options.growth))
        throw Error("playback step growth " + figure(options.growth) + " is not at least 1");
    if (!(options.settle_time > 0) || !std::isfinite(options.settle_time))
        throw Error("playback settle time " + figure(options.settle_time) + " s is not positive");
    if (!(options.settle_band > 0))
        throw Error("playback settle band " + figure(options.settle_band) + " is not positive");
    if (!(options.tau > 0))
        throw Error("relaxation tolerance " + figure(options.tau) + " V is not positive");
    if (options.evaluation_factor < 1)
        throw Error("evaluation factor " + std::to_string(options.evaluation_factor) + " is not positive");
}

// Voltage range that every table reading a node accepts
struct Range {
    int node;
    double low, high;
};

void widen(std::vector<Range>& ranges, int node, const std::vector<double>& axis)
{
    for (auto& range : ranges) {
        if (range.node == node) {
            range.low = std::max(range.low, axis.front());
            range.high = std::min(range.high, axis.back());
            return;
        }
    }
    ranges.push_back({node, axis.front(), axis.back()});
}

// -----------------------------------------------------------------------------
// Circuit of one playback
// -----------------------------------------------------------------------------

struct Bench {
    Circuit<double> circuit;
    std::vector<int> unknown;   // CSM nodes, in model order
    int input = -1;
    std::vector<Range> ranges;
};

void build_bench(Bench& bench, const csm::Model& model, const Pwl& input, double load)
{
    if (!(model.vdd > 0))
        throw Error("model of " + model.cell + " has supply " + figure(model.vdd) + " V");
    if (model.nodes.empty() || model.nodes.back() != model.output)
        throw Error("model of " + model.cell + " does not end its nodes with output " + model.output);
    if (model.currents.empty())
        throw Error("model of " + model.cell + " has no current table");
    if (!(load >= 0) || !std::isfinite(load))
        throw Error("load " + figure(load) + " F is not usable");

    auto& circuit = bench.circuit;
    const int ground = circuit.add_fixed("0", [](const double&) { return 0.0; });
    bench.input = circuit.add_fixed(model.input, [&input](const double& t) { return input.at(t); });
    for (const auto& name : model.nodes) {
        if (name == model.input || name == "0")
            throw Error("model of " + model.cell + " names node " + name + " twice");
        bench.unknown.push_back(circuit.add_node(name));
    }

    auto node_of = [&](const std::string& name) {
        if (name == model.input)
            return bench.input;
        for (std::size_t k = 0; k < model.nodes.size(); ++k)
            if (model.nodes[k] == name)
                return bench.unknown[k];
        throw Error("model of " + model.cell + " names unknown node " + name);
    };

    // current tables
    for (const auto& term : model.currents) {
        const int node = node_of(term.current.node);
        if (node == bench.input)
            throw Error("model of " + model.cell + " drives a current into its input " + model.input);
        std::vector<int> controls;
        for (const auto& name : term.current.controls)
            controls.push_back(node_of(name));
        circuit.emplace<CsmCurrent>(node, controls, term.current.table, term.weight);
        for (std::size_t a = 0; a < controls.size(); ++a)
            widen(bench.ranges, controls[a], term.current.table.axes()[a]);
    }

    // capacitance matrix
    if (!model.cap_axes.empty()) {
        std::vector<int> axes, rows;
        for (std::size_t k = 0; k < model.cap_axes.size(); ++k) {
            axes.push_back(node_of(model.cap_axes[k]));
            if (!circuit.fixed(axes.back()))
                rows.push_back(int(k));
        }
        circuit.emplace<CsmCapacitance>(axes, rows, model.capacitance);
        for (const auto& row : model.capacitance)
            for (const auto& table : row)
                for (std::size_t a = 0; a < axes.size(); ++a)
                    widen(bench.ranges, axes[a], table.axes()[a]);
    }

    if (load > 0)
        circuit.emplace<Capacitor<double>>(node_of(model.output), ground, load);
    circuit.build();
}

void check_ranges(const Bench& bench, const double* v, double time)
{
    for (const auto& range : bench.ranges) {
        const double x = v[range.node];
        if (!(x >= range.low && x <= range.high)) {
            double outside = x < range.low ? range.low - x : x - range.high;
            auto quote = "node " + bench.circuit.name(range.node) + " at " + fixed(x, 4) + " V, " +
                         fixed(outside * 1e3, 1) + " mV outside its table range " + fixed(range.low, 4) + " to " +
                         fixed(range.high, 4) + " V";
            throw MeasuredMiss(quote + ", at t = " + figure(time * 1e12) + " ps", quote);
        }
    }
}

// -----------------------------------------------------------------------------
// Time grid
// -----------------------------------------------------------------------------

// Times after t0 on which a grown grid must land: every time of the
// waveform, and the time one base step before each step of it. A step of
// the waveform then takes one base step, as it does on the fixed grid, and
// not the whole grown step before it.
std::vector<double> landing_times(const Pwl& input, double step, double slack)
{
    const double t0 = input.time.front();
    std::vector<double> times;
    for (std::size_t k = 0; k < input.time.size(); ++k) {
        const double t = input.time[k];
        if (t > t0 + slack)
            times.push_back(t);
        const bool jump = k + 1 < input.time.size() && input.time[k + 1] == t && input.volts[k + 1] != input.volts[k];
        if (jump && t - step > t0 + slack)
            times.push_back(t - step);
    }
    std::sort(times.begin(), times.end());
    std::vector<double> merged;
    for (double t : times)
        if (merged.empty() || t > merged.back() + slack)
            merged.push_back(t);
    return merged;
}

// Next time point of a grown grid from t
class StepRule {
public:
    StepRule(const Pwl& input, const PlayOptions& options)
        : input_(input), options_(options), slack_(1e-6 * options.step),
          landing_(landing_times(input, options.step, slack_))
    {
    }

    double next(double t, double last_step, bool latent)
    {
        while (next_ < landing_.size() && landing_[next_] <= t + slack_)
            ++next_;
        const double base = options_.step;
        double h = base;
        if (latent)
            h = std::min(options_.max_step, std::max(base, options_.growth * last_step));
        double target = cut(t + h);

        // grown steps only over a flat input
        if (target - t > base && input_.at(target) != input_.at(t))
            target = cut(t + base);
        return target;
    }

private:
    double cut(double target) const
    {
        if (next_ < landing_.size() && target >= landing_[next_] - slack_)
            return landing_[next_];
        return target;
    }

    const Pwl& input_;
    const PlayOptions& options_;
    double slack_;
    std::vector<double> landing_;
    std::size_t next_ = 0;
};

// -----------------------------------------------------------------------------
// Run
// -----------------------------------------------------------------------------

template <class Stepper>
PlayResult run(const Bench& bench, Stepper& stepper, const csm::Model& model, const Pwl& input,
               const PlayOptions& options, long evaluations_a_step)
{
    const auto& circuit = bench.circuit;
    const std::size_t recorded = bench.unknown.size() + 1;
    const double last_event = input.time.back();
    const double band = options.settle_band * model.vdd;
    const bool growing = options.max_step > options.step;
    const double slack = 1e-6 * options.step;

    PlayResult result;
    std::vector<std::vector<double>> volts(recorded);
    const long expected = std::min<long>(options.step_limit + 1,
                                         long((last_event - input.time.front() + 2 * options.settle_time) /
                                              options.step) + 16);
    result.time.reserve(std::size_t(expected));
    for (auto& wave : volts)
        wave.reserve(std::size_t(expected));

    auto record = [&](const std::vector<double>& v, double t) {
        result.time.push_back(t);
        volts[0].push_back(v[bench.input]);
        for (std::size_t k = 0; k < bench.unknown.size(); ++k)
            volts[k + 1].push_back(v[bench.unknown[k]]);
    };
    record(stepper.volts(), stepper.time());

    Row<double> row;
    row.resize(circuit.size());
    Peak rho;
    StepRule rule(input, options);
    bool latent = false;
    std::vector<SlidingRange> windows(bench.unknown.size());
    long settle_first = -1, window_first = -1;

    for (long k = 1;; ++k) {
        if (k > options.step_limit)
            throw Error(model.cell + " " + model.input + ": playback did not settle within " +
                        std::to_string(options.step_limit) + " steps");

        if (growing)
            result.evaluations += stepper.step_to(rule.next(stepper.time(), stepper.last_step(), latent)) *
                                  evaluations_a_step;
        else
            result.evaluations += stepper.step() * evaluations_a_step;
        const double t = stepper.time();
        const double h = stepper.last_step();
        const auto& v = stepper.volts();
        const auto& previous = stepper.previous();
        check_ranges(bench, v.data(), t);
        rho.offer(dominance(circuit, row, v.data(), previous.data(), h), t);
        record(v, t);
        result.steps = k;

        // latency
        double motion = 0;
        for (int node : bench.unknown)
            motion = std::max(motion, std::abs(v[node] - previous[node]));
        latent = motion <= options.tau;
        if (h > options.step + slack) {
            ++result.grown_steps;
            result.grown_motion = std::max(result.grown_motion, motion);
        }

        // settling after the last input event, over the points of the last
        // settle_time and the one at or before its start
        if (t < last_event)
            continue;
        if (settle_first < 0)
            settle_first = window_first = k;
        while (window_first < k && result.time[std::size_t(window_first) + 1] <= t - options.settle_time + slack)
            ++window_first;
        bool quiet = t - result.time[std::size_t(settle_first)] >= options.settle_time - slack;
        for (std::size_t n = 0; n < bench.unknown.size(); ++n) {
            const double x = v[bench.unknown[n]];
            windows[n].push(k, x);
            windows[n].drop_before(window_first);
            quiet = quiet && windows[n].high() - x <= band && x - windows[n].low() <= band;
        }
        if (quiet)
            break;
    }

    result.volts[model.input] = std::move(volts[0]);
    for (std::size_t k = 0; k < bench.unknown.size(); ++k)
        result.volts[model.nodes[k]] = std::move(volts[k + 1]);
    result.rho_max = rho.value;
    result.rho_time = rho.time;
    return result;
}

}  // namespace

// -----------------------------------------------------------------------------
// Waveform
// -----------------------------------------------------------------------------

double Pwl::at(double t) const
{
    if (time.empty() || time.size() != volts.size())
        throw Error("waveform has " + std::to_string(time.size()) + " times and " + std::to_string(volts.size()) +
                    " voltages");
    const std::size_t upper = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    if (upper == 0)
        return volts.front();
    if (upper == time.size())
        return volts.back();
    const std::size_t i = upper - 1;
    return volts[i] + (volts[i + 1] - volts[i]) * (t - time[i]) / (time[i + 1] - time[i]);
}

// -----------------------------------------------------------------------------
// Playback
// -----------------------------------------------------------------------------

PlayResult play(const csm::Model& model, const Pwl& input, double load, const PlayOptions& options)
{
    check_options(options);
    check_pwl(input, model.input);

    Bench bench;
    build_bench(bench, model, input, load);
    const auto& circuit = bench.circuit;

    // DC operating point
    const double t0 = input.time.front();
    std::vector<double> v(circuit.size(), 0.5 * model.vdd);
    dc_operating_point(circuit, v, t0, 0.1 * model.vdd);
    check_ranges(bench, v.data(), t0);

    const long unknown = long(bench.unknown.size());
    if (options.reference) {
        FullNewton stepper(circuit, options.step);
        stepper.start(v, t0);
        return run(bench, stepper, model, input, options, unknown);
    }
    std::vector<std::string> log;
    RelaxOptions relax;
    relax.limit = evaluation_limit(bench.unknown.size(), options.evaluation_factor);
    relax.mode = options.strict ? Mode::strict : Mode::group;
    relax.log = [&log](const std::string& line) { log.push_back(line); };
    Ita<double> stepper(circuit, options.step, options.tau, relax);
    stepper.start(v, t0);
    auto result = run(bench, stepper, model, input, options, 1);
    result.group_solves = stepper.relaxation().group_solves();
    result.log = std::move(log);
    return result;
}

}  // namespace isocsm::ita
