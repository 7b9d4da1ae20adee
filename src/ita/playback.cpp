// =============================================================================
// playback.cpp  CSM playback in the ITA solver
// =============================================================================
#include "ita/playback.hpp"

#include <algorithm>
#include <cmath>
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

// Largest and smallest of the last window values, by monotonic ring queues
class SlidingRange {
public:
    explicit SlidingRange(std::size_t window) : window_(window), high_(window + 1), low_(window + 1) {}

    void push(long index, double x)
    {
        high_.push(index, x, window_, [](double a, double b) { return a <= b; });
        low_.push(index, x, window_, [](double a, double b) { return a >= b; });
    }

    double high() const { return high_.front(); }
    double low() const { return low_.front(); }

private:
    struct Ring {
        explicit Ring(std::size_t capacity) : index(capacity), value(capacity) {}

        template <class Dominated>
        void push(long k, double x, std::size_t window, Dominated dominated)
        {
            const std::size_t capacity = index.size();
            while (count > 0) {
                const std::size_t back = (head + count - 1) % capacity;
                if (!dominated(value[back], x))
                    break;
                --count;
            }
            const std::size_t slot = (head + count) % capacity;
            index[slot] = k;
            value[slot] = x;
            ++count;
            while (index[head] <= k - long(window)) {
                head = (head + 1) % capacity;
                --count;
            }
        }
        double front() const { return value[head]; }

        std::vector<long> index;
        std::vector<double> value;
        std::size_t head = 0, count = 0;
    };

    std::size_t window_;
    Ring high_, low_;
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
    if (options.settle_steps < 1)
        throw Error("playback settle steps " + std::to_string(options.settle_steps) + " is not positive");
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

    PlayResult result;
    std::vector<std::vector<double>> volts(recorded);
    const long expected = std::min<long>(options.step_limit + 1,
                                         long((last_event - input.time.front()) / options.step) +
                                             4 * long(options.settle_steps) + 16);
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
    std::vector<SlidingRange> windows(bench.unknown.size(), SlidingRange(std::size_t(options.settle_steps) + 1));
    long settled_steps = 0;

    for (long k = 1;; ++k) {
        if (k > options.step_limit)
            throw Error(model.cell + " " + model.input + ": playback did not settle within " +
                        std::to_string(options.step_limit) + " steps");

        result.evaluations += stepper.step() * evaluations_a_step;
        const double t = stepper.time();
        const auto& v = stepper.volts();
        check_ranges(bench, v.data(), t);
        rho.offer(dominance(circuit, row, v.data(), stepper.previous().data(), options.step), t);
        record(v, t);

        // settling after the last input event
        if (t < last_event)
            continue;
        ++settled_steps;
        bool quiet = settled_steps > options.settle_steps;
        for (std::size_t n = 0; n < bench.unknown.size(); ++n) {
            const double x = v[bench.unknown[n]];
            windows[n].push(k, x);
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
