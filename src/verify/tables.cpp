// =============================================================================
// tables.cpp  Liberty timing tables and their differences
// =============================================================================
#include "verify/tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "base/error.hpp"
#include "base/text.hpp"

namespace isocsm::verify {

namespace {

const char* const table_names[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

std::string where(const kit::Group& group, int line)
{
    return group.file + ":" + std::to_string(line);
}

// Comma-separated numbers of every string of an attribute, one list a string
std::vector<std::vector<double>> rows_of(const kit::Group& group, const kit::Attribute& attribute)
{
    std::vector<std::vector<double>> rows;
    for (const auto& entry : attribute.values) {
        std::vector<double> row;
        std::stringstream stream(entry);
        std::string item;
        while (std::getline(stream, item, ',')) {
            auto first = item.find_first_not_of(" \t");
            auto last = item.find_last_not_of(" \t");
            if (first == std::string::npos)
                throw Error(where(group, attribute.line) + ": " + attribute.name + " has an empty entry");
            auto text = item.substr(first, last - first + 1);
            char* end = nullptr;
            double value = std::strtod(text.c_str(), &end);
            if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
                throw Error(where(group, attribute.line) + ": " + attribute.name + " entry '" + text +
                            "' is not a finite number");
            row.push_back(value);
        }
        if (row.empty())
            throw Error(where(group, attribute.line) + ": " + attribute.name + " is empty");
        rows.push_back(std::move(row));
    }
    if (rows.empty())
        throw Error(where(group, attribute.line) + ": " + attribute.name + " is empty");
    return rows;
}

std::vector<double> index_of(const kit::Group& table, const char* name, double scale)
{
    auto rows = rows_of(table, table.require(name));
    if (rows.size() != 1)
        throw Error(where(table, table.line) + ": " + name + " of " + table.type + " holds " +
                    std::to_string(rows.size()) + " strings");
    for (auto& value : rows.front())
        value *= scale;
    return rows.front();
}

timing::Table2 table_of(const kit::Group& table, const kit::Header& header)
{
    timing::Table2 result;
    result.slews = index_of(table, "index_1", header.time_scale);
    result.loads = index_of(table, "index_2", header.capacitance_scale);
    result.values = rows_of(table, table.require("values"));
    if (result.values.size() != result.slews.size())
        throw Error(where(table, table.line) + ": " + table.type + " holds " + std::to_string(result.values.size()) +
                    " rows for " + std::to_string(result.slews.size()) + " slews");
    for (auto& row : result.values) {
        if (row.size() != result.loads.size())
            throw Error(where(table, table.line) + ": " + table.type + " holds a row of " +
                        std::to_string(row.size()) + " values for " + std::to_string(result.loads.size()) + " loads");
        for (auto& value : row)
            value *= header.time_scale;
    }
    return result;
}

std::string single_value(const kit::Group& group, const char* name)
{
    const auto* attribute = group.find(name);
    if (!attribute)
        return {};
    if (attribute->values.size() != 1)
        throw Error(where(group, attribute->line) + ": " + name + " does not hold one value");
    return attribute->values.front();
}

bool same_axis(const std::vector<double>& a, const std::vector<double>& b)
{
    if (a.size() != b.size())
        return false;
    for (std::size_t i = 0; i < a.size(); ++i)
        if (!(std::fabs(a[i] - b[i]) <= 1e-9 * std::max(std::fabs(a[i]), std::fabs(b[i]))))
            return false;
    return true;
}

void check_table(const std::string& name, const timing::Table2& table, const char* side)
{
    if (table.slews.empty() || table.loads.empty() || table.values.size() != table.slews.size())
        throw Error("table " + name + " of the " + side + " is empty or does not fill its slews");
    for (const auto& row : table.values) {
        if (row.size() != table.loads.size())
            throw Error("table " + name + " of the " + side + " has a row that does not fill its loads");
        for (double value : row)
            if (!std::isfinite(value))
                throw Error("table " + name + " of the " + side + " holds a value that is not finite");
    }
}

std::string point_name(const std::string& table, double slew, double load)
{
    return table + " at " + figure(slew * 1e12, 4) + " ps, " + figure(load * 1e15, 4) + " fF";
}

}  // namespace

// -----------------------------------------------------------------------------
// Timing groups of a written library
// -----------------------------------------------------------------------------

std::string TimingGroup::label() const
{
    return when.empty() ? related_pin : related_pin + "@" + when;
}

std::string output_pin_of(const kit::Group& library, const std::string& cell)
{
    const auto* group = library.child("cell", cell);
    if (!group)
        throw Error(library.file + ": no cell " + cell);
    std::vector<std::string> outputs;
    for (const auto* pin : group->children("pin"))
        if (single_value(*pin, "direction") == "output")
            outputs.push_back(pin->names.empty() ? std::string() : pin->names.front());
    if (outputs.size() != 1 || outputs.front().empty())
        throw Error(where(*group, group->line) + ": cell " + cell + " has " + std::to_string(outputs.size()) +
                    " output pins, expected one");
    return outputs.front();
}

std::vector<TimingGroup> timing_groups_of(const kit::Group& library, const std::string& cell,
                                          const kit::Header& header)
{
    if (!(header.time_scale > 0) || !(header.capacitance_scale > 0))
        throw Error("timing tables of " + cell + ": the header units are not read");
    const auto* group = library.child("cell", cell);
    if (!group)
        throw Error(library.file + ": no cell " + cell);

    std::vector<TimingGroup> groups;
    for (const auto* pin : group->children("pin")) {
        if (single_value(*pin, "direction") != "output")
            continue;
        for (const auto* timing : pin->children("timing")) {
            TimingGroup entry;
            entry.related_pin = single_value(*timing, "related_pin");
            entry.when = single_value(*timing, "when");
            entry.timing_sense = single_value(*timing, "timing_sense");
            if (entry.related_pin.empty())
                throw Error(where(*timing, timing->line) + ": timing group without related_pin");
            for (const char* name : table_names) {
                auto tables = timing->children(name);
                if (tables.size() != 1)
                    throw Error(where(*timing, timing->line) + ": timing group of " + entry.label() + " holds " +
                                std::to_string(tables.size()) + " " + name + " tables");
                entry.tables[name] = table_of(*tables.front(), header);
            }
            groups.push_back(std::move(entry));
        }
    }
    if (groups.empty())
        throw Error(where(*group, group->line) + ": cell " + cell + " has no timing group");
    return groups;
}

// -----------------------------------------------------------------------------
// Differences
// -----------------------------------------------------------------------------

double median_of(std::vector<double> values)
{
    if (values.empty())
        throw Error("median of no value");
    std::sort(values.begin(), values.end());
    std::size_t half = values.size() / 2;
    return values.size() % 2 ? values[half] : (values[half - 1] + values[half]) / 2;
}

TableDifference table_difference(const std::map<std::string, timing::Table2>& values,
                                 const std::map<std::string, timing::Table2>& reference)
{
    for (const auto& [name, table] : reference)
        if (!values.count(name))
            throw Error("table " + name + " is missing from the values");
    for (const auto& [name, table] : values)
        if (!reference.count(name))
            throw Error("table " + name + " is missing from the reference");
    if (values.empty())
        throw Error("difference of no table");

    TableDifference difference;
    std::vector<double> percents, seconds;
    bool first = true;
    for (const auto& [name, table] : values) {
        const auto& other = reference.at(name);
        check_table(name, table, "values");
        check_table(name, other, "reference");
        if (!same_axis(table.slews, other.slews) || !same_axis(table.loads, other.loads))
            throw Error("table " + name + " is " + std::to_string(table.slews.size()) + " x " +
                        std::to_string(table.loads.size()) + " against " + std::to_string(other.slews.size()) + " x " +
                        std::to_string(other.loads.size()) + " with other index values");
        for (std::size_t i = 0; i < table.slews.size(); ++i)
            for (std::size_t j = 0; j < table.loads.size(); ++j) {
                double base = other.values[i][j];
                if (base == 0)
                    throw Error("table " + name + " has a reference entry of zero at " +
                                point_name(name, table.slews[i], table.loads[j]));
                double error = table.values[i][j] - base;
                double percent = 100 * error / std::fabs(base);
                percents.push_back(std::fabs(percent));
                seconds.push_back(std::fabs(error));
                if (first || std::fabs(percent) > std::fabs(difference.worst_percent)) {
                    difference.worst_percent = percent;
                    difference.worst_percent_at = point_name(name, table.slews[i], table.loads[j]);
                }
                if (first || std::fabs(error) > std::fabs(difference.worst_seconds)) {
                    difference.worst_seconds = error;
                    difference.worst_seconds_at = point_name(name, table.slews[i], table.loads[j]);
                }
                first = false;
            }
    }
    difference.entries = percents.size();
    difference.median_percent = median_of(percents);
    difference.median_seconds = median_of(seconds);
    return difference;
}

}  // namespace isocsm::verify
