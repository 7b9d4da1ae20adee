// =============================================================================
// test_model.cpp  CSM file round trip and damaged files
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <cstdint>
#include <cstring>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/model.hpp"
#include "../model_sample.hpp"
#include "../temp_folder.hpp"

namespace fs = std::filesystem;
using isocsm::Error;
using isocsm::csm::Model;
using isocsm::csm::Table;
using isocsm::testing_support::sample_model;
using nlohmann::json;

namespace {

class TempFolder : public isocsm::testing_support::TempFolder {
public:
    TempFolder() : isocsm::testing_support::TempFolder("isocsm-model") {}
};

// -----------------------------------------------------------------------------
// File parts
// -----------------------------------------------------------------------------

constexpr std::size_t prefix_bytes = 16;

struct Parts {
    std::string magic;
    json header;
    std::string data;
};

std::uint64_t little_endian(const std::string& bytes, std::size_t at)
{
    std::uint64_t word = 0;
    for (std::size_t k = 0; k < 8; ++k)
        word |= std::uint64_t(static_cast<unsigned char>(bytes[at + k])) << (8 * k);
    return word;
}

std::uint64_t header_length(const std::string& file)
{
    return little_endian(file, 8);
}

Parts split(const std::string& file)
{
    const std::uint64_t length = header_length(file);
    const std::string header = file.substr(prefix_bytes, length);
    return {file.substr(0, 8), json::from_cbor(std::vector<std::uint8_t>(header.begin(), header.end())),
            file.substr(prefix_bytes + length)};
}

std::string join(const Parts& parts)
{
    const std::vector<std::uint8_t> header = json::to_cbor(parts.header);
    std::string file = parts.magic;
    for (std::size_t k = 0; k < 8; ++k)
        file += static_cast<char>((std::uint64_t(header.size()) >> (8 * k)) & 0xff);
    file.append(header.begin(), header.end());
    return file + parts.data;
}

void put_double(std::string& data, std::size_t at, double value)
{
    std::uint64_t word = 0;
    std::memcpy(&word, &value, 8);
    for (std::size_t k = 0; k < 8; ++k)
        data[at + k] = static_cast<char>((word >> (8 * k)) & 0xff);
}

// A read of path must fail with its name and the given words
void expect_failure(const fs::path& path, const std::string& words, const std::string& label)
{
    try {
        isocsm::csm::load_model(path);
        ADD_FAILURE() << label << ": " << path << " was read";
    } catch (const Error& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find(path.string()), std::string::npos) << label << ": " << message;
        EXPECT_NE(message.find(words), std::string::npos) << label << ": " << message;
    }
}

// -----------------------------------------------------------------------------
// Comparisons
// -----------------------------------------------------------------------------

void expect_same(const Table& a, const Table& b)
{
    EXPECT_EQ(a.axes(), b.axes());
    EXPECT_EQ(a.values(), b.values());
}

void expect_same(const Model& back, const Model& model)
{
    EXPECT_EQ(back.cell, model.cell);
    EXPECT_EQ(back.corner, model.corner);
    EXPECT_EQ(back.vdd, model.vdd);
    EXPECT_EQ(back.input, model.input);
    EXPECT_EQ(back.output, model.output);
    EXPECT_EQ(back.side_state, model.side_state);
    EXPECT_EQ(back.nodes, model.nodes);
    ASSERT_EQ(back.currents.size(), model.currents.size());
    for (std::size_t k = 0; k < model.currents.size(); ++k) {
        EXPECT_EQ(back.currents[k].current.node, model.currents[k].current.node);
        EXPECT_EQ(back.currents[k].current.controls, model.currents[k].current.controls);
        EXPECT_EQ(back.currents[k].weight, model.currents[k].weight);
        expect_same(back.currents[k].current.table, model.currents[k].current.table);
    }
    EXPECT_EQ(back.cap_axes, model.cap_axes);
    ASSERT_EQ(back.capacitance.size(), model.capacitance.size());
    for (std::size_t k = 0; k < model.capacitance.size(); ++k) {
        ASSERT_EQ(back.capacitance[k].size(), model.capacitance[k].size());
        for (std::size_t j = 0; j < model.capacitance[k].size(); ++j)
            expect_same(back.capacitance[k][j], model.capacitance[k][j]);
    }
    EXPECT_EQ(back.runs, model.runs);
}

void expect_view(const Table& table, const json& entry)
{
    EXPECT_EQ(table.axes(), entry.at("axes").get<std::vector<std::vector<double>>>());
    EXPECT_EQ(table.values(), entry.at("values").get<std::vector<double>>());
}

}  // namespace

// -----------------------------------------------------------------------------
// Round trip
// -----------------------------------------------------------------------------

TEST(Model, FileReadsBackAsItsJsonView)
{
    TempFolder folder;
    const Model model = sample_model();
    const fs::path path = folder.path() / "A_B1.model";
    isocsm::csm::save_model(model, path);
    const Model back = isocsm::csm::load_model(path);
    expect_same(back, model);

    // every table and axis against the view, through its text
    const json view = json::parse(isocsm::csm::model_json(model).dump(1));
    EXPECT_EQ(back.cell, view.at("cell"));
    EXPECT_EQ(back.vdd, view.at("vdd").get<double>());
    ASSERT_EQ(view.at("currents").size(), back.currents.size());
    for (std::size_t k = 0; k < back.currents.size(); ++k) {
        EXPECT_EQ(back.currents[k].weight, view["currents"][k].at("weight").get<double>());
        expect_view(back.currents[k].current.table, view["currents"][k].at("table"));
    }
    ASSERT_EQ(view.at("capacitance").size(), back.capacitance.size());
    for (std::size_t k = 0; k < back.capacitance.size(); ++k)
        for (std::size_t j = 0; j < back.capacitance[k].size(); ++j)
            expect_view(back.capacitance[k][j], view["capacitance"][k].at(j));
    EXPECT_EQ(isocsm::csm::model_json(back), view);
}

TEST(Model, HeaderLaysOutLittleEndianBlocks)
{
    TempFolder folder;
    const Model model = sample_model();
    const fs::path path = folder.path() / "A_B1.model";
    isocsm::csm::save_model(model, path);
    const std::string file = isocsm::read_text(path);
    const Parts parts = split(file);

    EXPECT_EQ(parts.magic, std::string("ISOCSM\x1a\n", 8));
    EXPECT_EQ(parts.header.at("byte_order"), "little");
    EXPECT_EQ(parts.header.at("units").at("currents"), "A");
    EXPECT_EQ(parts.header.at("units").at("capacitance"), "F");
    EXPECT_FALSE(parts.header["currents"][0]["table"].contains("values"));

    // blocks follow one another from the end of the header
    std::vector<const Table*> tables;
    std::vector<json> entries;
    for (std::size_t k = 0; k < model.currents.size(); ++k) {
        tables.push_back(&model.currents[k].current.table);
        entries.push_back(parts.header["currents"][k]["table"]);
    }
    for (std::size_t k = 0; k < 3; ++k)
        for (std::size_t j = 0; j < 3; ++j) {
            tables.push_back(&model.capacitance[k][j]);
            entries.push_back(parts.header["capacitance"][k][j]);
        }
    std::uint64_t position = 0;
    for (std::size_t t = 0; t < tables.size(); ++t) {
        const auto& values = tables[t]->values();
        EXPECT_EQ(entries[t].at("offset").get<std::uint64_t>(), position) << t;
        EXPECT_EQ(entries[t].at("length").get<std::uint64_t>(), values.size()) << t;
        for (std::size_t v = 0; v < values.size(); ++v) {
            const std::uint64_t word = little_endian(parts.data, position + 8 * v);
            double value = 0;
            std::memcpy(&value, &word, 8);
            EXPECT_EQ(value, values[v]) << t << " " << v;
        }
        position += 8 * values.size();
    }
    EXPECT_EQ(parts.data.size(), position);
}

TEST(Model, JsonViewReadsBack)
{
    const Model model = sample_model();
    const json view = isocsm::csm::model_json(model);
    const Model back = isocsm::csm::model_from_json(json::parse(view.dump()));
    expect_same(back, model);

    json short_table = view;
    short_table["currents"][1]["table"]["values"].erase(0);
    EXPECT_THROW(isocsm::csm::model_from_json(short_table), Error);
    json missing = view;
    missing.erase("cap_axes");
    EXPECT_THROW(isocsm::csm::model_from_json(missing), Error);
}

// -----------------------------------------------------------------------------
// Damaged files
// -----------------------------------------------------------------------------

TEST(Model, TruncatedFileFails)
{
    TempFolder folder;
    const fs::path path = folder.path() / "A_B1.model";
    isocsm::csm::save_model(sample_model(), path);
    const std::string file = isocsm::read_text(path);
    const std::size_t data_start = prefix_bytes + header_length(file);

    const std::vector<std::pair<std::size_t, std::string>> cuts = {
        {0, "prefix"},
        {5, "prefix"},
        {12, "prefix"},
        {prefix_bytes + 1, "header"},
        {prefix_bytes + header_length(file) / 2, "header"},
        {data_start - 1, "header"},
        {data_start, "truncated 0 bytes into"},
        {data_start + 3 * 8 + 4, "truncated 28 bytes into"},
        {file.size() - 12, "truncated"},
        {file.size() - 1, "truncated"},
    };
    for (const auto& [size, words] : cuts) {
        isocsm::write_text(path, file.substr(0, size));
        expect_failure(path, words, "cut at " + std::to_string(size));
    }
}

TEST(Model, BlockOfWrongLengthFails)
{
    TempFolder folder;
    const fs::path path = folder.path() / "A_B1.model";
    isocsm::csm::save_model(sample_model(), path);
    const Parts parts = split(isocsm::read_text(path));

    // last block one value short and its data with it
    Parts changed = parts;
    json& last = changed.header["capacitance"][2][2];
    const std::uint64_t length = last.at("length").get<std::uint64_t>();
    last["length"] = length - 1;
    changed.data.resize(changed.data.size() - 8);
    isocsm::write_text(path, join(changed));
    expect_failure(path, "block holds " + std::to_string(length - 1) + " values, and its axes need " +
                             std::to_string(length), "one short");

    // first block one value long, every later block shifted
    changed = parts;
    changed.header["currents"][0]["table"]["length"] = 25;
    changed.data.insert(24 * 8, 8, '\0');
    isocsm::write_text(path, join(changed));
    expect_failure(path, "block holds 25 values, and its axes need 24", "one long");

    // a gap before the first block
    changed = parts;
    changed.header["currents"][0]["table"]["offset"] = 8;
    isocsm::write_text(path, join(changed));
    expect_failure(path, "block starts at byte 8 of the data, not at 0", "gap");

    // a count that is not one
    changed = parts;
    changed.header["currents"][1]["table"]["length"] = -1;
    isocsm::write_text(path, join(changed));
    expect_failure(path, "not counts", "negative");

    // bytes after the last block
    changed = parts;
    changed.data += std::string(8, '\0');
    isocsm::write_text(path, join(changed));
    expect_failure(path, "8 bytes after the last block", "trailing");
}

TEST(Model, OtherByteOrderFails)
{
    TempFolder folder;
    const fs::path path = folder.path() / "A_B1.model";
    isocsm::csm::save_model(sample_model(), path);
    const Parts parts = split(isocsm::read_text(path));

    Parts changed = parts;
    changed.header["byte_order"] = "big";
    isocsm::write_text(path, join(changed));
    expect_failure(path, "byte order big", "big");

    changed = parts;
    changed.header.erase("byte_order");
    isocsm::write_text(path, join(changed));
    expect_failure(path, "byte_order", "missing");
}

TEST(Model, BadMagicFails)
{
    TempFolder folder;
    const fs::path path = folder.path() / "A_B1.model";
    isocsm::csm::save_model(sample_model(), path);
    const std::string file = isocsm::read_text(path);

    for (std::size_t at : {0, 6, 7}) {
        std::string changed = file;
        changed[at] = static_cast<char>(changed[at] ^ 0x20);
        isocsm::write_text(path, changed);
        expect_failure(path, "magic", "byte " + std::to_string(at));
    }

    // a model of the JSON form
    isocsm::write_text(path, isocsm::csm::model_json(sample_model()).dump(1));
    expect_failure(path, "magic", "JSON");
}

TEST(Model, GarbledHeaderFails)
{
    TempFolder folder;
    const fs::path path = folder.path() / "A_B1.model";
    isocsm::csm::save_model(sample_model(), path);
    const std::string file = isocsm::read_text(path);
    const Parts parts = split(file);

    // bytes that are not CBOR, in a header of the right length
    std::string noise = file;
    for (std::size_t k = prefix_bytes; k < prefix_bytes + header_length(file); ++k)
        noise[k] = static_cast<char>(0xff);
    isocsm::write_text(path, noise);
    expect_failure(path, "header is not CBOR", "noise");

    // a header length past the end of the file
    std::string long_header = file;
    long_header[8 + 5] = 1;
    isocsm::write_text(path, long_header);
    expect_failure(path, "inside its header", "length");

    // a value of the wrong kind, an unknown control, a missing key, a foreign
    // format, the JSON version and other units
    std::vector<Parts> changed(6, parts);
    changed[0].header["vdd"] = "0.63";
    changed[1].header["currents"][0]["controls"][0] = "C";
    changed[2].header.erase("cap_axes");
    changed[3].header["format"] = "other-csm";
    changed[4].header["version"] = 1;
    changed[5].header["units"]["currents"] = "mA";
    const std::vector<std::string> words = {"header is not readable", "reads unknown node C",
                                            "cap_axes",               "format is not isocsm-csm",
                                            "format version is not 2", "units"};
    for (std::size_t k = 0; k < changed.size(); ++k) {
        isocsm::write_text(path, join(changed[k]));
        expect_failure(path, words[k], "case " + std::to_string(k));
    }

    expect_failure(folder.path() / "missing.model", "cannot be opened", "missing");
}

TEST(Model, NonFiniteValuesFail)
{
    TempFolder folder;
    const fs::path path = folder.path() / "A_B1.model";
    isocsm::csm::save_model(sample_model(), path);
    const Parts parts = split(isocsm::read_text(path));

    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    Parts changed = parts;
    put_double(changed.data, 5 * 8, nan);
    isocsm::write_text(path, join(changed));
    expect_failure(path, "current table 0 (X): table value 5 is not finite", "NaN value");

    changed = parts;
    put_double(changed.data, changed.data.size() - 8, -inf);
    isocsm::write_text(path, join(changed));
    expect_failure(path, "capacitance table 2,2: table value", "infinite value");

    changed = parts;
    changed.header["currents"][1]["table"]["axes"][0][1] = nan;
    isocsm::write_text(path, join(changed));
    expect_failure(path, "current table 1 (Y): table axis 0 point 1 is not finite", "NaN axis");

    changed = parts;
    changed.header["vdd"] = inf;
    isocsm::write_text(path, join(changed));
    expect_failure(path, "supply", "infinite supply");
}

TEST(Model, InconsistentModelIsNotWritten)
{
    TempFolder folder;
    Model model = sample_model();
    model.nodes = {"Y", "X"};
    EXPECT_THROW(isocsm::csm::save_model(model, folder.path() / "bad.model"), Error);

    model = sample_model();
    model.capacitance.pop_back();
    EXPECT_THROW(isocsm::csm::save_model(model, folder.path() / "bad.model"), Error);
    EXPECT_FALSE(fs::exists(folder.path() / "bad.model"));
}
