// =============================================================================
// newton.cpp  Full-Newton reference and DC operating point
// =============================================================================
#include "ita/newton.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>

#include <Eigen/Dense>
#include <Eigen/Sparse>
#include <Eigen/SparseLU>

#include "base/error.hpp"
#include "base/text.hpp"

namespace isocsm::ita {

// -----------------------------------------------------------------------------
// Linear solve
// -----------------------------------------------------------------------------

struct Newton::Solver {
    bool dense = true;
    Eigen::MatrixXd matrix;
    Eigen::PartialPivLU<Eigen::MatrixXd> lu;
    std::vector<Eigen::Triplet<double>> triplets;
    Eigen::SparseMatrix<double> sparse;
    Eigen::SparseLU<Eigen::SparseMatrix<double>> sparse_lu;
    Eigen::VectorXd rhs, step;

    void reset(int m)
    {
        if (dense)
            matrix.setZero(m, m);
        else
            triplets.clear();
        rhs.setZero(m);
    }

    void add(int r, int c, double x)
    {
        if (dense)
            matrix(r, c) += x;
        else
            triplets.emplace_back(r, c, x);
    }

    bool solve()
    {
        if (dense) {
            // PartialPivLU passes over a zero pivot without a word, so it is looked for here
            lu.compute(matrix);
            if ((lu.matrixLU().diagonal().array() == 0.0).any())
                return false;
            step = lu.solve(rhs);
        } else {
            sparse.setFromTriplets(triplets.begin(), triplets.end());
            sparse_lu.compute(sparse);
            if (sparse_lu.info() != Eigen::Success)
                return false;
            step = sparse_lu.solve(rhs);
        }
        return step.allFinite();
    }
};

Newton::Newton(const Circuit<double>& circuit, NewtonOptions options) : Newton(circuit, circuit.unknown(), options) {}

Newton::Newton(const Circuit<double>& circuit, std::vector<int> nodes, NewtonOptions options)
    : circuit_(circuit), options_(options), nodes_(std::move(nodes)), solver_(std::make_unique<Solver>())
{
    if (!circuit.built())
        throw Error("circuit is not built");
    index_.assign(circuit.size(), -1);
    int m = 0;
    for (int i : nodes_) {
        if (i < 0 || std::size_t(i) >= circuit.size() || circuit.fixed(i) || index_[i] >= 0)
            throw Error("Newton node " + std::to_string(i) + " is not an unknown node listed once");
        index_[i] = m++;
    }
    row_.resize(circuit.size());
    solver_->dense = m <= options_.dense_limit;
    if (solver_->dense)
        solver_->matrix.resize(m, m);
    else {
        solver_->sparse.resize(m, m);
        solver_->triplets.reserve(std::size_t(m) * 8);
    }
    solver_->rhs.resize(m);
}

Newton::~Newton() = default;

int Newton::solve(double* v, const double* vn, double h, bool dc, double time)
{
    const int m = int(nodes_.size());
    if (m == 0)
        return 0;

    for (int iteration = 1; iteration <= options_.iterations; ++iteration) {
        solver_->reset(m);
        for (int r = 0; r < m; ++r) {
            circuit_.row(row_, nodes_[r], v, vn, h, true, dc);
            solver_->rhs[r] = -row_.residual;
            for (int j : row_.touched())
                if (index_[j] >= 0)
                    solver_->add(r, index_[j], row_.partial(j));
        }
        if (!solver_->solve())
            throw NonConvergence("Newton matrix is singular at t = " + seconds(time));

        const double largest = solver_->step.cwiseAbs().maxCoeff();
        const double scale =
            options_.step_limit > 0 && largest > options_.step_limit ? options_.step_limit / largest : 1.0;
        for (int r = 0; r < m; ++r)
            v[nodes_[r]] += scale * solver_->step[r];
        if (largest <= options_.tolerance)
            return iteration;
    }
    throw NonConvergence("Newton did not converge in " + std::to_string(options_.iterations) +
                         " iterations at t = " + seconds(time));
}

// -----------------------------------------------------------------------------
// Transient
// -----------------------------------------------------------------------------

FullNewton::FullNewton(const Circuit<double>& circuit, double h, NewtonOptions options)
    : circuit_(circuit), h_(h), newton_(circuit, options)
{
}

void FullNewton::start(const std::vector<double>& v0, double t0)
{
    if (v0.size() != circuit_.size())
        throw Error("initial state has " + std::to_string(v0.size()) + " nodes for " +
                    std::to_string(circuit_.size()));
    mark_ = t0;
    since_mark_ = 0;
    time_ = t0;
    last_h_ = h_;
    steps_ = 0;
    v_ = v0;
    circuit_.apply_fixed(v_.data(), mark_);
    vn_ = v_;
}

// Fixed steps count from the last time set by step_to, so that a fixed run
// keeps its points at exactly t0 + k h
long FullNewton::step()
{
    ++since_mark_;
    return advance(mark_ + double(since_mark_) * h_, h_);
}

long FullNewton::step_to(double t)
{
    if (!(t > time_))
        throw Error("time point " + seconds(t) + " is not after " + seconds(time_));
    const double h = t - time_;
    mark_ = t;
    since_mark_ = 0;
    return advance(t, h);
}

long FullNewton::advance(double t, double h)
{
    ++steps_;
    time_ = t;
    last_h_ = h;
    vn_ = v_;
    circuit_.apply_fixed(v_.data(), t);
    circuit_.begin_step();
    return newton_.solve(v_.data(), vn_.data(), h, false, t);
}

Waveforms<double> full_newton(const Circuit<double>& circuit, const std::vector<double>& v0, double h, long steps,
                              NewtonOptions options)
{
    FullNewton solver(circuit, h, options);
    solver.start(v0);
    Waveforms<double> out;
    out.time.push_back(solver.time());
    out.volts.push_back(solver.volts());
    for (long k = 0; k < steps; ++k) {
        out.evaluations += solver.step() * long(circuit.unknown().size());
        out.time.push_back(solver.time());
        out.volts.push_back(solver.volts());
    }
    return out;
}

// -----------------------------------------------------------------------------
// DC operating point
// -----------------------------------------------------------------------------

int dc_operating_point(const Circuit<double>& circuit, std::vector<double>& v, double time, double step_limit,
                       int iterations)
{
    if (v.size() != circuit.size())
        throw Error("DC start has " + std::to_string(v.size()) + " nodes for " + std::to_string(circuit.size()));
    NewtonOptions options;
    options.iterations = iterations;
    options.step_limit = step_limit;
    Newton newton(circuit, options);
    circuit.apply_fixed(v.data(), time);
    circuit.begin_step();
    try {
        return newton.solve(v.data(), v.data(), 1.0, true, time);
    } catch (const NonConvergence& error) {
        throw NonConvergence(std::string("DC operating point: ") + error.what());
    }
}

}  // namespace isocsm::ita
