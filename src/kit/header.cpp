// =============================================================================
// header.cpp  Header values, grids and shipped corners of the kit
// =============================================================================
#include "kit/header.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>
#include <utility>

#include "base/error.hpp"

namespace isocsm::kit {

namespace {

std::string where(const Group& group, int line)
{
    return group.file + ":" + std::to_string(line);
}

double number(const Group& group, const Attribute& attribute, const std::string& text)
{
    try {
        std::size_t used = 0;
        double value = std::stod(text, &used);
        if (used == text.size())
            return value;
    } catch (const std::exception&) {
    }
    throw Error(where(group, attribute.line) + ": " + attribute.name + " is not a number: '" + text + "'");
}

double number_of(const Group& group, const std::string& name)
{
    const auto& attribute = group.require(name);
    if (attribute.values.size() != 1)
        throw Error(where(group, attribute.line) + ": " + name + " needs one value");
    return number(group, attribute, attribute.values.front());
}

std::string text_of(const Group& group, const std::string& name)
{
    const auto& attribute = group.require(name);
    std::string text;
    for (const auto& value : attribute.values)
        text += (text.empty() ? "" : ",") + value;
    return text;
}

// SI multiplier of a unit prefix such as p in ps or f in ff
double prefix_scale(const Group& group, int line, const std::string& unit, const std::string& base)
{
    std::string lower;
    for (char c : unit)
        lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (lower.size() < base.size() || lower.compare(lower.size() - base.size(), base.size(), base) != 0)
        throw Error(where(group, line) + ": unit '" + unit + "' is not in " + base);
    auto prefix = lower.substr(0, lower.size() - base.size());
    if (prefix.empty()) return 1;
    if (prefix == "m") return 1e-3;
    if (prefix == "u") return 1e-6;
    if (prefix == "n") return 1e-9;
    if (prefix == "p") return 1e-12;
    if (prefix == "f") return 1e-15;
    throw Error(where(group, line) + ": unknown unit prefix in '" + unit + "'");
}

// "1ps" into 1e-12
double time_scale_of(const Group& library)
{
    const auto& attribute = library.require("time_unit");
    const auto& text = attribute.values.front();
    std::size_t used = 0;
    double count = 0;
    try {
        count = std::stod(text, &used);
    } catch (const std::exception&) {
        throw Error(where(library, attribute.line) + ": time_unit '" + text + "' has no number");
    }
    return count * prefix_scale(library, attribute.line, text.substr(used), "s");
}

// (1,ff) into 1e-15
double capacitance_scale_of(const Group& library)
{
    const auto& attribute = library.require("capacitive_load_unit");
    if (attribute.values.size() != 2)
        throw Error(where(library, attribute.line) + ": capacitive_load_unit needs a count and a unit");
    double count = number(library, attribute, attribute.values[0]);
    return count * prefix_scale(library, attribute.line, attribute.values[1], "f");
}

std::vector<double> index_values(const Group& group, const Attribute& attribute)
{
    std::vector<double> values;
    for (const auto& entry : attribute.values) {
        std::stringstream stream(entry);
        std::string item;
        while (std::getline(stream, item, ',')) {
            auto first = item.find_first_not_of(" \t");
            auto last = item.find_last_not_of(" \t");
            if (first == std::string::npos)
                continue;
            values.push_back(number(group, attribute, item.substr(first, last - first + 1)));
        }
    }
    if (values.empty())
        throw Error(where(group, attribute.line) + ": " + attribute.name + " is empty");
    return values;
}

const Group& cell_group(const Group& library, const std::string& cell)
{
    const auto* group = library.child("cell", cell);
    if (!group)
        throw Error(library.file + ": no cell " + cell);
    return *group;
}

std::string upper(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool is_liberty_name(const std::string& name)
{
    auto ends = [&](const std::string& tail) {
        return name.size() > tail.size() && name.compare(name.size() - tail.size(), tail.size(), tail) == 0;
    };
    return ends(".lib") || ends(".lib.gz");
}

}  // namespace

// -----------------------------------------------------------------------------
// Header
// -----------------------------------------------------------------------------

Header read_header(const Group& library)
{
    Header header;
    header.nom_voltage           = number_of(library, "nom_voltage");
    header.input_threshold_rise  = number_of(library, "input_threshold_pct_rise");
    header.input_threshold_fall  = number_of(library, "input_threshold_pct_fall");
    header.output_threshold_rise = number_of(library, "output_threshold_pct_rise");
    header.output_threshold_fall = number_of(library, "output_threshold_pct_fall");
    header.slew_lower_rise       = number_of(library, "slew_lower_threshold_pct_rise");
    header.slew_lower_fall       = number_of(library, "slew_lower_threshold_pct_fall");
    header.slew_upper_rise       = number_of(library, "slew_upper_threshold_pct_rise");
    header.slew_upper_fall       = number_of(library, "slew_upper_threshold_pct_fall");
    header.slew_derate           = number_of(library, "slew_derate_from_library");

    header.time_unit               = text_of(library, "time_unit");
    header.voltage_unit            = text_of(library, "voltage_unit");
    header.current_unit            = text_of(library, "current_unit");
    header.pulling_resistance_unit = text_of(library, "pulling_resistance_unit");
    header.leakage_power_unit      = text_of(library, "leakage_power_unit");
    header.capacitive_load_unit    = text_of(library, "capacitive_load_unit");

    header.time_scale        = time_scale_of(library);
    header.capacitance_scale = capacitance_scale_of(library);
    return header;
}

// -----------------------------------------------------------------------------
// Kit library files
// -----------------------------------------------------------------------------

std::filesystem::path kit_library(const KitPaths& kit, const std::string& family,
                                  const std::string& flavour, const std::string& process)
{
    auto folder = kit.nldm_folder();
    auto prefix = "asap7sc7p5t_" + family + "_" + threshold_token(flavour) + "_" + upper(process) + "_nldm_";

    std::vector<std::filesystem::path> matches;
    std::error_code code;
    for (const auto& entry : std::filesystem::directory_iterator(folder, code)) {
        auto name = entry.path().filename().string();
        if (name.rfind(prefix, 0) == 0 && is_liberty_name(name))
            matches.push_back(entry.path());
    }
    if (code)
        throw Error("cannot list " + folder.string() + " ($FLOW_HOME): " + code.message());
    if (matches.empty())
        throw Error("no kit library " + prefix + "*.lib in " + folder.string() + " ($FLOW_HOME)");
    std::sort(matches.begin(), matches.end());
    return matches.front();
}

// -----------------------------------------------------------------------------
// Grids and functions
// -----------------------------------------------------------------------------

Grid kit_grid(const Group& library, const std::string& cell, const std::string& related_pin)
{
    const auto& group = cell_group(library, cell);
    for (const auto* pin : group.children("pin")) {
        for (const auto* timing : pin->children("timing")) {
            const auto* related = timing->find("related_pin");
            if (!related || related->values.empty() || related->values.front() != related_pin)
                continue;
            auto rises = timing->children("cell_rise");
            if (rises.empty())
                continue;
            const auto& rise = *rises.front();

            // the template fixes the axis order and supplies any index the group leaves out
            if (rise.names.empty())
                throw Error(where(rise, rise.line) + ": cell_rise of " + cell + " names no template");
            const auto* table_template = library.child("lu_table_template", rise.names.front());
            if (!table_template)
                throw Error(where(rise, rise.line) + ": template " + rise.names.front() + " is not defined");
            for (const auto& [variable, meaning] : {std::pair<std::string, std::string>{"variable_1", "input_net_transition"},
                                                    {"variable_2", "total_output_net_capacitance"}}) {
                const auto& attribute = table_template->require(variable);
                if (attribute.values.empty() || attribute.values.front() != meaning)
                    throw Error(where(*table_template, attribute.line) + ": template " + rise.names.front() + " has " +
                                variable + " other than " + meaning);
            }
            auto index = [&](const std::string& name) {
                if (const auto* own = rise.find(name))
                    return index_values(rise, *own);
                return index_values(*table_template, table_template->require(name));
            };
            return Grid{index("index_1"), index("index_2")};
        }
    }
    throw Error(where(group, group.line) + ": cell " + cell + " has no cell_rise from pin " + related_pin);
}

std::string kit_function(const Group& library, const std::string& cell, const std::string& output_pin)
{
    const auto& group = cell_group(library, cell);
    const auto* pin = group.child("pin", output_pin);
    if (!pin)
        throw Error(where(group, group.line) + ": cell " + cell + " has no pin " + output_pin);
    return pin->require("function").values.front();
}

// -----------------------------------------------------------------------------
// Shipped corners
// -----------------------------------------------------------------------------

std::vector<ShippedCorner> shipped_corners(const KitPaths& kit)
{
    auto folder = kit.nldm_folder();
    std::vector<std::filesystem::path> files;
    std::error_code code;
    for (const auto& entry : std::filesystem::directory_iterator(folder, code)) {
        auto name = entry.path().filename().string();
        if (is_liberty_name(name))
            files.push_back(entry.path());
    }
    if (code)
        throw Error("cannot list " + folder.string() + " ($FLOW_HOME): " + code.message());
    std::sort(files.begin(), files.end());

    std::vector<ShippedCorner> corners;
    for (const auto& file : files) {

        // process token of the name; memories carry none
        std::string process;
        std::stringstream tokens(file.filename().string());
        std::string token;
        while (std::getline(tokens, token, '_'))
            if (token == "TT" || token == "FF" || token == "SS")
                process = lower(token);
        if (process.empty())
            continue;

        auto library = read_liberty(file, true);
        const auto& chosen = library.require("default_operating_conditions");
        const auto* conditions = library.child("operating_conditions", chosen.values.front());
        if (!conditions)
            throw Error(where(library, chosen.line) + ": no operating_conditions " + chosen.values.front());

        ShippedCorner corner{process, number_of(*conditions, "voltage"),
                             number_of(*conditions, "temperature"), file};
        bool seen = std::any_of(corners.begin(), corners.end(), [&](const ShippedCorner& other) {
            return other.process == corner.process && std::abs(other.vdd - corner.vdd) <= 1e-3 &&
                   std::abs(other.temp - corner.temp) <= 0.5;
        });
        if (!seen)
            corners.push_back(corner);
    }
    if (corners.empty())
        throw Error("no shipped corner in " + folder.string() + " ($FLOW_HOME)");
    return corners;
}

}  // namespace isocsm::kit
