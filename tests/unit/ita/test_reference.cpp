// =============================================================================
// test_reference.cpp  Solver on the reference document's circuits
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <optional>
#include <random>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "ita/ita.hpp"
#include "ita/level1.hpp"
#include "ita/netlist.hpp"
#include "ita/newton.hpp"

using namespace isocsm::ita;
using isocsm::NonConvergence;

namespace {

const std::string cases = std::string(ISOCSM_CASES_DIR) + "/ita/";
constexpr double vdd = 1.8;

// -----------------------------------------------------------------------------
// Helpers
// -----------------------------------------------------------------------------

// One Gauss-Seidel-Newton sweep over every unknown node; the largest move
double sweep(const Circuit<double>& circuit, std::vector<double>& v, const std::vector<double>& vn, double h)
{
    Row<double> row;
    row.resize(circuit.size());
    double largest = 0;
    for (int i : circuit.unknown()) {
        circuit.row(row, i, v.data(), vn.data(), h, false);
        const double delta = -row.residual / row.diagonal;
        v[i] += delta;
        largest = std::max(largest, std::abs(delta));
    }
    return largest;
}

// One sweep a time point, with no iteration (one-sweep timing simulation)
Waveforms<double> one_sweep(const Circuit<double>& circuit, const std::vector<double>& v0, double h, long steps)
{
    Waveforms<double> out;
    std::vector<double> v = v0;
    circuit.apply_fixed(v.data(), 0.0);
    out.time.push_back(0);
    out.volts.push_back(v);
    for (long k = 1; k <= steps; ++k) {
        const std::vector<double> vn = v;
        circuit.apply_fixed(v.data(), double(k) * h);
        circuit.begin_step();
        sweep(circuit, v, vn, h);
        out.evaluations += long(circuit.unknown().size());
        out.time.push_back(double(k) * h);
        out.volts.push_back(v);
    }
    return out;
}

double largest_difference(const Waveforms<double>& a, const Waveforms<double>& b, const std::vector<int>& nodes)
{
    double largest = 0;
    for (std::size_t k = 0; k < std::min(a.volts.size(), b.volts.size()); ++k)
        for (int i : nodes)
            largest = std::max(largest, std::abs(a.volts[k][i] - b.volts[k][i]));
    return largest;
}

std::optional<double> crossing(const Waveforms<double>& w, int node, double level = 0.9)
{
    for (std::size_t k = 0; k + 1 < w.volts.size(); ++k) {
        const double a = w.volts[k][node], b = w.volts[k + 1][node];
        if ((a - level) * (b - level) <= 0 && a != b)
            return w.time[k] + (level - a) / (b - a) * (w.time[k + 1] - w.time[k]);
    }
    return std::nullopt;
}

double lowest(const Waveforms<double>& w, int node)
{
    double low = w.volts.front()[node];
    for (const auto& point : w.volts)
        low = std::min(low, point[node]);
    return low;
}

// Chain outputs alternating from VDD, as the DC point of a low input
std::vector<double> chain_start(const Netlist& netlist, int stages)
{
    std::vector<double> v(netlist.circuit.size(), 0.0);
    for (int s = 0; s < stages; ++s)
        v[netlist.node("out" + std::to_string(s + 1))] = s % 2 == 0 ? vdd : 0.0;
    return v;
}

std::vector<double> initial(const Netlist& netlist)
{
    std::vector<double> v(netlist.circuit.size(), 0.0);
    for (const auto& [node, volts] : netlist.initial)
        v[node] = volts;
    return v;
}

}  // namespace

// -----------------------------------------------------------------------------
// Level-1 model
// -----------------------------------------------------------------------------

TEST(Reference, MosfetByHandAndPartials)
{
    const Level1<double> p{200e-6, 0.5, 0.05};

    // saturation and linear region by the square law
    const auto saturated = level1_current(Channel::n, p, 1.8, 1.8, 0.0);
    EXPECT_NEAR(saturated.current, 200e-6 / 2 * 1.3 * 1.3 * (1 + 0.05 * 1.8), 1e-18);
    const auto linear = level1_current(Channel::n, p, 0.3, 1.8, 0.0);
    EXPECT_NEAR(linear.current, 200e-6 * (1.3 * 0.3 - 0.045) * (1 + 0.05 * 0.3), 1e-18);

    // p device, source at VDD, gate and drain at 0: current from s to d
    const auto pull_up = level1_current(Channel::p, p, 0.0, 0.0, 1.8);
    EXPECT_NEAR(pull_up.current, -200e-6 / 2 * 1.3 * 1.3 * (1 + 0.05 * 1.8), 1e-18);

    // every partial against central differences
    std::mt19937 random(61);
    std::uniform_real_distribution<double> bias(-0.2, 2.0);
    std::bernoulli_distribution is_p(0.5);
    const double eps = 1e-7;
    for (int point = 0; point < 300; ++point) {
        const Channel channel = is_p(random) ? Channel::p : Channel::n;
        const double vd = bias(random), vg = bias(random), vs = bias(random);
        const auto at = level1_current(channel, p, vd, vg, vs);
        const double partials[3] = {at.gd, at.gg, at.gs};
        for (int k = 0; k < 3; ++k) {
            double up[3] = {vd, vg, vs}, down[3] = {vd, vg, vs};
            up[k] += eps;
            down[k] -= eps;
            const double difference = (level1_current(channel, p, up[0], up[1], up[2]).current -
                                       level1_current(channel, p, down[0], down[1], down[2]).current) /
                                      (2 * eps);
            EXPECT_NEAR(difference, partials[k], 1e-6 * p.k + 1e-3 * std::abs(partials[k]))
                << "point " << point << " partial " << k;
        }
    }
}

// -----------------------------------------------------------------------------
// Linear networks
// -----------------------------------------------------------------------------

TEST(Reference, NewtonNodeUpdateSolvesALinearNode)
{
    const auto netlist = read_netlist(cases + "rc_seed62.sp");
    const auto& circuit = netlist.circuit;
    ASSERT_TRUE(netlist.tran_step);
    const double h = *netlist.tran_step;
    const auto vn = initial(netlist);
    auto v = vn;

    Row<double> row;
    row.resize(circuit.size());
    for (int i : circuit.unknown()) {
        circuit.row(row, i, v.data(), vn.data(), h, false);
        v[i] -= row.residual / row.diagonal;
        circuit.row(row, i, v.data(), vn.data(), h, false);
        EXPECT_LT(std::abs(row.residual), 1e-12) << circuit.name(i);
    }
}

TEST(Reference, SweepsContractOnRandomNetworks)
{
    for (int n = 1; n <= 20; ++n) {
        char name[32];
        std::snprintf(name, sizeof name, "rc_seed63_%02d.sp", n);
        const auto netlist = read_netlist(cases + name);
        const auto& circuit = netlist.circuit;
        ASSERT_TRUE(netlist.tran_step) << name;
        const double h = *netlist.tran_step;
        const auto vn = initial(netlist);

        const auto exact = full_newton(circuit, vn, h, 1).volts[1];
        const double rho = dominance(circuit, vn, vn, h);
        ASSERT_LT(rho, 1) << name;

        auto v = vn;
        auto error = [&]() {
            double largest = 0;
            for (int i : circuit.unknown())
                largest = std::max(largest, std::abs(v[i] - exact[i]));
            return largest;
        };
        double before = error();
        for (int k = 0; k < 12; ++k) {
            const double step = sweep(circuit, v, vn, h);
            const double after = error();
            EXPECT_LE(after, rho * before + 1e-14) << name << " sweep " << k;
            EXPECT_LE(after, rho / (1 - rho) * step + 1e-14) << name << " sweep " << k;
            before = after;
        }
    }
}

// -----------------------------------------------------------------------------
// Inverter chain
// -----------------------------------------------------------------------------

TEST(Reference, ChainItaAgainstFullNewton)
{
    const auto netlist = read_netlist(cases + "chain4.sp");
    const auto& circuit = netlist.circuit;
    const auto v0 = chain_start(netlist, 4);
    const auto& unknown = circuit.unknown();

    const auto reference = full_newton(circuit, v0, 1e-12, 600);
    const auto loose = ita(circuit, v0, 1e-12, 600, 1e-6);
    const auto tight = ita(circuit, v0, 1e-12, 600, 1e-8);
    EXPECT_LT(largest_difference(loose, reference, unknown), 20 * 1e-6);
    EXPECT_LT(largest_difference(tight, reference, unknown), 20 * 1e-8);
    EXPECT_LT(loose.evaluations, tight.evaluations);

    for (int s = 1; s <= 3; ++s) {
        const int out = netlist.node("out" + std::to_string(s));
        ASSERT_TRUE(crossing(reference, out)) << "out" << s;
        ASSERT_TRUE(crossing(loose, out)) << "out" << s;
        ASSERT_TRUE(crossing(tight, out)) << "out" << s;
        EXPECT_NEAR(*crossing(loose, out), *crossing(reference, out), 1e-14) << "out" << s;
        EXPECT_NEAR(*crossing(tight, out), *crossing(reference, out), 1e-14) << "out" << s;
    }

    // one sweep a step takes the Miller coupling one step late
    const auto single = one_sweep(circuit, v0, 1e-12, 600);
    const int out3 = netlist.node("out3");
    EXPECT_GT(largest_difference(single, reference, unknown), 0.05);
    ASSERT_TRUE(crossing(single, out3));
    EXPECT_GT(std::abs(*crossing(single, out3) - *crossing(reference, out3)), 5e-12);
}

TEST(Reference, CrosstalkVictim)
{
    const auto netlist = read_netlist(cases + "crosstalk.sp");
    const auto& circuit = netlist.circuit;
    auto v0 = chain_start(netlist, 2);
    const int victim = netlist.node("victim");
    v0[victim] = vdd;

    const auto reference = full_newton(circuit, v0, 1e-12, 500);
    const auto relaxed = ita(circuit, v0, 1e-12, 500, 1e-6);
    const auto single = one_sweep(circuit, v0, 1e-12, 500);
    EXPECT_LT(largest_difference(relaxed, reference, circuit.unknown()), 0.5e-3);
    EXPECT_LT(std::abs(lowest(relaxed, victim) - lowest(reference, victim)), 0.1e-3);
    EXPECT_GT(std::abs(lowest(single, victim) - lowest(reference, victim)), 0.05);
}

TEST(Reference, LatencyOnTheEightStageChain)
{
    const auto netlist = read_netlist(cases + "chain8.sp");
    const auto v0 = chain_start(netlist, 8);
    const long first = ita(netlist.circuit, v0, 1e-12, 1000, 1e-6).evaluations;
    const long second = ita(netlist.circuit, v0, 1e-12, 2000, 1e-6).evaluations;
    const long third = ita(netlist.circuit, v0, 1e-12, 3000, 1e-6).evaluations;
    EXPECT_GT(first, 0);
    EXPECT_GT(second, first);
    EXPECT_EQ(third, second);
}

TEST(Reference, ChainDominance)
{
    const auto netlist = read_netlist(cases + "chain4.sp");
    const auto& circuit = netlist.circuit;
    const auto reference = full_newton(circuit, chain_start(netlist, 4), 1e-12, 600);
    double at_1ps = 0, at_100ps = 0;
    for (const auto& point : reference.volts) {
        at_1ps = std::max(at_1ps, dominance(circuit, point, point, 1e-12));
        at_100ps = std::max(at_100ps, dominance(circuit, point, point, 1e-10));
    }
    EXPECT_LT(at_1ps, 4.0 / 14 + 0.01);
    EXPECT_GT(at_100ps, 1);
}

// -----------------------------------------------------------------------------
// Gyrator
// -----------------------------------------------------------------------------

TEST(Reference, GyratorStrictGroupAndFullNewton)
{
    const auto netlist = read_netlist(cases + "gyrator.sp");
    const auto& circuit = netlist.circuit;
    const auto v0 = initial(netlist);
    const std::vector<int> nodes{netlist.node("a"), netlist.node("b")};

    // strict mode converges while the Gauss-Seidel rate 4 / (1/h + 1)^2 is below 1
    for (double h : {0.25, 0.5}) {
        const auto relaxed = ita(circuit, v0, h, 3, 1e-10, 2000);
        const auto reference = full_newton(circuit, v0, h, 3);
        EXPECT_LT(largest_difference(relaxed, reference, nodes), 1e-9) << "h " << h;
    }

    for (double h : {1.0, 2.0}) {
        EXPECT_NO_THROW(full_newton(circuit, v0, h, 3)) << "h " << h;
        EXPECT_THROW(ita(circuit, v0, h, 3, 1e-10, 2000), NonConvergence) << "h " << h;

        std::vector<std::string> log;
        RelaxOptions group;
        group.limit = 2000;
        group.mode = Mode::group;
        group.log = [&log](const std::string& line) { log.push_back(line); };
        Ita<double> solver(circuit, h, 1e-10, group);
        solver.start(v0);
        FullNewton reference(circuit, h);
        reference.start(v0);
        for (int k = 1; k <= 3; ++k) {
            solver.step();
            reference.step();
            for (int i : nodes)
                EXPECT_NEAR(solver.volts()[i], reference.volts()[i], 1e-9) << "h " << h << " step " << k;
        }
        ASSERT_EQ(log.size(), 3u) << "h " << h;
        EXPECT_NE(log[0].find("group Newton on a b in "), std::string::npos) << log[0];
    }
}
