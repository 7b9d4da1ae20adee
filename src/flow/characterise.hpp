// =============================================================================
// characterise.hpp  Cells at one corner, from netlist to Liberty
// =============================================================================
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "corner/corner.hpp"
#include "flow/progress.hpp"
#include "kit/header.hpp"
#include "verify/compare.hpp"

namespace isocsm::flow {

// A corner as a configuration names it, before the range checks
struct CornerRequest {
    std::string name;       // as given, compared with the derived name
    std::string process;
    double vdd = 0;
    double temp = 0;
    bool against_kit = false;
};

// Corners of a signoff configuration and the files it includes. A corner
// whose `lib` lies under build/check/ is a kit check.
std::vector<CornerRequest> corners_of_config(const std::filesystem::path& root, const std::filesystem::path& config);

// Arc bound of the transistor checks from arc_error_pct and arc_error_ps in
// the [limits] of a signoff configuration and the files it includes, the
// smallest value of each over the files. A missing key or a value that is
// not a positive number is an Error.
verify::ArcBound arc_bound_of_config(const std::filesystem::path& root, const std::filesystem::path& config);

// Cells of a signoff configuration's [library] that the flow characterises:
// those of a kind in cells/cells.toml. A kind that cells.toml names in
// [phase2] kinds is skipped and put in skipped; any other cell is an Error,
// as is a configuration without [library] cells.
std::vector<std::string> cells_of_config(const std::filesystem::path& root, const std::filesystem::path& config,
                                         std::vector<std::string>& skipped);

// Embedded defaults: cells/corners.toml and the [default] cells of cells/cells.toml
std::vector<CornerRequest> default_corners(const std::filesystem::path& root);
std::vector<std::string> default_cells(const std::filesystem::path& root);

// Slowest input and lightest load of a kit grid, where every model is
// checked along its trajectory; an empty grid is an Error
struct GridPoint {
    double slew = 0;
    double load = 0;
};
GridPoint slowest_lightest(const kit::Grid& grid);

struct Options {
    std::filesystem::path root;      // project root
    std::string config = "default";  // record name of the configuration
    std::vector<std::string> cells;
    int jobs = 1;
    verify::ArcBound arc_bound;      // from the configuration, never a default
    csm::CapacitanceGrid capacitance;  // points an axis of the capacitance tables

    // Listing run (isocsm decks): every deck that is not cached is written
    // to a folder of its own here and not run; no record, report or
    // library is written
    std::filesystem::path list_into;
};

// What a characterisation of one corner did, written to
// build/verify/run_CORNER.json for the release report
struct CellSummary {
    std::string name;
    bool written = false;
    std::string quote;   // of its miss, empty where written
};
struct RunSummary {
    std::string config, corner;
    int jobs = 0;
    Stages stages;
    long decks_run = 0, decks_cached = 0, decks_failed = 0;
    double ngspice_seconds = 0;   // summed over workers
    long ngspice_peak_kb = 0;     // largest resident set of one ngspice run
    long isocsm_peak_kb = 0;      // resident set of the isocsm process so far, every worker
    double wall_seconds = 0;
    double extraction_seconds = 0;
    long points_played = 0;
    std::vector<CellSummary> cells;
};
void write_summary(const std::filesystem::path& path, const RunSummary& summary);

// Characterises every cell at the corner and writes its library. The cells
// replace the rows of the configuration at the corner in
// build/attempted.txt. A cell whose extraction, trajectory check, timing or
// refinement fails is left out and listed with its quote and reason in
// build/misses.txt, whose rows of the configuration at the corner are
// replaced. Returns the number of cells left out.
int characterise(const corner::Corner& corner, const Options& options);

}  // namespace isocsm::flow
