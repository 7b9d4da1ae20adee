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

// The step grows by growth a time point up to max_step while every unknown
// node is latent and the input is flat, and falls back to step at the first
// node that moves. max_step equal to step keeps the fixed grid t0 + k step.
struct PlayOptions {
    double step = 0.1e-12;          // s, backward Euler, wherever a node moves
    double max_step = 5e-12;        // s, longest step of a latent stretch
    double growth = 2;              // step factor a latent time point
    long step_limit = 200000;       // steps, a count
    double settle_time = 20e-12;    // s within settle_band after the last input event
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
    long steps = 0;
    long grown_steps = 0;                              // steps longer than the base step
    double grown_motion = 0;                           // V, largest node change over a grown step
    std::vector<std::string> log;                      // a line a group solve
};

// Plays the model with its input driven by the waveform and a linear
// capacitor of load farads on the output. The run starts at the waveform's
// first time, with the nodes at the DC operating point of its first value.
// With step growth a time point lands on every time of the waveform, and a
// step of the waveform is entered by one base step, as on the fixed grid.
// A converged point with a node outside its table's range is an Error naming
// node, voltage and time.
PlayResult play(const csm::Model& model, const Pwl& input, double load, const PlayOptions& options = {});

}  // namespace isocsm::ita
