// =============================================================================
// playback.hpp  CSM playback in the ITA solver
// =============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "csm/model.hpp"

namespace isocsm::ita {

// Piecewise-linear waveform of a fixed node, held at its ends. Two equal
// times make a step, which takes the later value from that time on.
struct Pwl {
    std::vector<double> time;   // s, never decreasing
    std::vector<double> volts;  // V
    double at(double t) const;
};

struct PlayOptions {
    double step = 0.1e-12;          // s, backward Euler
    long step_limit = 200000;       // steps, a count
    int settle_steps = 200;         // steps within settle_band after the last input event
    double settle_band = 1e-3;      // share of VDD
    double tau = 1e-9;              // V, relaxation tolerance
    int evaluation_factor = 200;    // evaluation limit = factor x unknown nodes
    bool strict = false;            // NonConvergence at the limit instead of group Newton
    bool reference = false;         // full Newton on every time point instead of ITA
};

struct PlayResult {
    std::vector<double> time;                          // s
    std::map<std::string, std::vector<double>> volts;  // every CSM node and the input
    double rho_max = 0;
    double rho_time = 0;                               // s
    long evaluations = 0;                              // node evaluations, Newton rows included
    long group_solves = 0;
    std::vector<std::string> log;                      // a line a group solve
};

// Plays the model with its input driven by the waveform and a linear
// capacitor of load farads on the output. The run starts at the waveform's
// first time, with the nodes at the DC operating point of its first value.
// A converged point with a node outside its table's range is an Error naming
// node, voltage and time.
PlayResult play(const csm::Model& model, const Pwl& input, double load, const PlayOptions& options = {});

}  // namespace isocsm::ita
