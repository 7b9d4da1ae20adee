// =============================================================================
// cost.hpp  Run-time figures of isocsm against the direct method
// =============================================================================
#pragma once

#include <string>
#include <vector>

namespace isocsm::verify {

// -----------------------------------------------------------------------------
// Stage times of a characterise run
// -----------------------------------------------------------------------------

// Wall times that characterise prints for a corner on standard error, as
// "CORNER: extraction X s, trajectory X s, timing X s (N points played),
// transistor checks X s, total X s"
struct StageTimes {
    double extraction = 0, trajectory = 0, timing = 0, checks = 0, total = 0;  // s
    long played = 0;  // NLDM points played in the timing stage
};

// Stage line of the corner in a log. A log without exactly one such line,
// or a line that does not parse, is an Error.
StageTimes stage_times(const std::string& log, const std::string& corner);

// -----------------------------------------------------------------------------
// Cost against the direct method
// -----------------------------------------------------------------------------

// Figures of one cell at one corner. wall is isocsm's whole run, grid the
// points of the written tables (one direct transient each) and direct the
// wall time of the direct sessions.
struct CostFigures {
    double rest = 0;               // s, wall less the four stages
    double over_direct = 0;        // wall / direct
    double playback_point = 0;     // s, timing / played
    double grid_point = 0;         // s, timing / grid
    double direct_point = 0;       // s, direct / grid
    double point_ratio = 0;        // playback_point / direct_point
    double fixed = 0;              // s, wall less timing
    double break_even = 0;         // grid points, 0 when there is none
    bool has_break_even = false;
};

// Break-even is the grid size at which fixed + grid_point x N equals
// direct_point x N; there is none when a grid point of isocsm costs at least
// one direct transient. A time that is not a positive finite number, a
// point count of zero, or stages that sum past the wall time is an Error.
CostFigures cost_figures(const StageTimes& stages, double wall, long grid, double direct);

// -----------------------------------------------------------------------------
// Goals
// -----------------------------------------------------------------------------

// A goal of the time budget: met when the figure is at most (or at least,
// or below) the target
struct Goal {
    enum class Sense { at_most, at_least, below };
    std::string name;
    double target = 0;
    Sense sense = Sense::at_most;
    bool met(double figure) const;  // a figure that is not finite is never met
    std::string target_text() const;
};

inline const Goal isocsm_over_direct{"isocsm over direct, same grid", 0.7, Goal::Sense::at_most};
inline const Goal playback_over_transient{"one playback point over one direct transient", 0.03,
                                          Goal::Sense::at_most};
inline const Goal transient_over_playback{"transistor transient over one playback", 150, Goal::Sense::at_least};
inline const Goal read_over_playback{"reading a model over one playback", 0.1, Goal::Sense::below};

// "met" or "not met"
std::string verdict(const Goal& goal, double figure);

}  // namespace isocsm::verify
