// =============================================================================
// test_capacitance_grid.cpp  Capacitance tables against AC runs off the grid
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/extract.hpp"
#include "csm/setup.hpp"
#include "csm/structure.hpp"
#include "kit/kit.hpp"
#include "spice/spice.hpp"

using namespace isocsm;
using namespace isocsm::csm;

namespace {

constexpr double vdd = 0.7;  // V, tt_0p70v_25c
constexpr double pi = 3.14159265358979323846;

struct Case {
    Setup setup;
    ArcState state;
    Stage stage;
    Model model;
    std::vector<double> bias;  // V, over the model's cap_axes
};

// The cache is the project's, which the CI characterisation reads
Case make_case(const std::string& cell, const ArcState& state, const std::vector<double>& bias)
{
    Case made;
    spice::RunOptions run;
    run.cache_root = project_root() / "build" / "cache";
    run.jobs = 1;
    run.progress = false;
    made.setup = make_setup(kit::KitPaths::from_environment(), cell, "tt_0p70v_25c", "tt", vdd, 25,
                            project_root() / "build", run);
    made.state = state;
    auto view = kit::flatten(read_text(made.setup.netlist_file), cell);
    made.stage = derive_stage(view, state.input, state.output, state.side);
    made.model = extract(made.setup, made.state, made.stage);
    made.bias = bias;
    if (bias.size() != made.model.cap_axes.size())
        throw Error(cell + ": a bias of " + std::to_string(bias.size()) + " voltages for "
                    + std::to_string(made.model.cap_axes.size()) + " axes");
    return made;
}

// BUFx4 A over (A, AN, Y) and AOI22xp5 A1 over (A1, XN, XP, Y), each bias
// between grid points on every axis and inside the switching region
const Case& two_stage()
{
    static const Case made = make_case("BUFx4_ASAP7_75t_L", ArcState{"A", "Y", {}}, {0.31, 0.37, 0.30});
    return made;
}

const Case& two_sided()
{
    static const Case made = make_case("AOI22xp5_ASAP7_75t_L", ArcState{"A1", "Y", {{"A2", 1}, {"B1", 0}, {"B2", 0}}},
                                       {0.30, 0.10, 0.65, 0.45});
    return made;
}

// C_kj at the bias from one AC run a column, the deck of the tables with the
// sources set to the bias
std::vector<std::vector<double>> direct_matrix(const Case& arc)
{
    const auto& names = arc.model.cap_axes;
    const std::size_t count = names.size();
    std::vector<std::string> sources{input_source()};
    for (const auto& node : arc.stage.nodes)
        sources.push_back(node_source(node));
    std::string currents;
    for (const auto& source : sources)
        currents += " imag(i(" + source + "))";

    std::ostringstream sweep;
    for (std::size_t j = 0; j < count; ++j)
        sweep << "alter " << sources[j] << " ac = 1\n"
              << "ac lin 1 " << spice_number(ac_frequency) << " " << spice_number(ac_frequency) << "\n"
              << "wrdata result.txt" << currents << "\ndestroy all\n"
              << "alter " << sources[j] << " ac = 0\n";
    std::vector<double> nodes(arc.bias.begin() + 1, arc.bias.end());
    auto deck = arc_deck("ac_caps.sp", arc.setup, arc.state,
                         {{"sources", source_lines(arc.setup, arc.state, arc.stage, arc.bias[0], nodes, true)},
                          {"sweep", sweep.str()}},
                         count, 1 + count, " off the grid");
    deck.retry_options = capacitance_retry;
    auto rows = spice::run(deck, arc.setup.run).rows;

    std::vector<std::vector<double>> matrix(count, std::vector<double>(count));
    for (std::size_t j = 0; j < count; ++j)
        for (std::size_t k = 0; k < count; ++k)
            matrix[k][j] = -rows[j][1 + k] / (2 * pi * ac_frequency);
    return matrix;
}

double largest(const std::vector<std::vector<double>>& matrix)
{
    double value = 0;
    for (const auto& row : matrix)
        for (double entry : row)
            value = std::max(value, std::fabs(entry));
    return value;
}

// Largest |table - direct| over the matrix, each entry as a share of the
// own capacitance of its row (C_kk), which sets how far it moves node k,
// with the tables read at point
double matrix_gap(const Case& arc, const std::vector<std::vector<double>>& direct, const std::vector<double>& point,
                  std::string* where = nullptr)
{
    double gap = 0;
    for (std::size_t k = 0; k < direct.size(); ++k)
        for (std::size_t j = 0; j < direct.size(); ++j) {
            double value = std::fabs(arc.model.capacitance[k][j].value(point) - direct[k][j]) / std::fabs(direct[k][k]);
            if (value > gap) {
                gap = value;
                if (where)
                    *where = "C_" + arc.model.cap_axes[k] + "," + arc.model.cap_axes[j];
            }
        }
    return gap;
}

// The bias lies between grid points on every axis
void expect_off_grid(const Case& arc)
{
    const auto& axes = arc.model.capacitance[0][0].axes();
    for (std::size_t a = 0; a < axes.size(); ++a) {
        auto upper = std::upper_bound(axes[a].begin(), axes[a].end(), arc.bias[a]);
        ASSERT_TRUE(upper != axes[a].begin() && upper != axes[a].end()) << arc.model.cap_axes[a];
        double below = *(upper - 1), above = *upper;
        EXPECT_GT(std::min(arc.bias[a] - below, above - arc.bias[a]), 0.1 * (above - below))
            << arc.model.cap_axes[a] << " lies on a grid line";
    }
}

// Interpolation on the study's grid against the direct entries, each a
// share of its row's own capacitance. Measured at tt_0p70v_25c on the grids
// of 9 points (3D) and 5 (4D): BUFx4 A 1.5% (C_Y,AN) and AOI22xp5 A1 7.3%
// (C_XN,A1). Each bound lies below the shift of every axis read at a rail
// instead of the bias, so an axis dropped from a table is caught: BUFx4 A
// moves C_A,AN by 2.8%, and every other axis moves an entry of its model by
// 11% (BUFx4) or 27% (AOI22xp5) or more.
constexpr double two_stage_bound = 0.025;
constexpr double two_sided_bound = 0.10;

void check(const Case& arc, double grid_bound)
{
    expect_off_grid(arc);
    auto direct = direct_matrix(arc);
    std::string where;
    double gap = matrix_gap(arc, direct, arc.bias, &where);
    std::printf("%s %s: largest entry %.4f fF, table against AC %.3f%% of its row's own capacitance (%s)\n",
                arc.setup.cell.c_str(), arc.state.label().c_str(), largest(direct) * 1e15, 100 * gap, where.c_str());
    EXPECT_LT(gap, grid_bound);

    // every axis matters at this bias: read at either rail instead, the
    // tables move some entry past the bound
    for (std::size_t a = 0; a < arc.bias.size(); ++a) {
        double shift = 0;
        std::string moved;
        for (double rail : {0.0, vdd}) {
            auto dropped = arc.bias;
            dropped[a] = rail;
            std::string entry;
            double value = matrix_gap(arc, direct, dropped, &entry);
            if (value > shift) {
                shift = value;
                moved = entry + " at " + (rail > 0 ? "VDD" : "0 V");
            }
        }
        std::printf("  %s read at a rail: %.3f%% (%s)\n", arc.model.cap_axes[a].c_str(), 100 * shift, moved.c_str());
        EXPECT_GT(shift, grid_bound) << arc.model.cap_axes[a];
    }
}

}  // namespace

TEST(CapacitanceGrid, TwoStageEntryOffTheGridMatchesAc)
{
    check(two_stage(), two_stage_bound);
}

TEST(CapacitanceGrid, TwoSidedEntryOffTheGridMatchesAc)
{
    check(two_sided(), two_sided_bound);
}

TEST(CapacitanceGrid, GridCountsParse)
{
    auto grid = parse_capacitance_grid("16,9,5");
    EXPECT_EQ(grid.points(2), 16u);
    EXPECT_EQ(grid.points(3), 9u);
    EXPECT_EQ(grid.points(4), 5u);
    EXPECT_EQ(capacitance_grid_text(grid), "16,9,5");
    EXPECT_EQ(parse_capacitance_grid("2,2,2").points(4), 2u);
    EXPECT_THROW(grid.points(5), Error);
    for (const char* garbled : {"", "16,9", "16,9,5,5", "16,,5", "16,9,x", "16,9,1", "-3,9,5", "16 ,9,5"})
        EXPECT_THROW(parse_capacitance_grid(garbled), Error) << garbled;
}

TEST(CapacitanceGrid, AxisHoldsTheCountAndTheSpan)
{
    CapacitanceGrid grid = parse_capacitance_grid("11,9,5");
    for (auto kind : {AxisKind::input, AxisKind::output, AxisKind::stage, AxisKind::stack}) {
        auto span = span_of(kind);
        double low = vdd * span.low / steps_per_vdd, high = vdd * span.high / steps_per_vdd;
        auto four = capacitance_axis(vdd, kind, 4, grid);
        ASSERT_EQ(four.size(), 5u) << kind_name(kind);
        EXPECT_NEAR(four.front(), low, 1e-12);
        EXPECT_NEAR(four.back(), high, 1e-12);
        auto three = capacitance_axis(vdd, kind, 3, grid);
        std::size_t ends = (low < -0.25 * vdd - 1e-9 ? 1 : 0) + (high > 1.25 * vdd + 1e-9 ? 1 : 0);
        ASSERT_EQ(three.size(), 9u + ends) << kind_name(kind);
        EXPECT_NEAR(three.front(), low, 1e-12);
        EXPECT_NEAR(three.back(), high, 1e-12);
        EXPECT_EQ(capacitance_axis(vdd, kind, 2, grid).size(), 11u + ends) << kind_name(kind);
    }
}
