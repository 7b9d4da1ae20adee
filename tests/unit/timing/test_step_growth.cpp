// =============================================================================
// test_step_growth.cpp  Grown step against the fixed step on kit grids
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "base/files.hpp"
#include "base/text.hpp"
#include "csm/extract.hpp"
#include "csm/setup.hpp"
#include "csm/structure.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "timing/nldm.hpp"
#include "../listed.hpp"

using namespace isocsm;

namespace {

constexpr double delay_bound = 0.02e-12;     // s
constexpr double transition_bound = 0.02e-12; // s
constexpr double waveform_bound = 5e-4;      // share of VDD

struct GrowthCase {
    const char* kind;    // single-stage, two-stage, two-sided
    const char* cell;
    const char* family;  // kit NLDM family
    const char* input;
    std::map<std::string, int> side;
    bool positive;
    std::size_t nodes;   // CSM nodes of the model
};

void PrintTo(const GrowthCase& cell, std::ostream* out) { *out << cell.cell << " " << cell.input; }

class GrowthAgainstFixed : public ::testing::TestWithParam<GrowthCase> {};

// Node voltage of a run at t, linear between its points
double at(const std::vector<double>& time, const std::vector<double>& volts, double t)
{
    const auto upper = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    if (upper == 0)
        return volts.front();
    if (std::size_t(upper) == time.size())
        return volts.back();
    const std::size_t i = std::size_t(upper) - 1;
    return volts[i] + (volts[i + 1] - volts[i]) * (t - time[i]) / (time[i + 1] - time[i]);
}

struct Worst {
    double value = -1;
    std::string where;
    void offer(double candidate, const std::string& at)
    {
        if (candidate > value) {
            value = candidate;
            where = at;
        }
    }
};

}  // namespace

// Every point of the cell's own kit grid, both input edges, at ss_0p63v_125c
TEST_P(GrowthAgainstFixed, EveryKitGridPoint)
{
    const auto& cell = GetParam();
    auto kit = kit::KitPaths::from_environment();
    auto build = project_root() / "build";
    spice::RunOptions run;
    run.cache_root = build / "cache";
    run.jobs = 1;
    run.progress = false;
    auto setup = csm::make_setup(kit, cell.cell, "ss_0p63v_125c", "ss", 0.63, 125, build, run);
    auto library = kit::read_liberty(kit::kit_library(kit, cell.family, kit::flavour_of(cell.cell), "tt"));
    auto header = kit::read_header(library);
    auto grid = kit::kit_grid(library, cell.cell, cell.input);

    csm::ArcState arc{cell.input, "Y", cell.side};
    auto view = kit::flatten(read_text(setup.netlist_file), setup.cell);
    auto stage = csm::derive_stage(view, arc.input, arc.output, arc.side);
    ASSERT_EQ(stage.nodes.size(), cell.nodes) << cell.cell;
    auto model = csm::extract(setup, arc, stage);

    ita::PlayOptions fixed_options;
    fixed_options.max_step = fixed_options.step;

    Worst delay, transition, waveform;
    long fixed_steps = 0, grown_steps = 0, points = 0;
    double fixed_seconds = 0, grown_seconds = 0, grown_motion = 0;
    for (double slew_index : grid.slews)
        for (double load_index : grid.loads)
            for (bool input_rising : {true, false}) {
                const double slew = slew_index * header.time_scale;
                const double load = load_index * header.capacitance_scale;
                const bool output_rising = cell.positive == input_rising;
                const std::string label = figure(slew * 1e12) + " ps, " + figure(load * 1e15) + " fF, input " +
                                          (input_rising ? "rising" : "falling");

                auto start = std::chrono::steady_clock::now();
                const auto fixed_run = timing::play_ramp(model, input_rising, slew, load, header, fixed_options);
                auto middle = std::chrono::steady_clock::now();
                const auto grown_run = timing::play_ramp(model, input_rising, slew, load, header);
                auto end = std::chrono::steady_clock::now();
                fixed_seconds += std::chrono::duration<double>(middle - start).count();
                grown_seconds += std::chrono::duration<double>(end - middle).count();
                fixed_steps += fixed_run.steps;
                grown_steps += grown_run.steps;
                grown_motion = std::max(grown_motion, grown_run.grown_motion);
                ++points;

                const auto a =
                    timing::measure_playback(model, fixed_run, input_rising, output_rising, slew, load, header);
                const auto b =
                    timing::measure_playback(model, grown_run, input_rising, output_rising, slew, load, header);
                delay.offer(std::abs(b.delay - a.delay), label);
                transition.offer(std::abs(b.transition - a.transition), label);

                // on the fixed points that both runs cover
                const auto& time = fixed_run.time;
                for (const auto& node : model.nodes) {
                    const auto& want = fixed_run.volts.at(node);
                    const auto& have = grown_run.volts.at(node);
                    for (std::size_t k = 0; k < time.size() && time[k] <= grown_run.time.back(); ++k) {
                        const double share = std::abs(at(grown_run.time, have, time[k]) - want[k]) / model.vdd;
                        if (share > waveform.value)
                            waveform.offer(share, node + " at " + figure(time[k] * 1e12) + " ps, " + label);
                    }
                }
            }

    const std::string figures =
        "delay " + fixed(delay.value * 1e12, 4) + " ps (" + delay.where + "), transition " +
        fixed(transition.value * 1e12, 4) + " ps (" + transition.where + "), waveform " +
        figure(waveform.value * 100, 3) + "% of VDD (" + waveform.where + "); " + std::to_string(points) +
        " points, " + std::to_string(grown_steps) + " steps grown against " + std::to_string(fixed_steps) +
        " fixed, " + fixed(grown_seconds * 1e3 / double(points), 2) + " ms a point grown against " +
        fixed(fixed_seconds * 1e3 / double(points), 2) + " ms fixed, largest motion in a grown step " +
        figure(grown_motion) + " V";
    std::printf("%s %s %s: %s\n", cell.kind, cell.cell, cell.input, figures.c_str());
    EXPECT_GT(points, 0);
    ISOCSM_EXPECT_OR_LISTED(std::string("own:step_growth:") + cell.cell + "/" + cell.input + "/ss_0p63v_125c",
                            delay.value <= delay_bound && transition.value <= transition_bound &&
                                waveform.value <= waveform_bound,
                            figures);
}

INSTANTIATE_TEST_SUITE_P(
    OneCellOfEachKind, GrowthAgainstFixed,
    ::testing::Values(GrowthCase{"single-stage", "NAND2xp33_ASAP7_75t_R", "SIMPLE", "B", {{"A", 1}}, false, 1},
                      GrowthCase{"two-stage", "BUFx4_ASAP7_75t_L", "INVBUF", "A", {}, true, 2},
                      GrowthCase{"two-sided", "AOI22xp5_ASAP7_75t_L", "AO", "A1", {{"A2", 1}, {"B1", 0}, {"B2", 0}},
                                 false, 3}),
    [](const auto& info) { return std::string(info.param.cell).substr(0, std::string(info.param.cell).find('_')); });
