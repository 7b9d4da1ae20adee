// =============================================================================
// chain.hpp  Solver checks on the level-1 inverter chain
// =============================================================================
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "spice/spice.hpp"
#include "verify/traces.hpp"

namespace isocsm::verify {

struct ChainOptions {
    std::filesystem::path circuit;   // SPICE subset file of the chain
    double step = 1e-12;             // s, fixed step and ngspice's largest
    long steps = 600;
    double level = 0.9;              // V, crossing level
    std::vector<double> taus{1e-6, 1e-8};
    spice::RunOptions run;
};

struct ItaFigures {
    double tau = 0;
    Worst difference;                // V, against full Newton on the fixed step
    Worst crossing;                  // s
    long evaluations = 0;
};

struct ChainFigures {
    std::vector<std::string> outputs;
    long ngspice_points = 0;
    Worst ngspice_step;              // s
    Worst grid;                      // V, fixed-step full Newton against ngspice on the grid
    Worst grid_crossing;             // s
    Worst steps;                     // V, full Newton on ngspice's time points against ngspice
    Worst steps_crossing;            // s
    long newton_iterations = 0;      // fixed step
    std::vector<ItaFigures> ita;

    // first crossings of each output, for the record
    std::vector<double> newton_crossings, ngspice_crossings;
    std::vector<std::vector<double>> ita_crossings;
};

// Bounds of the chain checks
struct ChainBounds {
    double grid = 1e-3;              // V
    double grid_crossing = 0.05e-12; // s
    double steps = 0.2e-3;           // V
    double steps_crossing = 0.02e-12;
    double ngspice_step = 1e-12;     // s
    double ita_taus = 20;            // largest difference over tau
    double ita_crossing = 1e-14;     // s
};

// ngspice deck of the chain with method=gear maxord=1 (backward Euler)
spice::Deck chain_deck(const ChainOptions& options, const std::vector<std::string>& outputs);

// Runs ngspice, full Newton on the fixed step and on ngspice's time points,
// and ITA at every tau, all from one DC operating point
ChainFigures run_chain(const ChainOptions& options);

// A line for every bound missed, empty when all hold. A crossing error past
// 2 ps says so, which is how the one-sweep fault shows.
std::vector<std::string> chain_misses(const ChainFigures& figures, const ChainBounds& bounds = {});

// Figures as "name = number" lines, then the crossings of each output
std::string chain_report(const ChainFigures& figures);

}  // namespace isocsm::verify
