// =============================================================================
// setup.hpp  Cell, corner and kit files shared by every deck
// =============================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "spice/spice.hpp"

namespace isocsm::csm {

// Points an axis of the capacitance tables by their number of axes. The
// defaults are the coarsest grids at which the capacitance-grid study
// (doc/capacitance_grid.rst) found no transistor check of the CI sample
// newly past the CSM allowance and none already past it grown; other values
// serve that study.
struct CapacitanceGrid {
    std::size_t two = 7, three = 9, four = 5;
    std::size_t points(std::size_t dimensions) const;
};
CapacitanceGrid parse_capacitance_grid(const std::string& text);  // "16,13,7"
std::string capacitance_grid_text(const CapacitanceGrid& grid);

// One cell at one corner. Decks include model.pm and cell.sp and load
// bsimcmg.osdi by these names, linked into the run folder.
struct Setup {
    kit::KitPaths kit;
    std::string cell;
    std::string corner;                 // ss_0p63v_125c
    std::string process;                // tt, ff, ss
    double vdd = 0;                     // V
    double temp = 0;                    // C
    std::vector<std::string> ports;     // .subckt port order
    std::filesystem::path netlist_file; // edited netlist under the build folder
    spice::RunOptions run;
    CapacitanceGrid capacitance;
};

// Writes the edited netlist to build/netlists/CELL.sp under build_root
Setup make_setup(const kit::KitPaths& kit, const std::string& cell, const std::string& corner,
                 const std::string& process, double vdd, double temp,
                 const std::filesystem::path& build_root, const spice::RunOptions& run);

// Template values every deck uses: cell, corner, temp, vdd, ports
std::map<std::string, std::string> deck_values(const Setup& setup);

// model.pm, cell.sp and bsimcmg.osdi
std::vector<spice::Link> deck_links(const Setup& setup);

// Number as ngspice reads it, with enough digits to round-trip
std::string spice_number(double value);

}  // namespace isocsm::csm
