// =============================================================================
// test_slices.cpp  Four-axis tables played in ngspice as table3D slices
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/slices.hpp"
#include "csm/table.hpp"
#include "spice/spice.hpp"

namespace fs = std::filesystem;
using namespace isocsm;
using namespace isocsm::csm;

namespace {

// -----------------------------------------------------------------------------
// Shared table
// -----------------------------------------------------------------------------

constexpr double femto = 1e-15;
constexpr double bound = 1e-6;  // relative, ngspice against Table::value

fs::path build_folder()
{
    return fs::read_symlink("/proc/self/exe").parent_path();
}

fs::path case_file(const std::string& name)
{
    return fs::path(ISOCSM_CASES_DIR) / "slices" / name;
}

// Capacitance-like values in F that no multilinear function follows
double shape(double a, double b, double c, double d)
{
    return femto * (1.3 + 0.4 * a + 0.2 * b - 0.3 * c + 0.5 * d + 0.6 * a * b + 0.35 * c * d + 0.25 * a * b * c * d +
                    0.8 * std::sin(2 * a + b) + 0.3 * c * c + 0.2 * std::exp(d));
}

// Axes 0 and 3 are not uniform, axis 2 has five points, axis 1 three
const std::vector<std::vector<double>> grid{
    {-0.1, 0.15, 0.5, 0.8},
    {0.0, 0.35, 0.7},
    {-0.175, 0.0875, 0.35, 0.6125, 0.875},
    {0.0, 0.25, 0.6, 0.9},
};

Table four_axes()
{
    std::vector<double> values;
    for (double a : grid[0])
        for (double b : grid[1])
            for (double c : grid[2])
                for (double d : grid[3])
                    values.push_back(shape(a, b, c, d));
    return Table(grid, values);
}

spice::RunOptions run_options()
{
    spice::RunOptions options;
    options.cache_root = build_folder() / "slices_cache";
    options.jobs = 1;
    options.progress = false;
    return options;
}

double relative(double value, double reference)
{
    return std::fabs(value - reference) / std::fabs(reference);
}

std::vector<double> played(const spice::Deck& deck, std::size_t points)
{
    return slice_values(spice::run(deck, run_options()), points, femto);
}

// Off the grid on every axis, in the last interval of axes 0, 2 and 3. Axis 3
// sits a third of the way from 0.6 to 0.9, so a swap of its two weights shows.
const std::array<double, 4> off_grid{0.62, 0.2, 0.7, 0.7};

}  // namespace

// -----------------------------------------------------------------------------
// Slice files
// -----------------------------------------------------------------------------

TEST(SliceFiles, CornersAllDiffer)
{
    auto values = four_axes().values();
    std::sort(values.begin(), values.end());
    EXPECT_EQ(std::adjacent_find(values.begin(), values.end()), values.end());
}

TEST(SliceFiles, TextReadsBackAsTheSlice)
{
    const Table table = four_axes();
    for (std::size_t k = 0; k < grid[3].size(); ++k) {
        Table slice = read_slice(slice_text(table, k));
        ASSERT_EQ(slice.dimensions(), 3u);
        for (std::size_t a = 0; a < 3; ++a)
            EXPECT_EQ(slice.axes()[a], grid[a]);
        for (std::size_t x = 0; x < grid[0].size(); ++x)
            for (std::size_t y = 0; y < grid[1].size(); ++y)
                for (std::size_t z = 0; z < grid[2].size(); ++z)
                    EXPECT_EQ(slice.at({x, y, z}), table.at({x, y, z, k}));
    }
}

TEST(SliceFiles, LayoutRunsXAlongTheRow)
{
    // 3 x, 2 y and 2 z points, value 100 z + 10 y + x at grid indices
    Table slice = read_slice(read_text(case_file("good.table")));
    ASSERT_EQ(slice.dimensions(), 3u);
    EXPECT_EQ(slice.axes()[0], (std::vector<double>{0, 1, 3}));
    EXPECT_EQ(slice.axes()[1], (std::vector<double>{-0.5, 0.5}));
    EXPECT_EQ(slice.axes()[2], (std::vector<double>{0, 2e-3}));
    EXPECT_EQ(slice.at({2, 0, 1}), 102);
    EXPECT_EQ(slice.at({1, 1, 0}), 11);
    EXPECT_EQ(slice.at({0, 1, 1}), 110);
}

TEST(SliceFiles, GarbledOrWrongSizeFails)
{
    for (const char* name : {"garbled_number.table", "suffix.table", "hex.table", "not_finite.table",
                             "short_row.table", "long_row.table", "missing_row.table", "extra_row.table",
                             "one_point.table", "fractional_count.table", "not_increasing.table",
                             "spaces_line.table", "empty.table"})
        EXPECT_THROW(read_slice(read_text(case_file(name))), Error) << name;
}

TEST(SliceFiles, RejectsBadTables)
{
    const Table table = four_axes();
    EXPECT_NO_THROW(slice_text(table, 3));
    EXPECT_THROW(slice_text(table, 4), Error);

    // three and five axes
    const Table three({{0, 1}, {0, 1}, {0, 1}}, std::vector<double>(8, 1.0));
    const Table five({{0, 1}, {0, 1}, {0, 1}, {0, 1}, {0, 1}}, std::vector<double>(32, 1.0));
    EXPECT_THROW(slice_text(three, 0), Error);
    EXPECT_THROW(slice_text(five, 0), Error);
    EXPECT_THROW(slice_text(Table(), 0), Error);
    EXPECT_THROW(slice_lines(three, "cap", {"a", "b", "c", "d"}, "out"), Error);
    EXPECT_THROW(slice_lines(five, "cap", {"a", "b", "c", "d"}, "out"), Error);

    // one point on an axis and a value that is not finite never make a table
    EXPECT_THROW(Table({{0, 1}, {0, 1}, {0}, {0, 1}}, std::vector<double>(8, 1.0)), Error);
    std::vector<double> values(16, 1.0);
    values[5] = std::nan("");
    EXPECT_THROW(Table({{0, 1}, {0, 1}, {0, 1}, {0, 1}}, values), Error);
    values[5] = INFINITY;
    EXPECT_THROW(Table({{0, 1}, {0, 1}, {0, 1}, {0, 1}}, values), Error);
}

TEST(SliceLines, RejectsBadNamesAndUnits)
{
    const Table table = four_axes();
    EXPECT_NO_THROW(slice_lines(table, "cap_y2", {"a", "b", "c", "d"}, "out"));
    for (const char* name : {"", "Cap", "2cap", "cap-y", "cap y"})
        EXPECT_THROW(slice_lines(table, name, {"a", "b", "c", "d"}, "out"), Error) << "'" << name << "'";
    EXPECT_THROW(slice_lines(table, "cap", {"a", "", "c", "d"}, "out"), Error);
    EXPECT_THROW(slice_lines(table, "cap", {"a", "b", "c d", "d"}, "out"), Error);
    EXPECT_THROW(slice_lines(table, "cap", {"a", "b", "c", "v(d)"}, "out"), Error);
    EXPECT_THROW(slice_lines(table, "cap", {"a", "b", "c", "d"}, ""), Error);
    EXPECT_THROW(slice_lines(table, "cap", {"a", "b", "c", "d"}, "out", 0.0), Error);
    EXPECT_THROW(slice_lines(table, "cap", {"a", "b", "c", "d"}, "out", -femto), Error);
    EXPECT_THROW(slice_lines(table, "cap", {"a", "b", "c", "d"}, "out", std::nan("")), Error);
}

TEST(SliceDeck, RejectsBadPoints)
{
    const Table table = four_axes();
    const fs::path folder = build_folder() / "slices_bad_points";
    EXPECT_THROW(slice_deck(table, {}, folder, femto), Error);
    EXPECT_THROW(slice_deck(table, {{0.1, 0.1, std::nan(""), 0.1}}, folder, femto), Error);
    EXPECT_THROW(slice_deck(table, {{0.1, 0.1, 0.1, INFINITY}}, folder, femto), Error);
}

// -----------------------------------------------------------------------------
// ngspice
// -----------------------------------------------------------------------------

TEST(Slices, OffTheGridMatchesTable)
{
    const Table table = four_axes();
    const auto deck = slice_deck(table, {off_grid}, build_folder() / "slices_off_grid", femto);
    const double got = played(deck, 1).at(0);
    const double want = table.value(std::vector<double>(off_grid.begin(), off_grid.end()));
    std::printf("off the grid: ngspice %.15e F, Table %.15e F, relative %.2e\n", got, want, relative(got, want));
    EXPECT_LT(relative(got, want), bound);
}

TEST(Slices, FourthAxisOnGridPointMatchesTable)
{
    // Axis 3 on its first, an interior and its last point, so one slice
    // carries all the weight. The other axes stay off the grid.
    const Table table = four_axes();
    const std::vector<std::array<double, 4>> points{{0.3, 0.5, 0.1, 0.0}, {0.3, 0.5, 0.1, 0.6}, {0.05, 0.1, 0.8, 0.9}};
    const auto deck = slice_deck(table, points, build_folder() / "slices_on_grid", femto);
    const auto got = played(deck, points.size());
    for (std::size_t p = 0; p < points.size(); ++p) {
        const double want = table.value(std::vector<double>(points[p].begin(), points[p].end()));
        std::printf("axis 3 at %.2f: ngspice %.15e F, Table %.15e F, relative %.2e\n", points[p][3], got[p], want,
                    relative(got[p], want));
        EXPECT_LT(relative(got[p], want), bound) << "point " << p;
    }
}

TEST(Slices, OutsideTheGridHoldsTheEdgeSlice)
{
    // Past the grid table3D holds the edge of axes 0 to 2, while the hats
    // extend axis 3 as Table does
    const Table table = four_axes();
    const std::array<double, 4> point{0.9, -0.05, 0.4, 0.95};
    const auto deck = slice_deck(table, {point}, build_folder() / "slices_outside", femto);
    const double got = played(deck, 1).at(0);
    const double held = table.value(std::vector<double>{0.8, 0.0, 0.4, 0.95});
    const double extended = table.value(std::vector<double>(point.begin(), point.end()));
    std::printf("outside: ngspice %.15e F, Table at the held point %.15e F (relative %.2e), Table extended %.15e F\n",
                got, held, relative(got, held), extended);
    EXPECT_LT(relative(got, held), bound);
    EXPECT_GT(relative(got, extended), 1000 * bound);
}

TEST(Slices, WrongWeightsAreCaught)
{
    const Table table = four_axes();
    const auto deck = slice_deck(table, {off_grid}, build_folder() / "slices_off_grid", femto);
    const double want = table.value(std::vector<double>(off_grid.begin(), off_grid.end()));

    // the slices summed without weights
    spice::Deck unweighted = deck;
    unweighted.text = std::regex_replace(deck.text, std::regex(R"(\*v\(table_w\d+\))"), "");
    ASSERT_NE(unweighted.text, deck.text);

    // the two weights of the interval swapped
    spice::Deck swapped = deck;
    swapped.text = std::regex_replace(deck.text, std::regex(R"(\*v\(table_w2\))"), "*v(table_wX)");
    swapped.text = std::regex_replace(swapped.text, std::regex(R"(\*v\(table_w3\))"), "*v(table_w2)");
    swapped.text = std::regex_replace(swapped.text, std::regex(R"(\*v\(table_wX\))"), "*v(table_w3)");
    ASSERT_NE(swapped.text, deck.text);

    const double right = played(deck, 1).at(0);
    const double without = played(unweighted, 1).at(0);
    const double exchanged = played(swapped, 1).at(0);
    std::printf("right %.2e, without weights %.2e, swapped weights %.2e (relative to Table)\n", relative(right, want),
                relative(without, want), relative(exchanged, want));
    EXPECT_LT(relative(right, want), bound);
    EXPECT_GT(relative(without, want), 1000 * bound);
    EXPECT_GT(relative(exchanged, want), 1000 * bound);
}

TEST(Slices, ShortSliceFileFailsTheRun)
{
    // table3D stops ngspice with exit 1 on a block that runs out of rows
    const Table table = four_axes();
    const fs::path folder = build_folder() / "slices_short";
    auto deck = slice_deck(table, {off_grid}, folder, femto);
    const fs::path file = folder / slice_file_name("table", 2);
    std::string text = read_text(file);
    text.erase(text.find_last_of('\n', text.size() - 2) + 1);
    write_text(file, text);
    EXPECT_THROW(spice::run(deck, run_options()), Error);
}
