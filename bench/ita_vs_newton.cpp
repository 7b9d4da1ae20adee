// =============================================================================
// ita_vs_newton.cpp  ITA against full Newton on inverter chains
// =============================================================================
#include <algorithm>
#include <chrono>
#include <cmath>
#include <exception>
#include <iostream>
#include <limits>
#include <string>
#include <thread>
#include <vector>

#include <fmt/format.h>

#include "support.hpp"
#include "base/error.hpp"
#include "ita/circuit.hpp"
#include "ita/ita.hpp"
#include "ita/level1.hpp"
#include "ita/newton.hpp"

using namespace isocsm::ita;
using isocsm::bench::utc_date;
using Clock = std::chrono::steady_clock;

namespace {

// -----------------------------------------------------------------------------
// Inverter chain
// -----------------------------------------------------------------------------

constexpr double supply     = 1.8;      // V
constexpr double load       = 10e-15;   // F, output to ground
constexpr double miller     = 2e-15;    // F, output to input
constexpr double rise_start = 100e-12;  // s
constexpr double rise_end   = 150e-12;  // s
constexpr double step       = 1e-12;    // s
constexpr double tau        = 1e-6;     // V
constexpr long   window     = 2000;     // steps
constexpr int    repeats    = 3;

const Level1<double> device{200e-6, 0.5, 0.05};

double ramp(double time)
{
    if (time <= rise_start)
        return 0.0;
    if (time >= rise_end)
        return supply;
    return supply * (time - rise_start) / (rise_end - rise_start);
}

struct Chain {
    Circuit<double> circuit;
    std::vector<int> outputs;
    std::vector<double> start;

    explicit Chain(int stages)
    {
        const int ground = circuit.add_fixed("0", [](const double&) { return 0.0; });
        const int vdd = circuit.add_fixed("vdd", [](const double&) { return supply; });
        int previous = circuit.add_fixed("in", [](const double& time) { return ramp(time); });
        for (int stage = 1; stage <= stages; ++stage) {
            const int out = circuit.add_node("out" + std::to_string(stage));
            circuit.emplace<Mosfet<double>>(Channel::n, out, previous, ground, device);
            circuit.emplace<Mosfet<double>>(Channel::p, out, previous, vdd, device);
            circuit.emplace<Capacitor<double>>(out, ground, load);
            circuit.emplace<Capacitor<double>>(out, previous, miller);
            outputs.push_back(out);
            previous = out;
        }
        circuit.build();

        start.assign(circuit.size(), 0.0);
        for (std::size_t k = 0; k < outputs.size(); ++k)
            start[outputs[k]] = k % 2 == 0 ? supply : 0.0;
    }
};

// -----------------------------------------------------------------------------
// Runs
// -----------------------------------------------------------------------------

// Names the solver and chain in the message of anything that a solver throws
template <class Body>
auto guarded(const std::string& solver, int stages, Body body)
{
    try {
        return body();
    } catch (const std::exception& error) {
        throw isocsm::Error(fmt::format("{} on {} stages: {}", solver, stages, error.what()));
    }
}

struct Figures {
    int stages = 0;
    long evaluations = 0;
    long iterations = 0;
    long rows = 0;
    double difference = 0;  // V
    int switched = 0;
    double ita_seconds = 0;
    double newton_seconds = 0;
};

// Both solvers step together, so the difference is taken at every time point
void side_by_side(const Chain& chain, Figures& figures)
{
    const int stages = figures.stages;
    Ita<double> relaxed(chain.circuit, step, tau);
    FullNewton newton(chain.circuit, step);
    relaxed.start(chain.start);
    newton.start(chain.start);

    for (long k = 0; k < window; ++k) {
        figures.evaluations += guarded("ITA", stages, [&] { return relaxed.step(); });
        figures.iterations += guarded("full Newton", stages, [&] { return newton.step(); });
        for (int i : chain.outputs)
            figures.difference = std::max(figures.difference, std::abs(relaxed.volts()[i] - newton.volts()[i]));
    }
    figures.rows = figures.iterations * long(chain.circuit.unknown().size());

    for (int i : chain.outputs)
        if ((chain.start[i] > supply / 2) != (newton.volts()[i] > supply / 2))
            ++figures.switched;
}

double ita_seconds(const Chain& chain, int stages)
{
    return guarded("ITA", stages, [&] {
        const auto begin = Clock::now();
        Ita<double> solver(chain.circuit, step, tau);
        solver.start(chain.start);
        for (long k = 0; k < window; ++k)
            solver.step();
        return std::chrono::duration<double>(Clock::now() - begin).count();
    });
}

double newton_seconds(const Chain& chain, int stages)
{
    return guarded("full Newton", stages, [&] {
        const auto begin = Clock::now();
        FullNewton solver(chain.circuit, step);
        solver.start(chain.start);
        for (long k = 0; k < window; ++k)
            solver.step();
        return std::chrono::duration<double>(Clock::now() - begin).count();
    });
}

Figures measure(int stages)
{
    const Chain chain(stages);
    Figures figures;
    figures.stages = stages;
    side_by_side(chain, figures);

    // alternate the solvers so that drift of the machine load falls on both
    figures.ita_seconds = figures.newton_seconds = std::numeric_limits<double>::infinity();
    for (int repeat = 0; repeat < repeats; ++repeat) {
        figures.ita_seconds = std::min(figures.ita_seconds, ita_seconds(chain, stages));
        figures.newton_seconds = std::min(figures.newton_seconds, newton_seconds(chain, stages));
    }
    return figures;
}

// ITA evaluations of the 8-stage chain in three windows of 1000 steps
std::vector<long> latency_windows()
{
    const Chain chain(8);
    return guarded("ITA", 8, [&] {
        Ita<double> solver(chain.circuit, step, tau);
        solver.start(chain.start);
        std::vector<long> evaluations(3, 0);
        for (long k = 0; k < 3000; ++k)
            evaluations[k / 1000] += solver.step();
        return evaluations;
    });
}

// -----------------------------------------------------------------------------
// Report
// -----------------------------------------------------------------------------

void report(const std::string& run, const std::vector<Figures>& sizes, const std::vector<long>& latency)
{
    std::cout << fmt::format("program  bench_ita_vs_newton\n"
                             "run      {}\n"
                             "cores    {}\n"
                             "date     {}\n\n",
                             run, std::thread::hardware_concurrency(), utc_date());

    std::cout << "1 Work and Wall Time\n"
              << "====================\n\n"
              << fmt::format("The table compares ITA (tau {:g} V) with full Newton over the same {} steps of "
                             "{:g} ps on each chain.\n\n",
                             tau, window, step * 1e12);
    std::cout << fmt::format("{:>6}  {:>5}  {:>9}  {:>10}  {:>11}  {:>8}  {:>11}  {:>10}  {:>12}  {:>8}\n",
                             "stages", "steps", "ITA evals", "Newton its", "Newton rows", "ITA (ms)",
                             "Newton (ms)", "Newton/ITA", "max |dv| (V)", "switched");
    for (const auto& f : sizes)
        std::cout << fmt::format("{:>6}  {:>5}  {:>9}  {:>10}  {:>11}  {:>8.2f}  {:>11.2f}  {:>10.1f}  {:>12.2e}  "
                                 "{:>8}\n",
                                 f.stages, window, f.evaluations, f.iterations, f.rows, f.ita_seconds * 1e3,
                                 f.newton_seconds * 1e3, f.newton_seconds / f.ita_seconds, f.difference,
                                 f.switched);
    std::cout << "\nNewton rows are iterations times unknown nodes, the same unit as ITA node evaluations. Max "
                 "|dv| is the largest difference between the two results over every output and time point, and "
                 "switched is the number of outputs on the other side of VDD/2 at the end of the window.\n\n";

    const long reference[3] = {23394, 25157, 0};
    std::cout << "2 Latency on the 8-Stage Chain\n"
              << "==============================\n\n"
              << "The table gives the ITA evaluations of the 8-stage chain in each window of 1000 steps beside "
                 "the figures of the section Complexity of Iterated timing analysis.\n\n";
    std::cout << fmt::format("{:>12}  {:>9}  {:>9}  {:>10}\n", "steps", "ITA evals", "reference", "difference");
    for (int w = 0; w < 3; ++w)
        std::cout << fmt::format("{:>12}  {:>9}  {:>9}  {:>10}\n",
                                 fmt::format("{} to {}", w * 1000 + 1, (w + 1) * 1000), latency[w], reference[w],
                                 latency[w] - reference[w]);

    std::cout << "\n3 Conditions\n"
              << "============\n\n"
              << fmt::format("Each chain is built as in the section Example of Iterated timing analysis, with "
                             "level-1 devices (k {:g} uA/V2, vt {:g} V, lambda {:g} /V) at VDD {:g} V, {:g} fF on "
                             "each output and {:g} fF from each output to its input. The input rises from 0 to VDD "
                             "between {:g} and {:g} ps and the outputs start at VDD, 0, VDD and so on. Full Newton "
                             "stops at a step of 1e-12 V and solves by dense LU up to 200 unknowns and by SparseLU "
                             "above.\n\n",
                             device.k * 1e6, device.vt, device.lambda, supply, load * 1e15, miller * 1e15,
                             rise_start * 1e12, rise_end * 1e12)
              << fmt::format("The window of {} steps holds the whole passage of the edge through the 8-stage "
                             "chain. On the longer chains the edge reaches only the first stages, so most of their "
                             "nodes stay latent and the figures show what latency saves on a large, mostly quiet "
                             "circuit.\n\n",
                             window)
              << fmt::format("Both solvers run in one process on one thread. Each wall time is the best of {} "
                             "repeats that alternate ITA and full Newton. A timed repeat covers solver setup and "
                             "stepping and records no waveforms, while the counts and max |dv| come from a separate "
                             "pass in which both solvers step together. The wall times are from one run on a shared "
                             "machine.\n",
                             repeats);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: bench_ita_vs_newton RUN\n";
        return 2;
    }

    try {
        std::vector<Figures> sizes;
        for (int stages : {8, 100, 1000}) {
            std::cerr << "bench_ita_vs_newton: " << stages << " stages\n";
            sizes.push_back(measure(stages));
        }
        const auto latency = latency_windows();
        report(argv[1], sizes, latency);
    } catch (const std::exception& error) {
        std::cerr << "bench_ita_vs_newton: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
