// =============================================================================
// test_tables.cpp  Liberty timing tables and their differences
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <string>

#include "base/error.hpp"
#include "kit/liberty_reader.hpp"
#include "verify/tables.hpp"
#include "../headers.hpp"

using namespace isocsm;
using verify::table_difference;

namespace {

constexpr double ps = 1e-12;
constexpr double ff = 1e-15;

using Tables = std::map<std::string, timing::Table2>;

// 2 slews by 3 loads, every entry at value
timing::Table2 flat(double value)
{
    return {{10 * ps, 40 * ps}, {1 * ff, 2 * ff, 4 * ff}, {{value, value, value}, {value, value, value}}};
}

kit::Header picosecond_header()
{
    auto header = testing_support::header_of(10, 90, 1);
    header.time_scale = 1e-12;
    header.capacitance_scale = 1e-15;
    return header;
}

const char* const two_groups = R"(library (test) {
  cell (AND2) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (t) { index_1 ("10, 40"); index_2 ("1, 2"); values ("5, 6", "7, 8"); }
        rise_transition (t) { index_1 ("10, 40"); index_2 ("1, 2"); values ("9, 10", "11, 12"); }
        cell_fall (t) { index_1 ("10, 40, 80"); index_2 ("1"); values ("1", "2", "3"); }
        fall_transition (t) { index_1 ("10, 40, 80"); index_2 ("1"); values ("4", "5", "6"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (t) { index_1 ("10"); index_2 ("1"); values ("1"); }
        rise_transition (t) { index_1 ("10"); index_2 ("1"); values ("1"); }
        cell_fall (t) { index_1 ("10"); index_2 ("1"); values ("1"); }
        fall_transition (t) { index_1 ("10"); index_2 ("1"); values ("1"); }
      }
    }
  }
}
)";

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw Error("test text has no '" + from + "'");
    return text.replace(at, from.size(), to);
}

std::vector<verify::TimingGroup> groups_of(const std::string& text)
{
    return verify::timing_groups_of(kit::parse_liberty(text, "test.lib"), "AND2", picosecond_header());
}

}  // namespace

// -----------------------------------------------------------------------------
// Differences
// -----------------------------------------------------------------------------

// 0.5 ps more on one of six 50 ps entries: +1% of the reference one way,
// -0.5 ps over 50.5 ps the other
TEST(TableDifference, OneEntryInBothOrders)
{
    auto base = flat(50 * ps);
    auto changed = base;
    changed.values[1][2] = 50.5 * ps;

    auto forward = table_difference({{"cell_rise", changed}}, {{"cell_rise", base}});
    EXPECT_EQ(forward.entries, 6u);
    EXPECT_NEAR(forward.worst_seconds, 0.5 * ps, 1e-18);
    EXPECT_NEAR(forward.worst_percent, 1.0, 1e-9);
    EXPECT_DOUBLE_EQ(forward.median_percent, 0);
    EXPECT_DOUBLE_EQ(forward.median_seconds, 0);
    EXPECT_EQ(forward.worst_seconds_at, "cell_rise at 40 ps, 4 fF");

    auto backward = table_difference({{"cell_rise", base}}, {{"cell_rise", changed}});
    EXPECT_NEAR(backward.worst_seconds, -0.5 * ps, 1e-18);
    EXPECT_NEAR(backward.worst_percent, -100 * 0.5 / 50.5, 1e-9);
    EXPECT_EQ(backward.worst_percent_at, "cell_rise at 40 ps, 4 fF");
}

// Differences of 0 to 5 ps on 100 ps: the median of 0, 1, 2, 3, 4, 5 is 2.5
TEST(TableDifference, MedianOfAnEvenCount)
{
    auto base = flat(100 * ps);
    auto changed = base;
    changed.values = {{100 * ps, 101 * ps, 98 * ps}, {103 * ps, 96 * ps, 105 * ps}};
    auto difference = table_difference({{"cell_fall", changed}}, {{"cell_fall", base}});
    EXPECT_NEAR(difference.median_seconds, 2.5 * ps, 1e-18);
    EXPECT_NEAR(difference.median_percent, 2.5, 1e-9);
    EXPECT_NEAR(difference.worst_seconds, 5 * ps, 1e-18);
}

// The worst entry keeps its sign, whichever sign is the larger
TEST(TableDifference, WorstIsTheLargerMagnitudeEitherSign)
{
    auto base = flat(100 * ps);
    auto low = base, high = base;
    low.values[0][0] = 101 * ps;
    low.values[1][1] = 97 * ps;
    high.values[0][0] = 103 * ps;
    high.values[1][1] = 99 * ps;
    EXPECT_NEAR(table_difference({{"t", low}}, {{"t", base}}).worst_seconds, -3 * ps, 1e-18);
    EXPECT_NEAR(table_difference({{"t", high}}, {{"t", base}}).worst_seconds, 3 * ps, 1e-18);
}

// 1 ps on a 10 ps entry is the worst share and 3 ps on 300 ps the worst
// time, each taken on its own
TEST(TableDifference, PercentAndTimeWorstApart)
{
    auto base = flat(300 * ps), changed = base;
    base.values[0][1] = 10 * ps;
    changed.values[0][1] = 11 * ps;
    changed.values[1][0] = 303 * ps;
    auto difference = table_difference({{"t", changed}}, {{"t", base}});
    EXPECT_NEAR(difference.worst_percent, 10, 1e-9);
    EXPECT_EQ(difference.worst_percent_at, "t at 10 ps, 2 fF");
    EXPECT_NEAR(difference.worst_seconds, 3 * ps, 1e-18);
    EXPECT_EQ(difference.worst_seconds_at, "t at 40 ps, 1 fF");
}

// Entries of several tables are pooled
TEST(TableDifference, PoolsTables)
{
    auto base = flat(100 * ps), changed = flat(102 * ps);
    auto difference = table_difference({{"a", changed}, {"b", base}}, {{"a", base}, {"b", base}});
    EXPECT_EQ(difference.entries, 12u);
    EXPECT_NEAR(difference.median_seconds, 1 * ps, 1e-18);
}

TEST(TableDifference, OtherShapeFails)
{
    auto base = flat(50 * ps), narrow = base;
    narrow.loads.pop_back();
    for (auto& row : narrow.values)
        row.pop_back();
    EXPECT_THROW(table_difference({{"t", narrow}}, {{"t", base}}), Error);
    EXPECT_THROW(table_difference({{"t", base}}, {{"t", narrow}}), Error);

    auto moved = base;
    moved.slews[1] = 80 * ps;
    EXPECT_THROW(table_difference({{"t", moved}}, {{"t", base}}), Error);
}

TEST(TableDifference, MissingTableFails)
{
    auto base = flat(50 * ps);
    EXPECT_THROW(table_difference({{"a", base}}, {{"a", base}, {"b", base}}), Error);
    EXPECT_THROW(table_difference({{"a", base}, {"b", base}}, {{"a", base}}), Error);
    EXPECT_THROW(table_difference({}, {}), Error);
}

TEST(TableDifference, GarbledTableFails)
{
    auto base = flat(50 * ps);
    auto short_row = base;
    short_row.values[1].pop_back();
    EXPECT_THROW(table_difference({{"t", short_row}}, {{"t", base}}), Error);

    auto empty = base;
    empty.values.clear();
    EXPECT_THROW(table_difference({{"t", empty}}, {{"t", base}}), Error);

    auto broken = base;
    broken.values[0][0] = std::nan("");
    EXPECT_THROW(table_difference({{"t", broken}}, {{"t", base}}), Error);

    auto zero = base;
    zero.values[0][0] = 0;
    EXPECT_THROW(table_difference({{"t", base}}, {{"t", zero}}), Error);
}

TEST(Median, OddEvenAndEmpty)
{
    EXPECT_DOUBLE_EQ(verify::median_of({3, 1, 2}), 2);
    EXPECT_DOUBLE_EQ(verify::median_of({4, 1, 3, 2}), 2.5);
    EXPECT_THROW(verify::median_of({}), Error);
}

// -----------------------------------------------------------------------------
// Timing groups of a written library
// -----------------------------------------------------------------------------

TEST(TimingGroups, ReadsEveryGroupInSeconds)
{
    auto groups = groups_of(two_groups);
    ASSERT_EQ(groups.size(), 2u);
    EXPECT_EQ(groups[0].label(), "A@B");
    EXPECT_EQ(groups[1].label(), "A");
    EXPECT_EQ(groups[0].timing_sense, "positive_unate");

    const auto& rise = groups[0].tables.at("cell_rise");
    ASSERT_EQ(rise.slews.size(), 2u);
    EXPECT_DOUBLE_EQ(rise.slews[1], 40 * ps);
    EXPECT_DOUBLE_EQ(rise.loads[1], 2 * ff);
    EXPECT_DOUBLE_EQ(rise.values[1][0], 7 * ps);
    EXPECT_DOUBLE_EQ(groups[0].tables.at("rise_transition").values[0][1], 10 * ps);

    const auto& fall = groups[0].tables.at("fall_transition");
    ASSERT_EQ(fall.slews.size(), 3u);
    ASSERT_EQ(fall.loads.size(), 1u);
    EXPECT_DOUBLE_EQ(fall.values[2][0], 6 * ps);

    EXPECT_EQ(verify::output_pin_of(kit::parse_liberty(two_groups, "test.lib"), "AND2"), "Y");
}

TEST(TimingGroups, MissingTableFails)
{
    auto text = replaced(two_groups,
                         R"(fall_transition (t) { index_1 ("10, 40, 80"); index_2 ("1"); values ("4", "5", "6"); })",
                         "");
    EXPECT_THROW(groups_of(text), Error);
}

TEST(TimingGroups, ValuesThatDoNotFillTheGridFail)
{
    EXPECT_THROW(groups_of(replaced(two_groups, R"(values ("5, 6", "7, 8"))", R"(values ("5, 6"))")), Error);
    EXPECT_THROW(groups_of(replaced(two_groups, R"(values ("5, 6", "7, 8"))", R"(values ("5, 6", "7"))")), Error);
}

TEST(TimingGroups, GarbledNumberFails)
{
    EXPECT_THROW(groups_of(replaced(two_groups, R"(values ("5, 6", "7, 8"))", R"(values ("5, 6", "7, x8"))")),
                 Error);
    EXPECT_THROW(groups_of(replaced(two_groups, R"(values ("5, 6", "7, 8"))", R"(values ("5, 6", "7, , 8"))")),
                 Error);
}

TEST(TimingGroups, MissingCellOrGroupsFail)
{
    auto library = kit::parse_liberty(two_groups, "test.lib");
    EXPECT_THROW(verify::timing_groups_of(library, "OR2", picosecond_header()), Error);
    auto bare = kit::parse_liberty("library (test) { cell (AND2) { pin (Y) { direction : output; } } }\n", "bare.lib");
    EXPECT_THROW(verify::timing_groups_of(bare, "AND2", picosecond_header()), Error);
    EXPECT_THROW(verify::timing_groups_of(library, "AND2", testing_support::header_of(10, 90, 1)), Error);
}

TEST(TimingGroups, OutputPinMustBeOne)
{
    auto two = kit::parse_liberty(
        "library (test) { cell (HA) { pin (S) { direction : output; } pin (CO) { direction : output; } } }\n",
        "two.lib");
    EXPECT_THROW(verify::output_pin_of(two, "HA"), Error);
    auto none = kit::parse_liberty("library (test) { cell (T) { pin (A) { direction : input; } } }\n", "none.lib");
    EXPECT_THROW(verify::output_pin_of(none, "T"), Error);
}
