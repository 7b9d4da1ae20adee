// =============================================================================
// newton.hpp  Full-Newton reference and DC operating point
// =============================================================================
#pragma once

#include <memory>
#include <vector>

#include "ita/circuit.hpp"
#include "ita/ita.hpp"

namespace isocsm::ita {

struct NewtonOptions {
    double tolerance = 1e-12;  // V, largest step of the last iteration
    int iterations = 50;
    double step_limit = 0;     // V, largest step of one iteration, 0 for none
    int dense_limit = 200;     // unknowns solved by dense LU, SparseLU above
};

// All unknown nodes of one time point at once. Shares the element code with
// the relaxation.
class Newton {
public:
    Newton(const Circuit<double>& circuit, NewtonOptions options = {});

    // The equations of these unknown nodes alone, every other node held
    Newton(const Circuit<double>& circuit, std::vector<int> nodes, NewtonOptions options = {});
    ~Newton();

    // Solves F(v) = 0 in place from the start in v. dc leaves the reactive
    // elements out. Returns the iterations, NonConvergence past the limit.
    int solve(double* v, const double* vn, double h, bool dc = false, double time = 0);

private:
    struct Solver;
    const Circuit<double>& circuit_;
    NewtonOptions options_;
    std::vector<int> nodes_;
    std::vector<int> index_;
    Row<double> row_;
    std::unique_ptr<Solver> solver_;
};

// Backward Euler transient with full Newton at every time point
class FullNewton {
public:
    FullNewton(const Circuit<double>& circuit, double h, NewtonOptions options = {});

    void start(const std::vector<double>& v0, double t0 = 0);

    // One time point, returns its Newton iterations
    long step();

    // One time point at t, later than the last, with the step that reaches it
    long step_to(double t);

    double time() const { return time_; }
    long steps() const { return steps_; }
    double step_size() const { return h_; }
    double last_step() const { return last_h_; }
    const std::vector<double>& volts() const { return v_; }
    const std::vector<double>& previous() const { return vn_; }

private:
    long advance(double t, double h);

    const Circuit<double>& circuit_;
    double h_;
    Newton newton_;
    std::vector<double> v_, vn_;
    double mark_ = 0;
    long since_mark_ = 0;
    double time_ = 0;
    double last_h_ = 0;
    long steps_ = 0;
};

Waveforms<double> full_newton(const Circuit<double>& circuit, const std::vector<double>& v0, double h, long steps,
                              NewtonOptions options = {});

// DC operating point on the resistive elements alone, fixed nodes at time,
// from the start in v. Steps are limited to step_limit volts.
int dc_operating_point(const Circuit<double>& circuit, std::vector<double>& v, double time, double step_limit,
                       int iterations = 200);

}  // namespace isocsm::ita
