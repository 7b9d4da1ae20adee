// =============================================================================
// writer.cpp  Liberty cell fragments and merged corner libraries
// =============================================================================
#include "liberty/writer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <regex>
#include <set>
#include <utility>

#include "base/error.hpp"
#include "base/files.hpp"

namespace isocsm::liberty {

namespace {

const std::string template_prefix = "delay_template_";

// Six significant digits, never "-0"
std::string number(double value)
{
    if (value == 0)
        value = 0;
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string quoted(const std::string& where, const std::string& text)
{
    if (text.find_first_of("\"\\\n") != std::string::npos)
        throw Error(where + ": '" + text + "' cannot be written as a Liberty string");
    return "\"" + text + "\"";
}

std::string joined(const std::vector<double>& values, double scale)
{
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i)
        text += (i ? ", " : "") + number(values[i] / scale);
    return text;
}

void check_quantity(const std::string& where, const std::string& what, double value)
{
    if (!std::isfinite(value) || value < 0)
        throw Error(where + ": " + what + " " + number(value) + " is not a finite, non-negative value");
}

// A delay may be negative (a slow input into a light load crosses its
// threshold after the output does, as kit tables show); a transition or an
// index never is
void check_table(const std::string& where, const timing::Table2& table, bool delay)
{
    auto check_axis = [&](const std::vector<double>& axis, const char* name) {
        if (axis.empty())
            throw Error(where + ": " + name + " is empty");
        for (std::size_t i = 0; i < axis.size(); ++i) {
            check_quantity(where, name, axis[i]);
            if (i > 0 && !(axis[i] > axis[i - 1]))
                throw Error(where + ": " + name + " is not increasing at " + number(axis[i]));
        }
    };
    check_axis(table.slews, "index_1");
    check_axis(table.loads, "index_2");

    if (table.values.size() != table.slews.size())
        throw Error(where + ": " + std::to_string(table.values.size()) + " rows for " +
                    std::to_string(table.slews.size()) + " slews");
    for (std::size_t i = 0; i < table.values.size(); ++i) {
        if (table.values[i].size() != table.loads.size())
            throw Error(where + ": row " + std::to_string(i) + " holds " + std::to_string(table.values[i].size()) +
                        " values for " + std::to_string(table.loads.size()) + " loads");
        for (std::size_t j = 0; j < table.values[i].size(); ++j) {
            auto entry = where + " [" + std::to_string(i) + "][" + std::to_string(j) + "]";
            double value = table.values[i][j];
            if (delay && !std::isfinite(value))
                throw Error(entry + ": delay " + number(value) + " is not finite");
            if (!delay)
                check_quantity(entry, "time", value);
        }
    }
}

std::string template_name(const timing::Table2& table)
{
    return template_prefix + std::to_string(table.slews.size()) + "x" + std::to_string(table.loads.size());
}

void put_table(std::string& text, const std::string& type, const timing::Table2& table, const kit::Header& header)
{
    const std::string pad = "          ";
    text += "        " + type + " (" + template_name(table) + ") {\n";
    text += pad + "index_1 (\"" + joined(table.slews, header.time_scale) + "\");\n";
    text += pad + "index_2 (\"" + joined(table.loads, header.capacitance_scale) + "\");\n";
    text += pad + "values ( \\\n";
    for (std::size_t i = 0; i < table.values.size(); ++i)
        text += pad + "  \"" + joined(table.values[i], header.time_scale) + "\"" +
                (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
    text += pad + ");\n";
    text += "        }\n";
}

void check_header(const kit::Header& header)
{
    if (!(header.time_scale > 0) || !(header.capacitance_scale > 0))
        throw Error("Liberty writer: header units are not read (time scale " + number(header.time_scale) +
                    ", load scale " + number(header.capacitance_scale) + ")");
}

std::string cell_name_of(const std::string& fragment)
{
    static const std::regex cell_line(R"(^\s*cell\s*\(\s*([^)\s]+)\s*\)\s*\{)");
    std::smatch match;
    if (!std::regex_search(fragment, match, cell_line))
        throw Error("Liberty merge: a fragment does not start with a cell group");
    return match[1];
}

}  // namespace

// -----------------------------------------------------------------------------
// Cell fragment
// -----------------------------------------------------------------------------

std::string cell_fragment(const Cell& cell, const kit::Header& header)
{
    check_header(header);
    auto where = "cell " + cell.name;
    if (cell.name.empty() || cell.name.find_first_of(" \t\n(){}\"") != std::string::npos)
        throw Error("Liberty writer: cell name '" + cell.name + "' cannot be written");
    if (cell.inputs.empty())
        throw Error(where + ": no input pins");
    if (cell.output.name.empty() || cell.output.function.empty())
        throw Error(where + ": output pin or function missing");
    if (cell.output.timings.empty())
        throw Error(where + ": no timing groups");
    check_quantity(where, "area", cell.area);

    std::set<std::string> input_names;
    for (const auto& pin : cell.inputs) {
        if (!input_names.insert(pin.name).second)
            throw Error(where + ": input pin " + pin.name + " is given twice");
        check_quantity(where + " pin " + pin.name, "capacitance", pin.capacitance);
        check_quantity(where + " pin " + pin.name, "rise_capacitance", pin.rise_capacitance);
        check_quantity(where + " pin " + pin.name, "fall_capacitance", pin.fall_capacitance);
    }

    double largest_load = 0;
    for (const auto& timing : cell.output.timings) {
        auto arc = where + " arc " + timing.related_pin + (timing.when.empty() ? "" : " when " + timing.when);
        if (!input_names.count(timing.related_pin))
            throw Error(arc + ": related pin is not an input of the cell");
        if (timing.timing_sense != "positive_unate" && timing.timing_sense != "negative_unate" &&
            timing.timing_sense != "non_unate")
            throw Error(arc + ": timing_sense '" + timing.timing_sense + "' is not a Liberty sense");
        if (timing.when.empty() != timing.sdf_cond.empty())
            throw Error(arc + ": when and sdf_cond must be given together");
        if (!timing.rise.output_rising || timing.fall.output_rising)
            throw Error(arc + ": rise and fall tables are swapped");
        check_table(arc + " cell_rise", timing.rise.delay, true);
        check_table(arc + " rise_transition", timing.rise.transition, false);
        check_table(arc + " cell_fall", timing.fall.delay, true);
        check_table(arc + " fall_transition", timing.fall.transition, false);
        for (const auto* table : {&timing.rise.delay, &timing.rise.transition, &timing.fall.delay,
                                  &timing.fall.transition})
            largest_load = std::max(largest_load, table->loads.back());
    }

    const auto& c = header.capacitance_scale;
    std::string text;
    text += "  cell (" + cell.name + ") {\n";
    text += "    area : " + number(cell.area) + ";\n";
    text += "    pg_pin (VDD) {\n";
    text += "      voltage_name : VDD;\n";
    text += "      pg_type : primary_power;\n";
    text += "    }\n";
    text += "    pg_pin (VSS) {\n";
    text += "      voltage_name : VSS;\n";
    text += "      pg_type : primary_ground;\n";
    text += "    }\n";

    // Inputs
    for (const auto& pin : cell.inputs) {
        text += "    pin (" + pin.name + ") {\n";
        text += "      direction : input;\n";
        text += "      related_power_pin : VDD;\n";
        text += "      related_ground_pin : VSS;\n";
        text += "      capacitance : " + number(pin.capacitance / c) + ";\n";
        text += "      rise_capacitance : " + number(pin.rise_capacitance / c) + ";\n";
        text += "      fall_capacitance : " + number(pin.fall_capacitance / c) + ";\n";
        text += "    }\n";
    }

    // Output
    text += "    pin (" + cell.output.name + ") {\n";
    text += "      direction : output;\n";
    text += "      function : " + quoted(where, cell.output.function) + ";\n";
    text += "      related_power_pin : VDD;\n";
    text += "      related_ground_pin : VSS;\n";
    text += "      max_capacitance : " + number(largest_load / c) + ";\n";
    for (const auto& timing : cell.output.timings) {
        text += "      timing () {\n";
        text += "        related_pin : " + quoted(where, timing.related_pin) + ";\n";
        text += "        timing_sense : " + timing.timing_sense + ";\n";
        text += "        timing_type : combinational;\n";
        if (!timing.when.empty()) {
            text += "        when : " + quoted(where, timing.when) + ";\n";
            text += "        sdf_cond : " + quoted(where, timing.sdf_cond) + ";\n";
        }
        put_table(text, "cell_rise", timing.rise.delay, header);
        put_table(text, "rise_transition", timing.rise.transition, header);
        put_table(text, "cell_fall", timing.fall.delay, header);
        put_table(text, "fall_transition", timing.fall.transition, header);
        text += "      }\n";
    }
    text += "    }\n";
    text += "  }\n";
    return text;
}

// -----------------------------------------------------------------------------
// Merged library
// -----------------------------------------------------------------------------

std::string merge_library(const corner::Corner& corner, const kit::Header& header,
                          const std::vector<std::string>& fragments)
{
    check_header(header);
    if (fragments.empty())
        throw Error("Liberty merge for " + corner.name() + ": no cells");
    if (!(corner.vdd > 0) || !std::isfinite(corner.temp))
        throw Error("Liberty merge for " + corner.name() + ": supply or temperature is not usable");

    // Cells by name
    std::map<std::string, const std::string*> cells;
    for (const auto& fragment : fragments) {
        auto name = cell_name_of(fragment);
        if (!cells.emplace(name, &fragment).second)
            throw Error("Liberty merge for " + corner.name() + ": cell " + name + " is given twice");
    }

    // Template sizes in use
    static const std::regex template_use(template_prefix + R"((\d+)x(\d+))");
    std::set<std::pair<int, int>> sizes;
    for (const auto& fragment : fragments)
        for (std::sregex_iterator match(fragment.begin(), fragment.end(), template_use), end; match != end; ++match)
            sizes.insert({std::stoi((*match)[1]), std::stoi((*match)[2])});

    auto library = corner::library_name(corner);
    auto conditions = corner.name();
    std::string text;
    text += "library (" + library + ") {\n";
    text += "  delay_model : table_lookup;\n";

    // Units
    text += "  capacitive_load_unit (" + header.capacitive_load_unit + ");\n";
    text += "  current_unit : " + quoted(library, header.current_unit) + ";\n";
    text += "  leakage_power_unit : " + quoted(library, header.leakage_power_unit) + ";\n";
    text += "  pulling_resistance_unit : " + quoted(library, header.pulling_resistance_unit) + ";\n";
    text += "  time_unit : " + quoted(library, header.time_unit) + ";\n";
    text += "  voltage_unit : " + quoted(library, header.voltage_unit) + ";\n";
    text += "  voltage_map (VDD, " + number(corner.vdd) + ");\n";
    text += "  voltage_map (VSS, 0);\n";

    // Thresholds
    text += "  input_threshold_pct_fall : " + number(header.input_threshold_fall) + ";\n";
    text += "  input_threshold_pct_rise : " + number(header.input_threshold_rise) + ";\n";
    text += "  output_threshold_pct_fall : " + number(header.output_threshold_fall) + ";\n";
    text += "  output_threshold_pct_rise : " + number(header.output_threshold_rise) + ";\n";
    text += "  slew_derate_from_library : " + number(header.slew_derate) + ";\n";
    text += "  slew_lower_threshold_pct_fall : " + number(header.slew_lower_fall) + ";\n";
    text += "  slew_lower_threshold_pct_rise : " + number(header.slew_lower_rise) + ";\n";
    text += "  slew_upper_threshold_pct_fall : " + number(header.slew_upper_fall) + ";\n";
    text += "  slew_upper_threshold_pct_rise : " + number(header.slew_upper_rise) + ";\n";

    // Operating conditions
    text += "  nom_process : 1;\n";
    text += "  nom_temperature : " + number(corner.temp) + ";\n";
    text += "  nom_voltage : " + number(corner.vdd) + ";\n";
    text += "  operating_conditions (" + conditions + ") {\n";
    text += "    process : 1;\n";
    text += "    temperature : " + number(corner.temp) + ";\n";
    text += "    voltage : " + number(corner.vdd) + ";\n";
    text += "  }\n";
    text += "  default_operating_conditions : " + conditions + ";\n";

    // Templates; every table gives its own index values
    for (const auto& [rows, columns] : sizes) {
        auto count = [](int size) {
            std::string list;
            for (int i = 1; i <= size; ++i)
                list += (i > 1 ? ", " : "") + std::to_string(i);
            return list;
        };
        text += "  lu_table_template (" + template_prefix + std::to_string(rows) + "x" + std::to_string(columns) +
                ") {\n";
        text += "    variable_1 : input_net_transition;\n";
        text += "    variable_2 : total_output_net_capacitance;\n";
        text += "    index_1 (\"" + count(rows) + "\");\n";
        text += "    index_2 (\"" + count(columns) + "\");\n";
        text += "  }\n";
    }

    for (const auto& [name, fragment] : cells)
        text += *fragment;
    text += "}\n";
    return text;
}

void write_library(const std::filesystem::path& path, const corner::Corner& corner, const kit::Header& header,
                   const std::vector<std::string>& fragments)
{
    write_text(path, merge_library(corner, header, fragments));
}

}  // namespace isocsm::liberty
