// =============================================================================
// test_ita.cpp  Relaxation, full Newton and dominance ratio
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include <boost/multiprecision/cpp_int.hpp>

#include "base/error.hpp"
#include "ita/circuit.hpp"
#include "ita/ita.hpp"
#include "ita/level1.hpp"
#include "ita/newton.hpp"

using namespace isocsm::ita;
using isocsm::NonConvergence;
using Rational = boost::multiprecision::cpp_rational;

namespace {

// Two nodes with 1 F and 1 S to ground each, joined by 1 S
template <class Scalar>
Circuit<Scalar> two_nodes()
{
    Circuit<Scalar> circuit;
    const int ground = circuit.add_fixed("0", [](const Scalar&) { return Scalar(0); });
    const int one = circuit.add_node("1");
    const int two = circuit.add_node("2");
    circuit.template emplace<Capacitor<Scalar>>(one, ground, Scalar(1));
    circuit.template emplace<Capacitor<Scalar>>(two, ground, Scalar(1));
    circuit.template emplace<Conductance<Scalar>>(one, ground, Scalar(1));
    circuit.template emplace<Conductance<Scalar>>(two, ground, Scalar(1));
    circuit.template emplace<Conductance<Scalar>>(one, two, Scalar(1));
    circuit.build();
    return circuit;
}

// Two grounded RC nodes coupled by controlled sources of 2 S and -2 S
Circuit<double> gyrator()
{
    Circuit<double> circuit;
    const int ground = circuit.add_fixed("0", [](const double&) { return 0.0; });
    const int one = circuit.add_node("1");
    const int two = circuit.add_node("2");
    circuit.emplace<Capacitor<double>>(one, ground, 1.0);
    circuit.emplace<Capacitor<double>>(two, ground, 1.0);
    circuit.emplace<Conductance<double>>(one, ground, 1.0);
    circuit.emplace<Conductance<double>>(two, ground, 1.0);
    circuit.emplace<Vccs<double>>(one, ground, two, ground, 2.0);
    circuit.emplace<Vccs<double>>(two, ground, one, ground, -2.0);
    circuit.build();
    return circuit;
}

}  // namespace

// -----------------------------------------------------------------------------
// Hand example
// -----------------------------------------------------------------------------

TEST(Ita, HandExampleOnRationals)
{
    const auto circuit = two_nodes<Rational>();
    const std::vector<Rational> vn{0, 1, 0};
    std::vector<Rational> v = vn;

    Relaxation<Rational> relaxation(circuit, Rational(1, 100), 100);
    relaxation.activate(1);
    relaxation.activate(2);
    EXPECT_EQ(relaxation.relax_time_point(v.data(), vn.data(), Rational(1)), 6);
    EXPECT_EQ(v[1], Rational(91, 243));
    EXPECT_EQ(v[2], Rational(91, 729));

    EXPECT_EQ(dominance(circuit, vn, vn, Rational(1)), Rational(1, 3));
}

TEST(Ita, HandExampleAsOneTimeStep)
{
    const auto circuit = two_nodes<Rational>();
    Ita<Rational> solver(circuit, Rational(1), Rational(1, 100));
    solver.start({0, 1, 0});
    EXPECT_EQ(solver.step(), 6);
    EXPECT_EQ(solver.time(), Rational(1));
    EXPECT_EQ(solver.volts()[1], Rational(91, 243));
    EXPECT_EQ(solver.volts()[2], Rational(91, 729));
}

TEST(Ita, EvaluationLimitJustPast)
{
    const auto circuit = two_nodes<Rational>();
    const std::vector<Rational> vn{0, 1, 0};

    std::vector<Rational> v = vn;
    Relaxation<Rational> enough(circuit, Rational(1, 100), 6);
    enough.activate(1);
    enough.activate(2);
    EXPECT_EQ(enough.relax_time_point(v.data(), vn.data(), Rational(1)), 6);

    v = vn;
    Relaxation<Rational> short_of(circuit, Rational(1, 100), 5);
    short_of.activate(1);
    short_of.activate(2);
    EXPECT_THROW(short_of.relax_time_point(v.data(), vn.data(), Rational(1)), NonConvergence);
}

TEST(Ita, FanoutFromCarryingAndControllingNodes)
{
    const auto circuit = gyrator();
    EXPECT_EQ(circuit.fanout(1), (std::vector<int>{1, 2}));
    EXPECT_EQ(circuit.fanout(2), (std::vector<int>{1, 2}));
    EXPECT_EQ(circuit.fanout(0), (std::vector<int>{1, 2}));

    // a one-way source: node 3 reads node 1, node 1 does not read node 3
    Circuit<double> chain;
    const int ground = chain.add_fixed("0", [](const double&) { return 0.0; });
    const int in = chain.add_node("in");
    const int out = chain.add_node("out");
    chain.emplace<Capacitor<double>>(in, ground, 1.0);
    chain.emplace<Capacitor<double>>(out, ground, 1.0);
    chain.emplace<Vccs<double>>(out, ground, in, ground, 1.0);
    chain.build();
    EXPECT_EQ(chain.fanout(in), (std::vector<int>{in, out}));
    EXPECT_EQ(chain.fanout(out), (std::vector<int>{out}));
}

// -----------------------------------------------------------------------------
// Dominance and convergence
// -----------------------------------------------------------------------------

TEST(Ita, GyratorNeedsDominance)
{
    // node Jacobian [[1/h + 1, 2], [-2, 1/h + 1]]
    for (double h : {0.25, 0.5}) {
        const auto circuit = gyrator();
        const auto relaxed = ita(circuit, {0.0, 1.0, 0.0}, h, 3, 1e-10, 2000);
        const auto reference = full_newton(circuit, {0.0, 1.0, 0.0}, h, 3);
        for (std::size_t k = 0; k < relaxed.volts.size(); ++k)
            for (int i : {1, 2})
                EXPECT_NEAR(relaxed.volts[k][i], reference.volts[k][i], 1e-9) << "h " << h << " step " << k;
        EXPECT_NEAR(dominance(circuit, reference.volts[1], reference.volts[0], h), 2 / (1 / h + 1), 1e-15);
    }

    for (double h : {1.0, 2.0}) {
        const auto circuit = gyrator();
        EXPECT_NO_THROW(full_newton(circuit, {0.0, 1.0, 0.0}, h, 3));
        EXPECT_THROW(ita(circuit, {0.0, 1.0, 0.0}, h, 3, 1e-10), NonConvergence) << "h " << h;
    }
}

// -----------------------------------------------------------------------------
// Group mode
// -----------------------------------------------------------------------------

namespace {

RelaxOptions group_mode(std::vector<std::string>& log)
{
    RelaxOptions options;
    options.limit = 2000;
    options.mode = Mode::group;
    options.log = [&log](const std::string& line) { log.push_back(line); };
    return options;
}

}  // namespace

TEST(Ita, GroupModeSolvesTheGyrator)
{
    for (double h : {1.0, 2.0}) {
        const auto circuit = gyrator();
        std::vector<std::string> log;
        Ita<double> solver(circuit, h, 1e-10, group_mode(log));
        solver.start({0.0, 1.0, 0.0});
        FullNewton reference(circuit, h);
        reference.start({0.0, 1.0, 0.0});
        for (int k = 1; k <= 3; ++k) {
            solver.step();
            reference.step();
            for (int i : {1, 2})
                EXPECT_NEAR(solver.volts()[i], reference.volts()[i], 1e-9) << "h " << h << " step " << k;
        }
        EXPECT_EQ(solver.relaxation().group_solves(), 3) << "h " << h;
        ASSERT_EQ(log.size(), 3u);
        const std::string head = "t = " + std::string(h == 1.0 ? "1" : "2") + " s: group Newton on 1 2 in ";
        EXPECT_EQ(log[0].substr(0, head.size()), head);
        EXPECT_NE(log[0].find(" iterations"), std::string::npos) << log[0];
    }
}

// First step of the gyrator at h = 1 s, where strict relaxation diverges
bool gyrator_steps(const RelaxOptions& options)
{
    const auto circuit = gyrator();
    Ita<double> solver(circuit, 1.0, 1e-10, options);
    solver.start({0.0, 1.0, 0.0});
    try {
        solver.step();
        return true;
    } catch (const NonConvergence&) {
        return false;
    }
}

TEST(Ita, GroupIterationLimitJustPast)
{
    // a linear group needs one Newton step and one more to see it stand
    std::vector<std::string> log;
    auto options = group_mode(log);
    options.group_iterations = 2;
    EXPECT_TRUE(gyrator_steps(options));
    options.group_iterations = 1;
    EXPECT_FALSE(gyrator_steps(options));
}

TEST(Ita, GroupSolveLimitJustPast)
{
    std::vector<std::string> log;
    auto options = group_mode(log);
    options.group_solves = 1;
    EXPECT_TRUE(gyrator_steps(options));
    options.group_solves = 0;
    EXPECT_FALSE(gyrator_steps(options));
}

TEST(Ita, GroupModeNeedsDoubles)
{
    const auto circuit = two_nodes<Rational>();
    RelaxOptions options;
    options.mode = Mode::group;
    EXPECT_THROW(Relaxation<Rational>(circuit, Rational(1, 100), options), isocsm::Error);
}

TEST(Ita, ChannelConnectedGroups)
{
    // inverter a into b, resistor b to c, capacitor c to d, source e driven by d
    Circuit<double> circuit;
    const int ground = circuit.add_fixed("0", [](const double&) { return 0.0; });
    const int supply = circuit.add_fixed("vdd", [](const double&) { return 1.8; });
    const int a = circuit.add_node("a");
    const int b = circuit.add_node("b");
    const int c = circuit.add_node("c");
    const int d = circuit.add_node("d");
    const int e = circuit.add_node("e");
    const Level1<double> device{200e-6, 0.5, 0.05};
    circuit.emplace<Mosfet<double>>(Channel::n, b, a, ground, device);
    circuit.emplace<Mosfet<double>>(Channel::p, b, a, supply, device);
    circuit.emplace<Conductance<double>>(b, c, 1e-3);
    circuit.emplace<Capacitor<double>>(c, d, 1e-15);
    circuit.emplace<Vccs<double>>(e, ground, d, ground, 1e-3);
    circuit.emplace<Conductance<double>>(a, ground, 1e-3);
    circuit.build();

    EXPECT_EQ(circuit.group_of(ground), -1);
    EXPECT_EQ(circuit.group_of(supply), -1);
    EXPECT_EQ(circuit.group(circuit.group_of(b)), (std::vector<int>{b, c}));
    EXPECT_EQ(circuit.group(circuit.group_of(a)), (std::vector<int>{a}));
    EXPECT_EQ(circuit.group(circuit.group_of(d)), (std::vector<int>{d}));
    EXPECT_EQ(circuit.group(circuit.group_of(e)), (std::vector<int>{e}));
}

TEST(Ita, ExactSolutionOfTheHandExample)
{
    // backward Euler solution (3/8, 1/8) of [[3, -1], [-1, 3]] v = (1, 0)
    const auto circuit = two_nodes<double>();
    const auto reference = full_newton(circuit, {0.0, 1.0, 0.0}, 1.0, 1);
    EXPECT_NEAR(reference.volts[1][1], 0.375, 1e-15);
    EXPECT_NEAR(reference.volts[1][2], 0.125, 1e-15);

    // tight relaxation reaches the same point
    const auto relaxed = ita(circuit, {0.0, 1.0, 0.0}, 1.0, 1, 1e-14);
    EXPECT_NEAR(relaxed.volts[1][1], 0.375, 1e-13);
    EXPECT_NEAR(relaxed.volts[1][2], 0.125, 1e-13);
}

TEST(Ita, LatentNodesAreNotEvaluated)
{
    const auto circuit = two_nodes<double>();
    Ita<double> solver(circuit, 1.0, 1e-6);
    solver.start({0.0, 0.0, 0.0});
    EXPECT_EQ(solver.step(), 2);
    EXPECT_EQ(solver.step(), 0);
    EXPECT_EQ(solver.step(), 0);
}

TEST(Ita, FloatingNodeHasInfiniteRho)
{
    Circuit<double> circuit;
    const int ground = circuit.add_fixed("0", [](const double&) { return 0.0; });
    const int a = circuit.add_node("a");
    const int b = circuit.add_node("b");
    circuit.emplace<Conductance<double>>(a, ground, 1.0);
    circuit.emplace<Vccs<double>>(b, ground, a, ground, 1.0);
    circuit.build();
    const std::vector<double> v(3, 0.0);
    EXPECT_TRUE(std::isinf(dominance(circuit, v, v, 1.0)));
}

// -----------------------------------------------------------------------------
// Largest value
// -----------------------------------------------------------------------------

TEST(Ita, PeakKeepsTheLargest)
{
    Peak rising;
    rising.offer(0.2, 1e-12);
    rising.offer(0.7, 2e-12);
    EXPECT_EQ(rising.value, 0.7);
    EXPECT_EQ(rising.time, 2e-12);

    Peak falling;
    falling.offer(0.7, 1e-12);
    falling.offer(0.2, 2e-12);
    EXPECT_EQ(falling.value, 0.7);
    EXPECT_EQ(falling.time, 1e-12);

    Peak tie;
    tie.offer(0.5, 1e-12);
    tie.offer(0.5, 2e-12);
    EXPECT_EQ(tie.time, 1e-12);

    Peak infinite;
    infinite.offer(0.5, 1e-12);
    infinite.offer(INFINITY, 2e-12);
    EXPECT_EQ(infinite.time, 2e-12);

    EXPECT_THROW(infinite.offer(NAN, 3e-12), isocsm::Error);
}

// -----------------------------------------------------------------------------
// Sparse reference
// -----------------------------------------------------------------------------

TEST(Ita, SparseAndDenseNewtonAgree)
{
    // RC ladder of 250 nodes driven by a step at its head
    Circuit<double> circuit;
    const int ground = circuit.add_fixed("0", [](const double&) { return 0.0; });
    const int source = circuit.add_fixed("in", [](const double& t) { return t > 0 ? 1.0 : 0.0; });
    int previous = source;
    for (int k = 0; k < 250; ++k) {
        const int node = circuit.add_node("n" + std::to_string(k));
        circuit.emplace<Conductance<double>>(previous, node, 1e-3);
        circuit.emplace<Capacitor<double>>(node, ground, 1e-15);
        previous = node;
    }
    circuit.build();

    const std::vector<double> v0(circuit.size(), 0.0);
    const auto sparse = full_newton(circuit, v0, 1e-12, 20);
    NewtonOptions dense;
    dense.dense_limit = 1000;
    const auto reference = full_newton(circuit, v0, 1e-12, 20, dense);
    const auto relaxed = ita(circuit, v0, 1e-12, 20, 1e-12);
    double worst = 0, worst_relaxed = 0;
    for (std::size_t k = 0; k < reference.volts.size(); ++k)
        for (int i : circuit.unknown()) {
            worst = std::max(worst, std::abs(sparse.volts[k][i] - reference.volts[k][i]));
            worst_relaxed = std::max(worst_relaxed, std::abs(relaxed.volts[k][i] - reference.volts[k][i]));
        }
    EXPECT_LT(worst, 1e-12);
    EXPECT_LT(worst_relaxed, 20e-12);
    EXPECT_GT(reference.volts.back()[2], 0.5);
}
