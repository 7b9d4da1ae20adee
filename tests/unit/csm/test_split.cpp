// =============================================================================
// test_split.cpp  Two-sided output current against a four-axis .op
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/extract.hpp"
#include "csm/setup.hpp"
#include "csm/structure.hpp"
#include "csm/transient.hpp"
#include "kit/kit.hpp"
#include "spice/spice.hpp"

using namespace isocsm;
using namespace isocsm::csm;

namespace {

constexpr double vdd = 0.7;  // V, tt_0p70v_25c

struct Split {
    Setup setup;
    ArcState state{"A1", "Y", {{"A2", 1}, {"B1", 0}, {"B2", 0}}};
    Stage stage;
    Model model;
};

// AOI22xp5 A1 with A2 high and both B low, the state of design review R13.
// The cache is the project's, which the CI characterisation reads.
const Split& aoi22()
{
    static const Split split = [] {
        Split made;
        spice::RunOptions run;
        run.cache_root = project_root() / "build" / "cache";
        run.jobs = 1;
        run.progress = false;
        made.setup = make_setup(kit::KitPaths::from_environment(), "AOI22xp5_ASAP7_75t_L", "tt_0p70v_25c", "tt", vdd,
                                25, project_root() / "build", run);
        auto view = kit::flatten(read_text(made.setup.netlist_file), made.setup.cell);
        made.stage = derive_stage(view, made.state.input, made.state.output, made.state.side);
        made.model = extract(made.setup, made.state, made.stage);
        return made;
    }();
    return split;
}

// (A1, XN, XP, Y): one bias on the current grid, two between its points
const std::vector<std::vector<double>> biases{
    {-0.175 + 25 * vdd / 30, -0.175 + 9 * vdd / 30, -0.175 + 38 * vdd / 30, -0.175 + 22 * vdd / 30},
    {0.30, 0.04, 0.65, 0.45},
    {0.45, 0.12, 0.55, 0.25},
};

constexpr double split_bound = 0.01;  // share of the direct current

}  // namespace

TEST(Split, AoiOutputTablesAreThreeAxesAtMost)
{
    const auto& split = aoi22();
    ASSERT_EQ(split.stage.nodes, (std::vector<std::string>{"XN", "XP", "Y"}));
    int output_terms = 0;
    double weights = 0;
    for (const auto& term : split.model.currents) {
        EXPECT_LE(term.current.table.dimensions(), 3u) << term.current.node;
        if (term.current.node == "Y") {
            ++output_terms;
            weights += term.weight;
        }
    }
    EXPECT_EQ(output_terms, 3);
    EXPECT_DOUBLE_EQ(weights, 1.0);
    EXPECT_EQ(split.model.cap_axes.size(), 4u);
    EXPECT_EQ(split.model.capacitance[0][0].axes()[3].size(), CapacitanceGrid{}.points(4));
}

TEST(Split, OutputCurrentMatchesFourAxisOperatingPoint)
{
    const auto& split = aoi22();
    auto forced = spice::run(forced_deck(split.setup, split.state, split.stage, biases), split.setup.run);
    ASSERT_EQ(forced.rows.size(), biases.size());
    for (std::size_t p = 0; p < biases.size(); ++p) {
        for (std::size_t k = 0; k < split.stage.nodes.size(); ++k) {
            const auto& node = split.stage.nodes[k];
            double direct = forced.rows[p].at(1 + k);
            double model = model_current(split.model, node, biases[p]);
            double error = std::fabs(model - direct) / std::fabs(direct);
            std::printf("bias %zu I_%s: split %.6e A, direct %.6e A, error %.3f%%\n", p, node.c_str(), model, direct,
                        100 * error);
            if (node == "Y") {
                EXPECT_LT(error, split_bound) << "bias " << p;
            }
        }
    }
}

TEST(Split, DroppedShareIsCaught)
{
    // the output current without S_0 subtracted is off by far more than the bound
    const auto& split = aoi22();
    auto forced = spice::run(forced_deck(split.setup, split.state, split.stage, biases), split.setup.run);
    auto broken = split.model;
    for (auto& term : broken.currents)
        if (term.weight < 0)
            term.weight = 0;
    for (std::size_t p = 0; p < biases.size(); ++p) {
        double direct = forced.rows[p].at(3);
        double error = std::fabs(model_current(broken, "Y", biases[p]) - direct) / std::fabs(direct);
        EXPECT_GT(error, 10 * split_bound) << "bias " << p;
    }
}
