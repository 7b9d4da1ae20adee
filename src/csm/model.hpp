// =============================================================================
// model.hpp  Current-source model of one arc and side state
// =============================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json_fwd.hpp>

#include "csm/table.hpp"

namespace isocsm::csm {

// Current that the cell drives into one CSM node, as a table over the
// voltages of its controls. controls name the switching input pin or CSM
// nodes, in table axis order.
struct CurrentTable {
    std::string node;
    std::vector<std::string> controls;
    Table table;  // amperes over volts
};

struct Model {
    std::string cell;                      // NAND3xp33_ASAP7_75t_R
    std::string corner;                    // ss_0p63v_125c
    double vdd = 0;                        // V
    std::string input;                     // switching input pin
    std::string output;                    // output pin, always the last CSM node
    std::map<std::string, int> side_state; // other input pins and their levels
    std::vector<std::string> nodes;        // CSM nodes, internal first, output last

    // Current tables. The output current may be a sum of several tables
    // (pull-up and pull-down parts of a two-sided model, with a weight each).
    struct Term {
        CurrentTable current;
        double weight = 1;
    };
    std::vector<Term> currents;

    // Capacitance matrix over cap_axes = {input, nodes...}: entry [k][j] is
    // C_kj, a table over the voltages of cap_axes. C_kj = -Im(I_k)/omega with
    // a unit AC source on j, so C_kk > 0 and a coupling capacitor gives a
    // negative off-diagonal entry. Miller capacitance is -C_{output,input}.
    std::vector<std::string> cap_axes;
    std::vector<std::vector<Table>> capacitance;

    // Hashes of the ngspice runs that filled the tables
    std::vector<std::string> runs;
};

// -----------------------------------------------------------------------------
// Model files
// -----------------------------------------------------------------------------
// A file holds an 8-byte magic, the header's length in bytes as a 64-bit
// little-endian integer, a CBOR header and then one block of little-endian
// float64 values a table, in header order. Axes are in the header. Each table
// gives its block's byte offset, counted from the end of the header, and its
// length in values.
void save_model(const Model& model, const std::filesystem::path& path);
Model load_model(const std::filesystem::path& path);

// JSON view: every field of the header, with each table's values beside its
// offset and length
nlohmann::json model_json(const Model& model);
Model model_from_json(const nlohmann::json& view);

}  // namespace isocsm::csm
