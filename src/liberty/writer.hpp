// =============================================================================
// writer.hpp  Liberty cell fragments and merged corner libraries
// =============================================================================
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "corner/corner.hpp"
#include "kit/header.hpp"
#include "timing/nldm.hpp"

namespace isocsm::liberty {

// One timing group of the output pin. rise holds cell_rise and rise_transition
// (output rising), fall holds cell_fall and fall_transition.
struct Timing {
    std::string related_pin;
    std::string timing_sense;   // positive_unate, negative_unate or non_unate
    std::string when;           // empty without a side state
    std::string sdf_cond;       // given exactly when `when` is
    timing::ArcTables rise, fall;
};

struct InputPin {
    std::string name;
    double capacitance = 0;       // F
    double rise_capacitance = 0;  // F
    double fall_capacitance = 0;  // F
};

struct OutputPin {
    std::string name;
    std::string function;         // Liberty expression, e.g. "(!A)"
    std::vector<Timing> timings;
};

struct Cell {
    std::string name;
    double area = 0;              // um^2
    std::vector<InputPin> inputs;
    OutputPin output;
};

// The cell group as text, in the header's time and load units. A table
// value or index that is not finite, or a negative transition, index or
// capacitance, is an Error and nothing is returned. A delay may be negative.
std::string cell_fragment(const Cell& cell, const kit::Header& header);

// Library header with its templates, then every fragment sorted by cell name.
// The text does not depend on the order of fragments. A repeated cell name is
// an Error.
std::string merge_library(const corner::Corner& corner, const kit::Header& header,
                          const std::vector<std::string>& fragments);

// merge_library written atomically to path
void write_library(const std::filesystem::path& path, const corner::Corner& corner, const kit::Header& header,
                   const std::vector<std::string>& fragments);

}  // namespace isocsm::liberty
