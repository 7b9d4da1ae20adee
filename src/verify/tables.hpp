// =============================================================================
// tables.hpp  Liberty timing tables and their differences
// =============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/header.hpp"
#include "kit/liberty_reader.hpp"
#include "timing/nldm.hpp"

namespace isocsm::verify {

// -----------------------------------------------------------------------------
// Timing groups of a written library
// -----------------------------------------------------------------------------

// One timing group of an output pin, with its four tables in seconds over
// seconds and farads, keyed cell_rise, rise_transition, cell_fall and
// fall_transition
struct TimingGroup {
    std::string related_pin;
    std::string when;          // empty for the group without `when`
    std::string timing_sense;
    std::map<std::string, timing::Table2> tables;
    std::string label() const; // A, or A@B&!C
};

// Every timing group of the cell's output pins. A group without one of the
// four tables, a table whose values do not fill its index_1 x index_2 grid,
// or a cell without timing groups is an Error with file and line.
std::vector<TimingGroup> timing_groups_of(const kit::Group& library, const std::string& cell,
                                          const kit::Header& header);

// Output pin of the cell; a cell with no output pin or several is an Error
std::string output_pin_of(const kit::Group& library, const std::string& cell);

// -----------------------------------------------------------------------------
// Differences
// -----------------------------------------------------------------------------

// Differences of value - reference over every entry of the tables given,
// pooled. The medians are of the magnitudes, the worst entries keep their
// sign and are taken separately in percent of the reference and in seconds.
struct TableDifference {
    std::size_t entries = 0;
    double median_percent = 0;
    double median_seconds = 0;
    double worst_percent = 0;
    double worst_seconds = 0;
    std::string worst_percent_at;  // table name, slew and load
    std::string worst_seconds_at;
};

// Both sets must hold the same table names, and each pair the same index
// values, within 1e-9 of each value. A missing table, another shape, an
// empty or non-finite table, or a reference entry of zero is an Error.
TableDifference table_difference(const std::map<std::string, timing::Table2>& values,
                                 const std::map<std::string, timing::Table2>& reference);

// Median of a non-empty list; an empty list is an Error
double median_of(std::vector<double> values);

}  // namespace isocsm::verify
