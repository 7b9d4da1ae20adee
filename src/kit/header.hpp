// =============================================================================
// header.hpp  Header values, grids and shipped corners of the kit
// =============================================================================
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "kit/liberty_reader.hpp"

namespace isocsm::kit {

struct Header {
    double nom_voltage = 0;
    double input_threshold_rise = 0, input_threshold_fall = 0;     // percent
    double output_threshold_rise = 0, output_threshold_fall = 0;   // percent
    double slew_lower_rise = 0, slew_lower_fall = 0;               // percent
    double slew_upper_rise = 0, slew_upper_fall = 0;               // percent
    double slew_derate = 0;
    std::string time_unit, voltage_unit, current_unit;
    std::string pulling_resistance_unit, leakage_power_unit;
    std::string capacitive_load_unit;  // e.g. "1,ff"
    double time_scale = 0;             // seconds per time unit (1e-12 for 1ps)
    double capacitance_scale = 0;      // farads per load unit (1e-15 for 1,ff)
};

// Every value must be present; a missing one is an Error with file and line.
Header read_header(const Group& library);

// Kit NLDM file of a cell kind at a process: family token (SIMPLE, INVBUF, AO,
// OA, SEQ) from cells.toml, threshold token from the flavour.
std::filesystem::path kit_library(const KitPaths& kit, const std::string& family,
                                  const std::string& flavour, const std::string& process);

struct Grid {
    std::vector<double> slews;  // index_1, time units
    std::vector<double> loads;  // index_2, capacitance units
};

// index_1 and index_2 of the kit cell's own cell_rise group for the arc from
// related_pin, overriding its template. A template whose variables are not
// input_net_transition and total_output_net_capacitance is an Error.
Grid kit_grid(const Group& library, const std::string& cell, const std::string& related_pin);

// The cell's output function as the kit states it, for comparison only
std::string kit_function(const Group& library, const std::string& cell, const std::string& output_pin);

struct ShippedCorner {
    std::string process;  // tt, ff or ss, from the file name
    double vdd = 0;       // default operating conditions
    double temp = 0;
    std::filesystem::path file;
};

// Every .lib and .lib.gz in the NLDM folder, symbolic links included, one
// entry per distinct triple with the first file name in sorted order. A
// folder without any is an Error.
std::vector<ShippedCorner> shipped_corners(const KitPaths& kit);

}  // namespace isocsm::kit
