// =============================================================================
// transient.hpp  Transistor-level transients and forced operating points
// =============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "csm/extract.hpp"
#include "csm/model.hpp"

namespace isocsm::csm {

// Rail-to-rail input ramp
struct Edge {
    bool rising = true;
    double start = 0;     // s
    double duration = 0;  // s, 0% to 100%
};

struct Waveforms {
    std::vector<double> time;                          // s, uniform
    std::map<std::string, std::vector<double>> volts;  // input pin, CSM nodes
};

// Transient of the cell with the edge on arc.input and a capacitor of load
// farads on the output, sampled every step seconds up to stop. Records the
// input, the output and the internal CSM nodes of the stage.
spice::Deck transient_deck(const Setup& setup, const ArcState& arc, const Stage& stage, const Edge& edge,
                           double load, double stop, double step);
Waveforms read_waveforms(const spice::Result& result, const ArcState& arc, const Stage& stage);

// Start of a transient with the input at its starting level into load: the
// first two rows are a 1 ps transient at ngspice's default current tolerance
// (t = 0 and 1 ps), the third the operating point at 0.01 pA, whose first
// column is not a time. Each row holds the voltage of every CSM node.
spice::Deck start_deck(const Setup& setup, const ArcState& arc, const Stage& stage, bool input_high, double load);

// Largest difference between the transient's start and the operating point
// of a start deck, and its node
struct StartSpread {
    double volts = 0;
    std::string node;
};
StartSpread start_spread(const spice::Result& result, const Stage& stage);

// Operating points with the input and the CSM nodes forced; each point holds
// the input voltage followed by one voltage for each CSM node. The result
// holds the forced currents, one row a point, one column a CSM node.
spice::Deck forced_deck(const Setup& setup, const ArcState& arc, const Stage& stage,
                        const std::vector<std::vector<double>>& points);

// -----------------------------------------------------------------------------
// Trajectory check
// -----------------------------------------------------------------------------

constexpr std::size_t trajectory_instants = 20;
constexpr double trajectory_bound = 0.05;  // share of the largest forced current

struct TrajectoryReport {
    double worst = 0;          // A, largest |model - forced| current
    double largest = 0;        // A, largest |forced| current of the run
    double worst_time = 0;     // s
    std::string worst_node;
    bool pass() const { return worst <= trajectory_bound * largest; }
    std::string describe() const;

    // Worst error as a share of the largest current, as "trajectory error
    // 6.21% (3.40 uA) of the largest current"
    std::string quote() const;
};

// Instants evenly spread from the input's start to the output's settling
// within 2% of the swing, and the forced points at those instants
std::vector<double> instants_of(const Waveforms& waves, const ArcState& arc, const Edge& edge, double vdd);
std::vector<std::vector<double>> points_at(const Waveforms& waves, const ArcState& arc, const Stage& stage,
                                           const std::vector<double>& instants);

// Model currents against the forced currents; a largest current of zero or a
// row count that does not match is an Error
TrajectoryReport compare_trajectory(const Model& model, const std::vector<std::vector<double>>& points,
                                    const spice::Result& forced, const std::vector<double>& instants);

// Transient at the edge into load, forced points at the instants, and the
// comparison; runs with setup.run
TrajectoryReport check_trajectory(const Setup& setup, const ArcState& arc, const Stage& stage, const Model& model,
                                  const Edge& edge, double load);

// Model current into node at the given voltages of (input, nodes...)
double model_current(const Model& model, const std::string& node, const std::vector<double>& volts);

}  // namespace isocsm::csm
