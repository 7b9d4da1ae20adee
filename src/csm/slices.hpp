// =============================================================================
// slices.hpp  Four-axis tables played in ngspice as table3D slices
// =============================================================================
#pragma once

#include <array>
#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

#include "csm/table.hpp"
#include "spice/spice.hpp"

namespace isocsm::csm {

// -----------------------------------------------------------------------------
// Slice files
// -----------------------------------------------------------------------------

// table3D data of a four-axis table at one index of its last axis. Axis 0
// runs along each row (table3D x), axis 1 down the rows (y) and axis 2 over
// the blocks (z). A table that is not four-axis, an index past the last axis
// or a value that is not finite is an Error.
std::string slice_text(const Table& table, std::size_t index);

// Reads table3D data back as a three-axis Table. Comment lines start with *,
// numbers are plain decimals split by spaces, and anything else is an Error.
// table3D itself reads a garbled number as 0 without a message, so every
// slice file is read back with this before a deck uses it.
Table read_slice(const std::string& text);

// Writes the slice and reads the file back. A value that does not come back
// bit for bit is an Error.
void write_slice(const Table& table, std::size_t index, const std::filesystem::path& file);

// -----------------------------------------------------------------------------
// Playback
// -----------------------------------------------------------------------------

// NAME_INDEX.table, the data file of one slice in the run folder
std::string slice_file_name(const std::string& name, std::size_t index);

// Writes every slice of the table into folder, returning the links a deck needs
std::vector<spice::Link> write_slices(const Table& table, const std::string& name,
                                      const std::filesystem::path& folder);

// SPICE lines that hold node output at the table's value at the voltages of
// nodes[0..3], divided by unit. Slice k is a table3D over nodes 0 to 2,
// weighted by the hat of point k on axis 3, which is exactly Table::value
// inside the grid. Outside it table3D holds its edge value on axes 0 to 2,
// while the hats extend axis 3 as Table does. A unit of 1e-15 plays a
// capacitance table in fF, which keeps the sum far above ngspice's vntol.
// name (lower case letters, digits and underscores after a letter) prefixes
// every instance, node, model and file.
std::string slice_lines(const Table& table, const std::string& name, const std::array<std::string, 4>& nodes,
                        const std::string& output, double unit = 1.0);

// Operating points of decks/table_slices.sp: the table at each point, in
// order, one row each. Slice files go to folder.
spice::Deck slice_deck(const Table& table, const std::vector<std::array<double, 4>>& points,
                       const std::filesystem::path& folder, double unit = 1.0);

// Table values from a result of slice_deck, times unit
std::vector<double> slice_values(const spice::Result& result, std::size_t points, double unit = 1.0);

}  // namespace isocsm::csm
