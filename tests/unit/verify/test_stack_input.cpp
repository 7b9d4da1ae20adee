// =============================================================================
// test_stack_input.cpp  NAND3xp33 input C played back against transistors
// =============================================================================
#include <gtest/gtest.h>

#include "base/files.hpp"
#include "csm/extract.hpp"
#include "csm/structure.hpp"
#include "flow/characterise.hpp"
#include "kit/header.hpp"
#include "timing/nldm.hpp"
#include "verify/compare.hpp"
#include "../listed.hpp"

using namespace isocsm;

namespace {

struct CornerCase {
    const char* name;
    const char* process;
    double vdd;
    double temp;
};

class StackInput : public ::testing::TestWithParam<CornerCase> {};

}  // namespace

// C rising at 160 ps and 320 ps into 0.36 fF, every CI corner (R9, R14)
TEST_P(StackInput, PlaybackAgainstTransistors)
{
    const auto& corner = GetParam();
    auto kit = kit::KitPaths::from_environment();
    auto build = project_root() / "build";
    spice::RunOptions run;
    run.cache_root = build / "cache";
    run.progress = false;
    auto setup = csm::make_setup(kit, "NAND3xp33_ASAP7_75t_R", corner.name, corner.process, corner.vdd, corner.temp,
                                 build, run);
    auto header = kit::read_header(kit::read_liberty(kit::kit_library(kit, "SIMPLE", "R", "tt"), true));

    csm::ArcState arc{"C", "Y", {{"A", 1}, {"B", 1}}};
    auto view = kit::flatten(read_text(setup.netlist_file), setup.cell);
    auto stage = csm::derive_stage(view, arc.input, arc.output, arc.side);
    ASSERT_EQ(stage.nodes.size(), 2u);
    auto model = csm::extract(setup, arc, stage);
    auto bound = flow::arc_bound_of_config(project_root(), "signoff/isocsm_ci.toml");

    for (double slew : {160e-12, 320e-12}) {
        double load = 0.36e-15;
        auto csm_point = timing::time_point(model, true, false, slew, load, header);
        auto result = spice::run(verify::transistor_deck(setup, arc, stage, true, slew, load, header), run);
        auto spice_point = verify::transistor_point(result, arc, stage, true, false, setup.vdd, header);
        auto comparison = verify::compare(csm_point, spice_point, slew, load, false, bound);
        std::cout << corner.name << " C rise " << comparison.describe() << "\n";
        ISOCSM_EXPECT_OR_LISTED(std::string("own:stack_input:NAND3xp33_ASAP7_75t_R/C/") + corner.name + "/" +
                                    std::to_string(static_cast<int>(slew * 1e12 + 0.5)) + "ps",
                                comparison.pass(), comparison.describe());
    }
}

INSTANTIATE_TEST_SUITE_P(CiCorners, StackInput,
                         ::testing::Values(CornerCase{"ss_0p63v_125c", "ss", 0.63, 125},
                                           CornerCase{"ss_0p63v_m40c", "ss", 0.63, -40},
                                           CornerCase{"tt_0p70v_25c", "tt", 0.70, 25}),
                         [](const auto& info) { return std::string(info.param.name); });
