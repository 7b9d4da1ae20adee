// =============================================================================
// ita.hpp  Iterated timing analysis and the dominance ratio
// =============================================================================
#pragma once

#include <cmath>
#include <cstddef>
#include <functional>
#include <limits>
#include <string>
#include <utility>
#include <vector>

#include "base/error.hpp"
#include "base/text.hpp"
#include "ita/circuit.hpp"

namespace isocsm::ita {

template <class Scalar>
double to_double(const Scalar& x)
{
    return static_cast<double>(x);
}

// Default evaluation limit of one time point
inline long evaluation_limit(std::size_t unknown, long factor = 200)
{
    return factor * long(unknown > 0 ? unknown : 1);
}

// -----------------------------------------------------------------------------
// Relaxation at one time point
// -----------------------------------------------------------------------------

enum class Mode { strict, group };

struct RelaxOptions {
    long limit = 0;                 // evaluations a time point, 0 for 200 an unknown node
    Mode mode = Mode::strict;
    int group_iterations = 50;      // Newton iterations of one group solve
    double group_tolerance = 1e-12; // V, largest step of the last group iteration
    int group_solves = 10;          // group solves a time point
    std::function<void(const std::string&)> log;  // one line a group solve
};

template <class Scalar>
class Relaxation {
public:
    Relaxation(const Circuit<Scalar>& circuit, Scalar tau, RelaxOptions options);
    Relaxation(const Circuit<Scalar>& circuit, Scalar tau, long limit = 0);

    long limit() const { return limit_; }
    const Scalar& tau() const { return tau_; }
    long group_solves() const { return group_solves_; }
    long group_iterations() const { return group_iterations_; }

    void activate(int node) { active_[node] = !circuit_.fixed(node); }
    void activate_fanout(int node)
    {
        for (int j : circuit_.fanout(node))
            active_[j] = 1;
    }
    bool active(int node) const { return active_[node]; }

    // Relaxes the active nodes until the queue is empty, then clears the
    // active set. Returns the node evaluations.
    long relax_time_point(Scalar* v, const Scalar* vn, const Scalar& h, double time = 0);

private:
    void push(int node);
    int pop();
    void clear();
    void solve_group(Scalar* v, const Scalar* vn, const Scalar& h, double time);

    const Circuit<Scalar>& circuit_;
    Scalar tau_;
    RelaxOptions options_;
    long limit_;
    std::vector<char> active_, queued_;
    std::vector<int> queue_;
    std::size_t head_ = 0, tail_ = 0;
    Row<Scalar> row_;
    std::vector<Scalar> before_;
    long group_solves_ = 0, group_iterations_ = 0;
};

// -----------------------------------------------------------------------------
// Transient by ITA
// -----------------------------------------------------------------------------

template <class Scalar>
class Ita {
public:
    Ita(const Circuit<Scalar>& circuit, Scalar h, Scalar tau, long limit = 0)
        : circuit_(circuit), h_(h), relaxation_(circuit, tau, limit)
    {
    }
    Ita(const Circuit<Scalar>& circuit, Scalar h, Scalar tau, RelaxOptions options)
        : circuit_(circuit), h_(h), relaxation_(circuit, tau, std::move(options))
    {
    }

    // v0 holds every node, the fixed ones are overwritten
    void start(const std::vector<Scalar>& v0, Scalar t0 = Scalar(0))
    {
        if (v0.size() != circuit_.size())
            throw Error("initial state has " + std::to_string(v0.size()) + " nodes for " +
                        std::to_string(circuit_.size()));
        mark_ = t0;
        since_mark_ = 0;
        steps_ = 0;
        last_h_ = h_;
        v_ = v0;  // @line L1
        circuit_.apply_fixed(v_.data(), mark_);
        vn_ = v_;
        for (int i : circuit_.unknown())
            relaxation_.activate(i);
    }

    // One time point a fixed step after the last, returns its node evaluations
    long step()
    {
        ++since_mark_;
        return advance(h_);
    }

    // One time point at t, later than the last, with the step that reaches it
    long step_to(const Scalar& t)
    {
        if (!(t > time()))
            throw Error("time point " + seconds(to_double(t)) + " is not after " + seconds(to_double(time())));
        const Scalar h = t - time();
        mark_ = t;
        since_mark_ = 0;
        return advance(h);
    }

    // Fixed steps count from the last time set by step_to, so that a fixed
    // run keeps its points at exactly t0 + k h
    Scalar time() const { return mark_ + Scalar(since_mark_) * h_; }
    long steps() const { return steps_; }
    const Scalar& step_size() const { return h_; }
    const Scalar& last_step() const { return last_h_; }
    const std::vector<Scalar>& volts() const { return v_; }
    const std::vector<Scalar>& previous() const { return vn_; }
    const Relaxation<Scalar>& relaxation() const { return relaxation_; }

private:
    long advance(const Scalar& h)
    {
        using std::abs;
        ++steps_;  // @line L2
        last_h_ = h;
        const Scalar t = time();
        const Scalar& tau = relaxation_.tau();

        vn_ = v_;  // @line L3
        circuit_.apply_fixed(v_.data(), t);
        for (int i : circuit_.fixed_nodes())
            if (v_[i] != vn_[i])
                relaxation_.activate_fanout(i);
        circuit_.begin_step();

        const long evaluations = relaxation_.relax_time_point(v_.data(), vn_.data(), h, to_double(t));

        for (int i : circuit_.unknown())  // @line L10
            if (abs(v_[i] - vn_[i]) > tau)
                relaxation_.activate_fanout(i);
        return evaluations;
    }

    const Circuit<Scalar>& circuit_;
    Scalar h_;
    Relaxation<Scalar> relaxation_;
    std::vector<Scalar> v_, vn_;
    Scalar mark_{0};
    long since_mark_ = 0;
    long steps_ = 0;
    Scalar last_h_{0};
};

// Waveforms of every node at t = kh, k = 0 .. steps
template <class Scalar>
struct Waveforms {
    std::vector<Scalar> time;
    std::vector<std::vector<Scalar>> volts;
    long evaluations = 0;
};

template <class Scalar>
Waveforms<Scalar> ita(const Circuit<Scalar>& circuit, const std::vector<Scalar>& v0, Scalar h, long steps, Scalar tau,
                      long limit = 0)
{
    Ita<Scalar> solver(circuit, h, tau, limit);
    solver.start(v0);
    Waveforms<Scalar> out;
    out.time.push_back(solver.time());
    out.volts.push_back(solver.volts());
    for (long k = 0; k < steps; ++k) {
        out.evaluations += solver.step();
        out.time.push_back(solver.time());
        out.volts.push_back(solver.volts());
    }
    return out;  // @line L11
}

// -----------------------------------------------------------------------------
// Dominance ratio
// -----------------------------------------------------------------------------

// Largest over unknown i of sum_{j != i, j unknown} |J_ij| / J_ii. A node
// with J_ii <= 0 gives infinity, or an Error for a scalar without one.
template <class Scalar>
Scalar dominance(const Circuit<Scalar>& circuit, Row<Scalar>& row, const Scalar* v, const Scalar* vn, const Scalar& h)
{
    using std::abs;
    Scalar rho(0);
    for (int i : circuit.unknown()) {
        circuit.row(row, i, v, vn, h, true);
        if (!(row.diagonal > Scalar(0))) {
            if constexpr (std::numeric_limits<Scalar>::has_infinity)
                return std::numeric_limits<Scalar>::infinity();
            else
                throw Error("node " + circuit.name(i) + " has no positive self-derivative");
        }
        Scalar off(0);
        for (int j : row.touched())
            if (j != i && !circuit.fixed(j))
                off += abs(row.partial(j));
        const Scalar ratio = off / row.diagonal;
        if (ratio > rho)
            rho = ratio;
    }
    return rho;
}

template <class Scalar>
Scalar dominance(const Circuit<Scalar>& circuit, const std::vector<Scalar>& v, const std::vector<Scalar>& vn,
                 const Scalar& h)
{
    Row<Scalar> row;
    row.resize(circuit.size());
    return dominance(circuit, row, v.data(), vn.data(), h);
}

// Largest value offered and the time of its first occurrence
struct Peak {
    double value = 0;
    double time = 0;
    bool seen = false;

    void offer(double candidate, double at)
    {
        if (std::isnan(candidate))
            throw Error("dominance ratio is not a number");
        if (!seen || candidate > value) {
            value = candidate;
            time = at;
            seen = true;
        }
    }
};

}  // namespace isocsm::ita
