// =============================================================================
// test_model.cpp  CSM file round trip and damaged files
// =============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <unistd.h>

#include <nlohmann/json.hpp>

#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/model.hpp"

namespace fs = std::filesystem;
using isocsm::Error;
using isocsm::csm::Model;
using isocsm::csm::Table;

namespace {

Table grid(std::size_t axes, double offset)
{
    std::vector<std::vector<double>> all(axes, Table::uniform(-0.175, 0.875, 3));
    std::size_t count = 1;
    for (std::size_t a = 0; a < axes; ++a)
        count *= 3;
    std::vector<double> values(count);
    for (std::size_t k = 0; k < count; ++k)
        values[k] = offset + 1e-6 * double(k) / 3.0 - 1e-17 * double(k * k);
    return Table(all, values);
}

Model sample()
{
    Model model;
    model.cell = "NAND2xp33_ASAP7_75t_R";
    model.corner = "ss_0p63v_125c";
    model.vdd = 0.63;
    model.input = "A";
    model.output = "Y";
    model.side_state = {{"B", 1}};
    model.nodes = {"X", "Y"};

    Model::Term stack;
    stack.current = {"X", {"A", "X", "Y"}, grid(3, 1e-5)};
    Model::Term output;
    output.current = {"Y", {"A", "X", "Y"}, grid(3, -2e-5)};
    output.weight = -0.5;
    model.currents = {stack, output};

    model.cap_axes = {"A", "X", "Y"};
    model.capacitance.assign(3, {});
    for (int k = 0; k < 3; ++k)
        for (int j = 0; j < 3; ++j)
            model.capacitance[k].push_back(grid(3, (k == j ? 1e-16 : -1e-17) * (1 + k + 3 * j)));
    model.runs = {"3f2a", "b91c"};
    return model;
}

void expect_same(const Table& a, const Table& b)
{
    EXPECT_EQ(a.axes(), b.axes());
    EXPECT_EQ(a.values(), b.values());
}

fs::path scratch(const std::string& name)
{
    const fs::path folder = fs::temp_directory_path() / ("isocsm_model_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    return folder / name;
}

}  // namespace

TEST(Model, RoundTripIsExact)
{
    const Model model = sample();
    const fs::path path = scratch("round.json");
    isocsm::csm::save_model(model, path);
    const Model back = isocsm::csm::load_model(path);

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
    ASSERT_EQ(back.capacitance.size(), 3u);
    for (int k = 0; k < 3; ++k) {
        ASSERT_EQ(back.capacitance[k].size(), 3u);
        for (int j = 0; j < 3; ++j)
            expect_same(back.capacitance[k][j], model.capacitance[k][j]);
    }
    EXPECT_EQ(back.runs, model.runs);
    fs::remove(path);
}

TEST(Model, TruncatedFileFails)
{
    const fs::path path = scratch("truncated.json");
    isocsm::csm::save_model(sample(), path);
    const std::string text = isocsm::read_text(path);
    for (double share : {0.999, 0.5, 0.01}) {
        isocsm::write_text(path, text.substr(0, std::size_t(double(text.size()) * share)));
        EXPECT_THROW(isocsm::csm::load_model(path), Error) << share;
    }
    fs::remove(path);
}

TEST(Model, GarbledFileFails)
{
    const fs::path path = scratch("garbled.json");
    isocsm::csm::save_model(sample(), path);
    const auto document = nlohmann::json::parse(isocsm::read_text(path));

    // a value of the wrong kind, a table one value short, an unknown control,
    // a missing key and a foreign format
    std::vector<nlohmann::json> changed(5, document);
    changed[0]["vdd"] = "0.63";
    changed[1]["currents"][1]["table"]["values"].erase(0);
    changed[2]["currents"][0]["controls"][0] = "C";
    changed[3].erase("cap_axes");
    changed[4]["format"] = "other-csm";
    for (std::size_t k = 0; k < changed.size(); ++k) {
        isocsm::write_text(path, changed[k].dump());
        EXPECT_THROW(isocsm::csm::load_model(path), Error) << k;
    }

    isocsm::write_text(path, "Y 0.63 A\n");
    EXPECT_THROW(isocsm::csm::load_model(path), Error);
    EXPECT_THROW(isocsm::csm::load_model(path.parent_path() / "missing.json"), Error);
    fs::remove(path);
}

TEST(Model, InconsistentModelIsNotWritten)
{
    Model model = sample();
    model.nodes = {"Y", "X"};
    EXPECT_THROW(isocsm::csm::save_model(model, scratch("bad.json")), Error);

    model = sample();
    model.capacitance.pop_back();
    EXPECT_THROW(isocsm::csm::save_model(model, scratch("bad.json")), Error);
}
