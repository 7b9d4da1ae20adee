// =============================================================================
// extract.hpp  CSM current and capacitance tables from ngspice
// =============================================================================
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "csm/model.hpp"
#include "csm/setup.hpp"
#include "csm/structure.hpp"
#include "spice/spice.hpp"

namespace isocsm::csm {

// One arc of a cell under one sensitising side state
struct ArcState {
    std::string input;                   // switching input pin
    std::string output;                  // output pin
    std::map<std::string, int> side;     // other input pins and their levels
    std::string label() const;           // C_A1B1 style, for titles and file names
};

// -----------------------------------------------------------------------------
// Table axes
// -----------------------------------------------------------------------------

// Kind of a table axis: the switching input, the output pin, an internal
// net that drives a gate, or a stack node
enum class AxisKind { input, output, stage, stack };
AxisKind axis_kind(const ArcState& arc, const Stage& stage, const std::string& name);
std::string kind_name(AxisKind kind);

// First and last point of a kind's axis in steps of VDD/30 from 0 V. Every
// kind holds the rails mid-interval: with a node's rail on a grid point the
// DC operating point of playback sat on the kink of the interpolation, and
// Newton did not converge for NAND2xp33_ASAP7_75t_R A and NAND3xp33 C. No
// span is narrower than -0.25 to 1.25 VDD, and the internal kinds are
// wider, set by the study of playback excursions (doc/ranges.rst).
constexpr int steps_per_vdd = 30;
struct Span {
    double low = 0, high = 0;
};
Span span_of(AxisKind kind);

// Current axis of a kind at a step of VDD/steps. steps other than 30 serve
// only the tests of the trajectory check.
std::vector<double> current_axis(double vdd, AxisKind kind, int steps = steps_per_vdd);

// Capacitance axis of grid.points(dimensions) points: in two and three
// dimensions uniform from -0.25 VDD to 1.25 VDD, with the ends of the kind's
// span added where that is wider, and in four dimensions uniform over the
// span. A uniform 3D axis over the wider span of a stack node moved the
// transition of NAND3xp33_ASAP7_75t_R C at ss_0p63v_m40c, 320 ps and
// 0.36 fF from 3.9% to 5.4% against transistors, so the inner points of two
// and three axes lie on the narrower span.
std::vector<double> capacitance_axis(double vdd, AxisKind kind, std::size_t dimensions,
                                     const CapacitanceGrid& grid = {});

constexpr double ac_frequency = 100e6;  // Hz

// One DC sweep of the current session: the axes of its tables, last
// fastest, and the CSM nodes held off the axes (others at 0 V). A component
// with stacks on both sides gives three sweeps, S_n with XP held at 0.95 VDD,
// S_p with XN held at 0.05 VDD and S_0 with both held, and its output current is
// S_n + S_p - S_0; every other component gives one sweep over its controls
// and nodes.
struct Sweep {
    std::size_t component = 0;
    std::vector<std::string> axes;
    std::map<std::string, double> held;  // V
};
std::vector<Sweep> sweeps_of(const ArcState& arc, const Stage& stage, double vdd);

// Nesting orders of the current session. Every order gives the same tables;
// order 0 steps the gate fastest.
constexpr std::size_t current_orders = 6;

// One ngspice session each. A sweep of more than three axes, or a stage of
// more than three CSM nodes, is an Error. options holds the .options lines
// of one attempt of the current session.
spice::Deck current_deck(const Setup& setup, const ArcState& arc, const Stage& stage,
                         int steps = steps_per_vdd, std::size_t order = 0, const std::string& options = "");

// Attempts of a current session, in turn: orders 0 to 5, each with gshunt
struct CurrentAttempt {
    std::size_t order = 0;
    std::string options;   // .options lines, empty for none
    std::string label;     // for the log, empty for the first attempt
};
std::vector<CurrentAttempt> current_attempts();
spice::Deck capacitance_deck(const Setup& setup, const ArcState& arc, const Stage& stage);

// Second attempt of a capacitance session whose operating points fail or
// whose matrix turns singular. Each AC run solves its operating point by
// Newton from ngspice's initial junction voltages, which solved every bias
// point of the sessions measured and took 0.6 to 0.9 of the time that gmin
// stepping from the start took, with capacitances within 1.1e-5 of the
// largest entry of each other (doc/capacitance_grid.rst). Earlier decks
// without gshunt drew singular-matrix warnings from that start on forced
// stack nodes, so a session that shows one goes straight to gmin stepping.
inline const std::string capacitance_retry = ".options noopiter";

// Model from the two results, which must come from the decks above, the
// current deck of the given steps and order
Model assemble(const Setup& setup, const ArcState& arc, const Stage& stage,
               const spice::Result& currents, const spice::Result& capacitances,
               int steps = steps_per_vdd, std::size_t order = 0);

// Current session with setup.run. A session whose log holds a singular-matrix
// warning, or a sweep point where ngspice fell back to its transient
// operating point, fails by the success rule and is left in the cache's
// failed folder; log (when given) receives a line naming the failure, and
// the next attempt with a deck of its own is run. Any other failure is
// thrown, and so is the last failure once every attempt has failed.
struct Currents {
    spice::Result result;
    std::size_t order = 0;
    std::string label;     // attempt that served, empty for the first
};
Currents run_currents(const Setup& setup, const ArcState& arc, const Stage& stage,
                      const std::function<void(const std::string&)>& log);

// Both sessions run with setup.run, then assemble
Model extract(const Setup& setup, const ArcState& arc, const Stage& stage);

// Deck of one arc from a template in decks/: the values every deck uses,
// the arc label and the given values, the kit links, and rows x columns
// numbers in result.txt. The title is the template's stem, the cell, the
// corner, the arc and the suffix.
spice::Deck arc_deck(const std::string& template_name, const Setup& setup, const ArcState& arc,
                     const std::map<std::string, std::string>& values, std::size_t rows, std::size_t columns,
                     const std::string& suffix = "");

// Second attempt of a transistor-level deck whose operating point fails or
// whose matrix turns singular. At -40 C the kit's parasitic netlists hold
// 1e-5 ohm resistors, and the default relative pivot threshold of 1e-3
// picks an unstable pivot in that ill-conditioned matrix: BUFx4_ASAP7_75t_L
// with A low and XOR2xp5_ASAP7_75t_R with A and B high diverged to NaN at
// ss_0p63v_m40c, and pivoting on the largest entry solved both. It is not
// the first attempt because on its own it fails other states
// (XOR2xp5_ASAP7_75t_R with A and B low at ss_0p63v_m40c, which the first
// attempt solves), and no setting solved every state (reports/pivot_screen.txt).
// itl1 = 1000, which the sign-off configurations set, is not used here:
// it drew singular-matrix warnings on INVx1_ASAP7_75t_SL A falling at
// tt_0p70v_25c where the default solved it.
inline const std::string pivot_retry = ".options pivrel=1";

// Third attempt where pivrel=1 fails too: ngspice's KLU solver with 1000
// operating-point iterations. In the release run's first pass at
// ss_0p63v_m40c, 14 transistor and start decks failed their first
// attempt; pivrel=1 solved 9 and left AOI22xp5_ASAP7_75t_R,
// OAI21xp5_ASAP7_75t_R, MAJIxp5_ASAP7_75t_R and BUFx4_ASAP7_75t_R and _SL
// out, and this line solved all 14, within 0.66 mV of pivrel=1 on the 9
// that both solved. It is not the second attempt because it fails 38
// decks of BUFx4_ASAP7_75t_L and XOR2xp5_ASAP7_75t_R (37 at ss_0p63v_m40c,
// one at tt_0p70v_25c) that pivrel=1 solves.
inline const std::string pivot_third = ".options klu itl1=1000";

// Source names used in the decks
std::string input_source();                       // vin
std::string node_source(const std::string& node); // vn_Y

// Side inputs held at their rails
std::string side_lines(const Setup& setup, const ArcState& arc);

// Source lines: the input at in_volts, side inputs at their rails, and every
// CSM node forced at its voltage (the output at its port, internal nodes at
// the raw node of the driving drain)
std::string source_lines(const Setup& setup, const ArcState& arc, const Stage& stage,
                         double in_volts, const std::vector<double>& node_volts, bool ac);

}  // namespace isocsm::csm
