// =============================================================================
// test_writer.cpp  Liberty fragments, merge and read-back
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>

#include <unistd.h>

#include "base/error.hpp"
#include "base/files.hpp"
#include "kit/header.hpp"
#include "kit/liberty_reader.hpp"
#include "liberty/writer.hpp"

using namespace isocsm;

namespace {

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;

kit::Header test_header()
{
    kit::Header header;
    header.nom_voltage = 0.7;
    header.input_threshold_rise = header.input_threshold_fall = 50;
    header.output_threshold_rise = header.output_threshold_fall = 50;
    header.slew_lower_rise = header.slew_lower_fall = 10;
    header.slew_upper_rise = header.slew_upper_fall = 90;
    header.slew_derate = 1;
    header.time_unit = "1ps";
    header.voltage_unit = "1V";
    header.current_unit = "1mA";
    header.pulling_resistance_unit = "1kohm";
    header.leakage_power_unit = "1pW";
    header.capacitive_load_unit = "1,ff";
    header.time_scale = 1e-12;
    header.capacitance_scale = 1e-15;
    return header;
}

corner::Corner test_corner() { return corner::Corner{"tt", 0.63, -40, false}; }

// Table whose entry [i][j] is base + i ps + j / 10 ps, on slews and loads given in seconds and farads
timing::Table2 table(std::vector<double> slews, std::vector<double> loads, double base)
{
    timing::Table2 result{slews, loads, {}};
    for (std::size_t i = 0; i < slews.size(); ++i) {
        result.values.emplace_back();
        for (std::size_t j = 0; j < loads.size(); ++j)
            result.values.back().push_back(base + i * ps + j * 0.1 * ps);
    }
    return result;
}

liberty::Timing arc(const std::string& pin, const std::string& sense, std::vector<double> slews,
                    std::vector<double> loads)
{
    liberty::Timing timing;
    timing.related_pin = pin;
    timing.timing_sense = sense;
    timing.rise = {true, table(slews, loads, 7.123456789 * ps), table(slews, loads, 11 * ps)};
    timing.fall = {false, table(slews, loads, 6 * ps), table(slews, loads, 9 * ps)};
    return timing;
}

const std::vector<double> kit_slews = {5 * ps, 10 * ps, 20 * ps};
const std::vector<double> kit_loads = {0.72 * ff, 1.44 * ff, 2.88 * ff};

liberty::Cell inverter()
{
    liberty::Cell cell;
    cell.name = "INVx1_ASAP7_75t_R";
    cell.area = 0.04374;
    cell.inputs = {{"A", 0.63 * ff, 0.62 * ff, 0.64 * ff}};
    cell.output.name = "Y";
    cell.output.function = "(!A)";
    cell.output.timings = {arc("A", "negative_unate", kit_slews, kit_loads)};
    return cell;
}

liberty::Cell nand()
{
    liberty::Cell cell;
    cell.name = "NAND2xp33_ASAP7_75t_R";
    cell.area = 0.08748;
    cell.inputs = {{"A", 0.5 * ff, 0.49 * ff, 0.51 * ff}, {"B", 0.52 * ff, 0.5 * ff, 0.54 * ff}};
    cell.output.name = "Y";
    cell.output.function = "(!A) + (!B)";
    auto refined_slews = kit_slews;
    refined_slews.insert(refined_slews.begin() + 2, 15 * ps);
    cell.output.timings = {arc("A", "negative_unate", refined_slews, kit_loads),
                           arc("B", "negative_unate", kit_slews, {0.72 * ff, 1.44 * ff, 2.16 * ff, 2.88 * ff})};
    cell.output.timings[1].when = "A";
    cell.output.timings[1].sdf_cond = "A == 1'b1";
    return cell;
}

std::vector<double> numbers(const kit::Attribute& attribute)
{
    std::vector<double> values;
    for (const auto& entry : attribute.values) {
        std::stringstream stream(entry);
        std::string item;
        while (std::getline(stream, item, ','))
            values.push_back(std::stod(item));
    }
    return values;
}

double simple(const kit::Group& group, const std::string& name)
{
    return std::stod(group.require(name).values.at(0));
}

}  // namespace

// -----------------------------------------------------------------------------
// Read-back
// -----------------------------------------------------------------------------

TEST(Writer, MergedLibraryReadsBack)
{
    auto header = test_header();
    std::vector<std::string> fragments = {liberty::cell_fragment(nand(), header),
                                          liberty::cell_fragment(inverter(), header)};
    auto text = liberty::merge_library(test_corner(), header, fragments);
    auto library = kit::parse_liberty(text, "merged.lib");

    ASSERT_EQ(library.names.size(), 1u);
    EXPECT_EQ(library.names[0], "isocsm_asap7_tt_0p63v_m40c");
    auto read = kit::read_header(library);
    EXPECT_DOUBLE_EQ(read.time_scale, 1e-12);
    EXPECT_DOUBLE_EQ(read.capacitance_scale, 1e-15);
    EXPECT_DOUBLE_EQ(read.nom_voltage, 0.63);
    EXPECT_DOUBLE_EQ(read.slew_upper_fall, 90);
    EXPECT_DOUBLE_EQ(simple(library, "nom_temperature"), -40);
    EXPECT_EQ(library.require("default_operating_conditions").values.at(0), "tt_0p63v_m40c");
    ASSERT_NE(library.child("operating_conditions", "tt_0p63v_m40c"), nullptr);
    EXPECT_DOUBLE_EQ(simple(*library.child("operating_conditions", "tt_0p63v_m40c"), "voltage"), 0.63);

    // Templates for 3x3, 4x3 and 3x4 tables
    EXPECT_NE(library.child("lu_table_template", "delay_template_3x3"), nullptr);
    EXPECT_NE(library.child("lu_table_template", "delay_template_4x3"), nullptr);
    EXPECT_NE(library.child("lu_table_template", "delay_template_3x4"), nullptr);

    // One point: the NAND2 A arc, cell_rise at 15 ps and 1.44 fF
    const auto* cell = library.child("cell", "NAND2xp33_ASAP7_75t_R");
    ASSERT_NE(cell, nullptr);
    EXPECT_DOUBLE_EQ(simple(*cell, "area"), 0.08748);
    const auto* output = cell->child("pin", "Y");
    ASSERT_NE(output, nullptr);
    EXPECT_DOUBLE_EQ(simple(*output, "max_capacitance"), 2.88);
    auto timings = output->children("timing");
    ASSERT_EQ(timings.size(), 2u);
    const auto* rise = timings[0]->children("cell_rise").at(0);
    EXPECT_EQ(numbers(rise->require("index_1")), (std::vector<double>{5, 10, 15, 20}));
    EXPECT_EQ(numbers(rise->require("index_2")), (std::vector<double>{0.72, 1.44, 2.88}));
    auto values = numbers(rise->require("values"));
    ASSERT_EQ(values.size(), 12u);
    EXPECT_DOUBLE_EQ(values[2 * 3 + 1], 9.22346);  // 7.123456789 + 2 + 0.1, six digits

    EXPECT_EQ(timings[1]->require("when").values.at(0), "A");
    EXPECT_EQ(timings[1]->require("sdf_cond").values.at(0), "A == 1'b1");
    EXPECT_EQ(timings[0]->find("when"), nullptr);
    EXPECT_EQ(timings[1]->require("timing_type").values.at(0), "combinational");

    const auto* pin = cell->child("pin", "B");
    ASSERT_NE(pin, nullptr);
    EXPECT_DOUBLE_EQ(simple(*pin, "capacitance"), 0.52);
    EXPECT_DOUBLE_EQ(simple(*pin, "rise_capacitance"), 0.5);
    EXPECT_DOUBLE_EQ(simple(*pin, "fall_capacitance"), 0.54);
    EXPECT_EQ(pin->require("direction").values.at(0), "input");
    ASSERT_NE(cell->child("pg_pin", "VSS"), nullptr);
    EXPECT_EQ(cell->child("pg_pin", "VSS")->require("pg_type").values.at(0), "primary_ground");
}

TEST(Writer, CellsSortedWhateverTheOrder)
{
    auto header = test_header();
    auto first = liberty::cell_fragment(inverter(), header);
    auto second = liberty::cell_fragment(nand(), header);
    auto forward = liberty::merge_library(test_corner(), header, {first, second});
    auto backward = liberty::merge_library(test_corner(), header, {second, first});
    EXPECT_EQ(forward, backward);

    auto library = kit::parse_liberty(forward, "sorted.lib");
    auto cells = library.children("cell");
    ASSERT_EQ(cells.size(), 2u);
    EXPECT_EQ(cells[0]->names.at(0), "INVx1_ASAP7_75t_R");
    EXPECT_EQ(cells[1]->names.at(0), "NAND2xp33_ASAP7_75t_R");
}

TEST(Writer, CheckLibraryName)
{
    auto header = test_header();
    auto corner = test_corner();
    corner.kit_check = true;
    auto library = kit::parse_liberty(
        liberty::merge_library(corner, header, {liberty::cell_fragment(inverter(), header)}), "check.lib");
    EXPECT_EQ(library.names.at(0), "isocsm_check_tt_0p63v_m40c");
}

// -----------------------------------------------------------------------------
// Refusals
// -----------------------------------------------------------------------------

TEST(Writer, NanTimeFails)
{
    auto cell = inverter();
    cell.output.timings[0].fall.delay.values[1][2] = std::nan("");
    EXPECT_THROW(liberty::cell_fragment(cell, test_header()), Error);
}

TEST(Writer, NegativeTimeFails)
{
    auto cell = inverter();
    cell.output.timings[0].rise.transition.values[0][0] = -0.01 * ps;
    EXPECT_THROW(liberty::cell_fragment(cell, test_header()), Error);

    cell = inverter();
    cell.output.timings[0].fall.transition.values[1][1] = -0.01 * ps;
    EXPECT_THROW(liberty::cell_fragment(cell, test_header()), Error);

    cell = inverter();
    cell.output.timings[0].rise.delay.slews[0] = -5 * ps;
    EXPECT_THROW(liberty::cell_fragment(cell, test_header()), Error);
}

TEST(Writer, NegativeDelayIsWritten)
{
    auto cell = inverter();
    cell.output.timings[0].fall.delay.values[1][0] = -4.00127 * ps;
    auto text = liberty::cell_fragment(cell, test_header());
    EXPECT_NE(text.find("-4.00127"), std::string::npos);

    cell.output.timings[0].rise.delay.values[0][0] = std::nan("");
    EXPECT_THROW(liberty::cell_fragment(cell, test_header()), Error);
}

TEST(Writer, GarbledCellFails)
{
    auto header = test_header();

    auto cell = inverter();
    cell.inputs[0].fall_capacitance = std::nan("");
    EXPECT_THROW(liberty::cell_fragment(cell, header), Error);

    cell = inverter();
    std::swap(cell.output.timings[0].rise, cell.output.timings[0].fall);
    EXPECT_THROW(liberty::cell_fragment(cell, header), Error);

    cell = inverter();
    cell.output.timings[0].rise.delay.values.pop_back();
    EXPECT_THROW(liberty::cell_fragment(cell, header), Error);

    cell = inverter();
    cell.output.timings[0].related_pin = "B";
    EXPECT_THROW(liberty::cell_fragment(cell, header), Error);

    cell = inverter();
    cell.output.timings[0].when = "B";
    EXPECT_THROW(liberty::cell_fragment(cell, header), Error);

    cell = inverter();
    cell.output.timings.clear();
    EXPECT_THROW(liberty::cell_fragment(cell, header), Error);

    auto unread = header;
    unread.time_scale = 0;
    EXPECT_THROW(liberty::cell_fragment(inverter(), unread), Error);
}

TEST(Writer, RepeatedOrGarbledFragmentFails)
{
    auto header = test_header();
    auto fragment = liberty::cell_fragment(inverter(), header);
    EXPECT_THROW(liberty::merge_library(test_corner(), header, {fragment, fragment}), Error);
    EXPECT_THROW(liberty::merge_library(test_corner(), header, {"pin (A) {}"}), Error);
    EXPECT_THROW(liberty::merge_library(test_corner(), header, {}), Error);
}

// -----------------------------------------------------------------------------
// Files
// -----------------------------------------------------------------------------

TEST(Writer, WritesMergedFile)
{
    auto header = test_header();
    std::vector<std::string> fragments = {liberty::cell_fragment(inverter(), header)};
    auto folder = std::filesystem::temp_directory_path() / ("isocsm_writer_" + std::to_string(::getpid()));
    auto path = folder / "tt_0p63v_m40c" / "isocsm_asap7_tt_0p63v_m40c.lib";
    liberty::write_library(path, test_corner(), header, fragments);
    EXPECT_EQ(read_text(path), liberty::merge_library(test_corner(), header, fragments));
    std::size_t files = 0;
    for (const auto& entry : std::filesystem::directory_iterator(path.parent_path())) {
        EXPECT_EQ(entry.path(), path) << "left behind: " << entry.path();
        ++files;
    }
    EXPECT_EQ(files, 1u);
    std::filesystem::remove_all(folder);
}

// The committed sample is this test's output. ISOCSM_WRITE_CASES=1 rewrites it.
TEST(Writer, SampleMatchesCommittedCase)
{
    auto header = test_header();
    auto text = "/* Generated by unit_liberty Writer.SampleMatchesCommittedCase from synthetic tables */\n" +
                liberty::merge_library(test_corner(), header,
                                       {liberty::cell_fragment(nand(), header),
                                        liberty::cell_fragment(inverter(), header)});
    std::filesystem::path sample = std::string(ISOCSM_CASES_DIR) + "/liberty/sample_tt_0p63v_m40c.lib";
    if (const char* write = std::getenv("ISOCSM_WRITE_CASES"); write && std::string(write) == "1")
        write_text(sample, text);
    ASSERT_TRUE(std::filesystem::exists(sample)) << sample;
    EXPECT_EQ(read_text(sample), text);
}
