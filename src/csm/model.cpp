// =============================================================================
// model.cpp  CSM files as a CBOR header with float64 blocks
// =============================================================================
#include "csm/model.hpp"

#include <cmath>
#include <cstdint>
#include <cstring>
#include <fstream>
#include <functional>
#include <limits>
#include <string>
#include <utility>

#include <nlohmann/json.hpp>

#include "base/error.hpp"
#include "base/files.hpp"

namespace isocsm::csm {

namespace {

using nlohmann::json;

static_assert(sizeof(double) == 8 && std::numeric_limits<double>::is_iec559, "model blocks are IEEE float64");

constexpr const char* format_name = "isocsm-csm";
constexpr int format_version = 2;
constexpr const char* byte_order = "little";
constexpr char magic[8] = {'I', 'S', 'O', 'C', 'S', 'M', '\x1a', '\n'};
constexpr std::size_t prefix_bytes = 16;  // magic and header length

const json units{{"vdd", "V"}, {"axes", "V"}, {"currents", "A"}, {"capacitance", "F"}, {"weight", "1"}};

bool little_endian_host()
{
    const std::uint32_t probe = 1;
    unsigned char first = 0;
    std::memcpy(&first, &probe, 1);
    return first == 1;
}

void check_host()
{
    if (!little_endian_host())
        throw Error("this host is not little-endian, and model blocks are read without swapping");
}

// -----------------------------------------------------------------------------
// Checks shared by writer and readers
// -----------------------------------------------------------------------------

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

// -----------------------------------------------------------------------------
// Header and view
// -----------------------------------------------------------------------------

// Header fields of a model. Blocks are laid out in the order of the tables
// here, so every model has exactly one layout.
json describe(const Model& model, bool with_values)
{
    std::uint64_t position = 0;
    auto table_entry = [&](const Table& table) {
        const std::uint64_t length = table.values().size();
        json entry{{"axes", table.axes()}, {"offset", position}, {"length", length}};
        if (with_values)
            entry["values"] = table.values();
        position += length * sizeof(double);
        return entry;
    };

    json currents = json::array();
    for (const auto& term : model.currents)
        currents.push_back({{"node", term.current.node},
                            {"controls", term.current.controls},
                            {"weight", term.weight},
                            {"table", table_entry(term.current.table)}});

    json capacitance = json::array();
    for (const auto& row : model.capacitance) {
        json entries = json::array();
        for (const auto& table : row)
            entries.push_back(table_entry(table));
        capacitance.push_back(std::move(entries));
    }

    return json{{"format", format_name},
                {"version", format_version},
                {"byte_order", byte_order},
                {"units", units},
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
}

// Table of a header entry, from its axes and the name used in messages
using TableReader =
    std::function<Table(const json& entry, std::vector<std::vector<double>> axes, const std::string& name)>;

Model interpret(const json& document, const TableReader& read_table)
{
    if (document.at("format").get<std::string>() != format_name)
        throw Error("format is not " + std::string(format_name));
    if (document.at("version").get<int>() != format_version)
        throw Error("format version is not " + std::to_string(format_version));
    if (document.at("units") != units)
        throw Error("units " + document.at("units").dump() + " are not " + units.dump());
    const std::string order = document.at("byte_order").get<std::string>();
    if (order != byte_order)
        throw Error("byte order " + order + ", and only " + byte_order + " is read");

    auto table_of = [&](const json& entry, const std::string& name) {
        try {
            return read_table(entry, entry.at("axes").get<std::vector<std::vector<double>>>(), name);
        } catch (const std::exception&) {
            rethrow_in(name + ": ");
        }
    };

    Model model;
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
        term.current.table = table_of(entry.at("table"), "current table " + std::to_string(model.currents.size()) +
                                                             " (" + term.current.node + ")");
        model.currents.push_back(std::move(term));
    }

    model.cap_axes = document.at("cap_axes").get<std::vector<std::string>>();
    for (const auto& row : document.at("capacitance")) {
        std::vector<Table> tables;
        for (const auto& entry : row)
            tables.push_back(table_of(entry, "capacitance table " + std::to_string(model.capacitance.size()) + "," +
                                                 std::to_string(tables.size())));
        model.capacitance.push_back(std::move(tables));
    }
    model.runs = document.at("runs").get<std::vector<std::string>>();

    check(model);
    return model;
}

// Values that the axes of a table need
std::uint64_t grid_count(const std::vector<std::vector<double>>& axes)
{
    std::uint64_t count = 1;
    for (const auto& axis : axes) {
        if (!axis.empty() && count > std::numeric_limits<std::uint64_t>::max() / axis.size())
            throw Error("axes need more values than a file can hold");
        count *= axis.size();
    }
    return count;
}

std::string header_length_bytes(std::uint64_t length)
{
    std::string bytes(8, '\0');
    for (std::size_t k = 0; k < 8; ++k)
        bytes[k] = static_cast<char>((length >> (8 * k)) & 0xff);
    return bytes;
}

std::uint64_t header_length_of(const char* bytes)
{
    std::uint64_t length = 0;
    for (std::size_t k = 0; k < 8; ++k)
        length |= std::uint64_t(static_cast<unsigned char>(bytes[k])) << (8 * k);
    return length;
}

}  // namespace

// -----------------------------------------------------------------------------
// Binary file
// -----------------------------------------------------------------------------

void save_model(const Model& model, const std::filesystem::path& path)
{
    try {
        check_host();
        check(model);
    } catch (const Error& error) {
        throw Error("model of " + model.cell + " not written to " + path.string() + ": " + error.what());
    }

    const std::vector<std::uint8_t> header = json::to_cbor(describe(model, false));
    std::size_t total = prefix_bytes + header.size();
    for (const auto& term : model.currents)
        total += term.current.table.values().size() * sizeof(double);
    for (const auto& row : model.capacitance)
        for (const auto& table : row)
            total += table.values().size() * sizeof(double);

    std::string file;
    file.reserve(total);
    file.append(magic, sizeof magic);
    file += header_length_bytes(header.size());
    file.append(reinterpret_cast<const char*>(header.data()), header.size());
    auto append_block = [&](const Table& table) {
        file.append(reinterpret_cast<const char*>(table.values().data()), table.values().size() * sizeof(double));
    };
    for (const auto& term : model.currents)
        append_block(term.current.table);
    for (const auto& row : model.capacitance)
        for (const auto& table : row)
            append_block(table);
    write_text(path, file);
}

Model load_model(const std::filesystem::path& path)
{
    const std::string file = "model file " + path.string();
    try {
        check_host();
        std::ifstream in(path, std::ios::binary);
        if (!in)
            throw Error("cannot be opened");
        in.seekg(0, std::ios::end);
        const std::streamoff end = in.tellg();
        in.seekg(0, std::ios::beg);
        if (end < 0 || !in)
            throw Error("cannot be read");
        const auto size = static_cast<std::uint64_t>(end);

        // prefix and header
        if (size < prefix_bytes)
            throw Error("truncated at " + std::to_string(size) + " bytes, inside its " +
                        std::to_string(prefix_bytes) + "-byte prefix");
        char prefix[prefix_bytes];
        if (!in.read(prefix, prefix_bytes))
            throw Error("cannot be read");
        if (std::memcmp(prefix, magic, sizeof magic) != 0)
            throw Error("no isocsm model magic at its start");
        const std::uint64_t header_length = header_length_of(prefix + sizeof magic);
        if (header_length > size - prefix_bytes)
            throw Error("truncated at " + std::to_string(size) + " bytes, inside its header of " +
                        std::to_string(header_length) + " bytes");
        std::vector<std::uint8_t> header_bytes(header_length);
        if (!in.read(reinterpret_cast<char*>(header_bytes.data()), std::streamsize(header_length)))
            throw Error("cannot be read");
        json header;
        try {
            header = json::from_cbor(header_bytes);
        } catch (const json::exception& error) {
            throw Error(std::string("header is not CBOR: ") + error.what());
        }

        // blocks, in header order and without gaps
        const std::uint64_t data_bytes = size - prefix_bytes - header_length;
        std::uint64_t position = 0;
        auto read_block = [&](const json& entry, std::vector<std::vector<double>> axes, const std::string&) {
            const json& offset = entry.at("offset");
            const json& length = entry.at("length");
            if (!offset.is_number_unsigned() || !length.is_number_unsigned())
                throw Error("block offset and length are not counts");
            const std::uint64_t count = grid_count(axes);
            if (length.get<std::uint64_t>() != count)
                throw Error("block holds " + length.dump() + " values, and its axes need " + std::to_string(count));
            if (offset.get<std::uint64_t>() != position)
                throw Error("block starts at byte " + offset.dump() + " of the data, not at " +
                            std::to_string(position));
            if ((data_bytes - position) / sizeof(double) < count)
                throw Error("truncated " + std::to_string(data_bytes - position) + " bytes into its block of " +
                            std::to_string(count * sizeof(double)));

            std::vector<double> values(count);
            if (!in.read(reinterpret_cast<char*>(values.data()), std::streamsize(count * sizeof(double))))
                throw Error("block cannot be read");
            position += count * sizeof(double);
            return Table(std::move(axes), std::move(values));
        };
        Model model = interpret(header, read_block);
        if (position != data_bytes)
            throw Error(std::to_string(data_bytes - position) + " bytes after the last block");
        return model;
    } catch (const json::exception& error) {
        throw Error(file + ": header is not readable: " + error.what());
    } catch (const Error& error) {
        throw Error(file + ": " + error.what());
    }
}

// -----------------------------------------------------------------------------
// JSON view
// -----------------------------------------------------------------------------

json model_json(const Model& model)
{
    return describe(model, true);
}

Model model_from_json(const json& view)
{
    try {
        return interpret(view, [](const json& entry, std::vector<std::vector<double>> axes, const std::string&) {
            return Table(std::move(axes), entry.at("values").get<std::vector<double>>());
        });
    } catch (const json::exception& error) {
        throw Error(std::string("JSON view of a model is not readable: ") + error.what());
    } catch (const Error& error) {
        throw Error(std::string("JSON view of a model: ") + error.what());
    }
}

}  // namespace isocsm::csm
