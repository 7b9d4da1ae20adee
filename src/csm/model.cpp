// =============================================================================
// model.cpp  CSM files in JSON
// =============================================================================
#include "csm/model.hpp"

#include <cmath>
#include <string>

#include <nlohmann/json.hpp>

#include "base/error.hpp"
#include "base/files.hpp"

namespace isocsm::csm {

namespace {

using nlohmann::json;

constexpr const char* format_name = "isocsm-csm";
constexpr int format_version = 1;

// -----------------------------------------------------------------------------
// Writing
// -----------------------------------------------------------------------------

json table_json(const Table& table)
{
    return json{{"axes", table.axes()}, {"values", table.values()}};
}

// -----------------------------------------------------------------------------
// Reading
// -----------------------------------------------------------------------------

Table table_from(const json& node)
{
    return Table(node.at("axes").get<std::vector<std::vector<double>>>(), node.at("values").get<std::vector<double>>());
}

void check(const Model& model)
{
    if (!(model.vdd > 0) || !std::isfinite(model.vdd))
        throw Error("supply " + std::to_string(model.vdd) + " V is not usable");
    if (model.nodes.empty() || model.nodes.back() != model.output)
        throw Error("nodes do not end with the output " + model.output);

    auto known = [&](const std::string& name) {
        if (name == model.input)
            return true;
        for (const auto& node : model.nodes)
            if (node == name)
                return true;
        return false;
    };

    if (model.currents.empty())
        throw Error("no current table");
    for (const auto& term : model.currents) {
        const auto& current = term.current;
        if (!known(current.node) || current.node == model.input)
            throw Error("current table of unknown node " + current.node);
        for (const auto& control : current.controls)
            if (!known(control))
                throw Error("current table of " + current.node + " reads unknown node " + control);
        if (current.controls.size() != current.table.dimensions())
            throw Error("current table of " + current.node + " has " + std::to_string(current.table.dimensions()) +
                        " axes for " + std::to_string(current.controls.size()) + " controls");
        if (!std::isfinite(term.weight))
            throw Error("current table of " + current.node + " has a weight that is not finite");
    }

    const std::size_t m = model.cap_axes.size();
    for (const auto& axis : model.cap_axes)
        if (!known(axis))
            throw Error("capacitance axis " + axis + " is not a node of the model");
    if (model.capacitance.size() != m)
        throw Error("capacitance matrix has " + std::to_string(model.capacitance.size()) + " rows for " +
                    std::to_string(m) + " axes");
    for (const auto& row : model.capacitance) {
        if (row.size() != m)
            throw Error("capacitance row has " + std::to_string(row.size()) + " entries for " + std::to_string(m) +
                        " axes");
        for (const auto& table : row)
            if (table.dimensions() != m)
                throw Error("capacitance table has " + std::to_string(table.dimensions()) + " axes for " +
                            std::to_string(m) + " voltages");
    }
}

}  // namespace

void save_model(const Model& model, const std::filesystem::path& path)
{
    try {
        check(model);
    } catch (const Error& error) {
        throw Error("model of " + model.cell + " not written to " + path.string() + ": " + error.what());
    }

    json currents = json::array();
    for (const auto& term : model.currents)
        currents.push_back({{"node", term.current.node},
                            {"controls", term.current.controls},
                            {"weight", term.weight},
                            {"table", table_json(term.current.table)}});

    json capacitance = json::array();
    for (const auto& row : model.capacitance) {
        json entries = json::array();
        for (const auto& table : row)
            entries.push_back(table_json(table));
        capacitance.push_back(std::move(entries));
    }

    const json document{{"format", format_name},
                        {"version", format_version},
                        {"cell", model.cell},
                        {"corner", model.corner},
                        {"vdd", model.vdd},
                        {"input", model.input},
                        {"output", model.output},
                        {"side_state", model.side_state},
                        {"nodes", model.nodes},
                        {"currents", std::move(currents)},
                        {"cap_axes", model.cap_axes},
                        {"capacitance", std::move(capacitance)},
                        {"runs", model.runs}};
    write_text(path, document.dump(1) + "\n");
}

Model load_model(const std::filesystem::path& path)
{
    const std::string text = read_text(path);
    Model model;
    try {
        const json document = json::parse(text);
        if (document.at("format").get<std::string>() != format_name)
            throw Error("format is not " + std::string(format_name));
        if (document.at("version").get<int>() != format_version)
            throw Error("format version is not " + std::to_string(format_version));

        model.cell = document.at("cell").get<std::string>();
        model.corner = document.at("corner").get<std::string>();
        model.vdd = document.at("vdd").get<double>();
        model.input = document.at("input").get<std::string>();
        model.output = document.at("output").get<std::string>();
        model.side_state = document.at("side_state").get<std::map<std::string, int>>();
        model.nodes = document.at("nodes").get<std::vector<std::string>>();

        for (const auto& entry : document.at("currents")) {
            Model::Term term;
            term.current.node = entry.at("node").get<std::string>();
            term.current.controls = entry.at("controls").get<std::vector<std::string>>();
            term.weight = entry.at("weight").get<double>();
            term.current.table = table_from(entry.at("table"));
            model.currents.push_back(std::move(term));
        }

        model.cap_axes = document.at("cap_axes").get<std::vector<std::string>>();
        for (const auto& row : document.at("capacitance")) {
            std::vector<Table> tables;
            for (const auto& entry : row)
                tables.push_back(table_from(entry));
            model.capacitance.push_back(std::move(tables));
        }
        model.runs = document.at("runs").get<std::vector<std::string>>();

        check(model);
    } catch (const json::exception& error) {
        throw Error("model file " + path.string() + " is not readable: " + error.what());
    } catch (const Error& error) {
        throw Error("model file " + path.string() + ": " + error.what());
    }
    return model;
}

}  // namespace isocsm::csm
