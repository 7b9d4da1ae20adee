// =============================================================================
// test_buffer_point.cpp  BUFx4 playback against a transistor-level transient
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
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "spice/spice.hpp"
#include "timing/nldm.hpp"

using namespace isocsm;

namespace {

constexpr double vdd = 0.7;          // V, tt_0p70v_25c
constexpr double step = 0.1e-12;     // s
constexpr double stop = 600e-12;     // s

struct Buffer {
    csm::Setup setup;
    csm::ArcState state{"A", "Y", {}};
    csm::Stage stage;
    csm::Model model;
    kit::Header header;
    kit::Grid grid;
};

// Two-stage model of (A, AN) and (AN, Y). The cache is the project's, which
// the CI characterisation reads.
const Buffer& extracted_buffer()
{
    static const Buffer made = [] {
        Buffer buffer;
        auto kit = kit::KitPaths::from_environment();
        spice::RunOptions run;
        run.cache_root = project_root() / "build" / "cache";
        run.jobs = 1;
        run.progress = false;
        buffer.setup = csm::make_setup(kit, "BUFx4_ASAP7_75t_L", "tt_0p70v_25c", "tt", vdd, 25,
                                       project_root() / "build", run);
        auto view = kit::flatten(read_text(buffer.setup.netlist_file), buffer.setup.cell);
        buffer.stage = csm::derive_stage(view, "A", "Y", {});
        buffer.model = csm::extract(buffer.setup, buffer.state, buffer.stage);
        auto library = kit::read_liberty(kit::kit_library(kit, "INVBUF", "L", "tt"));
        buffer.header = kit::read_header(library);
        buffer.grid = kit::kit_grid(library, buffer.setup.cell, "A");
        return buffer;
    }();
    return made;
}

// Time of the first crossing of level, linear between samples
double first_crossing(const std::vector<double>& time, const std::vector<double>& volts, double level)
{
    for (std::size_t i = 1; i < time.size(); ++i)
        if ((volts[i - 1] - level) * (volts[i] - level) <= 0 && volts[i] != volts[i - 1])
            return time[i - 1] + (level - volts[i - 1]) / (volts[i] - volts[i - 1]) * (time[i] - time[i - 1]);
    throw Error("no crossing of " + std::to_string(level) + " V");
}

// 50% delay of the transistor netlist from tests/cases/second/tran_point.sp
double transistor_delay(const Buffer& buffer, bool rising, double slew, double load)
{
    auto ramp = timing::ramp_for(slew, rising, buffer.header);
    double low = rising ? 0 : vdd, high = rising ? vdd : 0;
    auto values = csm::deck_values(buffer.setup);
    values["arc"] = buffer.state.label();
    values["input"] = "A";
    values["output"] = "Y";
    values["side"] = "";
    values["ramp"] = "0 " + csm::spice_number(low) + " " + csm::spice_number(ramp.start) + " " +
                     csm::spice_number(low) + " " + csm::spice_number(ramp.start + ramp.duration) + " " +
                     csm::spice_number(high);
    values["load"] = csm::spice_number(load);
    values["step"] = csm::spice_number(step);
    values["stop"] = csm::spice_number(stop);

    spice::Deck deck;
    deck.title = std::string("tran_point ") + buffer.setup.cell + (rising ? " rise" : " fall");
    deck.text = spice::render(read_text(std::filesystem::path(ISOCSM_CASES_DIR) / "second" / "tran_point.sp"), values);
    deck.links = csm::deck_links(buffer.setup);
    deck.result_file = "result.txt";
    deck.rows = static_cast<std::size_t>(std::llround(stop / step)) + 1;
    deck.columns = 3;
    deck.retry_options = csm::pivot_retry;
    std::vector<double> time, input, output;
    for (const auto& row : spice::run(deck, buffer.setup.run).rows) {
        time.push_back(row[0]);
        input.push_back(row[1]);
        output.push_back(row[2]);
    }
    return first_crossing(time, output, vdd / 2) - first_crossing(time, input, vdd / 2);
}

double relative(double value, double reference)
{
    return std::fabs(value - reference) / std::fabs(reference);
}

}  // namespace

// The slowest kit slew into the lightest kit load, both edges, where the
// first stage's switching point parts the rise and fall delays by 20%, so
// that a swapped edge is caught. Bound: the arc bound of 5% or 2 ps,
// whichever is larger.
TEST(BufferPoint, DelayMatchesTransistorTransient)
{
    const auto& buffer = extracted_buffer();
    ASSERT_EQ(buffer.stage.components.size(), 2u);

    // the cell's own grid: loads to 184.32 fF, past the 23.04 fF of the small cells
    EXPECT_GT(buffer.grid.loads.back() * buffer.header.capacitance_scale, 100e-15);
    ASSERT_EQ(buffer.header.input_threshold_rise, 50);
    ASSERT_EQ(buffer.header.output_threshold_rise, 50);
    double slew = buffer.grid.slews.back() * buffer.header.time_scale;
    double load = buffer.grid.loads.front() * buffer.header.capacitance_scale;

    double csm_delay[2], spice_delay[2];
    for (bool rising : {true, false}) {
        csm_delay[rising] = timing::time_point(buffer.model, rising, rising, slew, load, buffer.header).delay;
        spice_delay[rising] = transistor_delay(buffer, rising, slew, load);
        double allowance = std::max(0.05 * spice_delay[rising], 2e-12);
        std::printf("%s at %.4g ps, %.4g fF: CSM %.4f ps, transistors %.4f ps, error %.4f ps (allowance %.4f ps)\n",
                    rising ? "rise" : "fall", slew * 1e12, load * 1e15, csm_delay[rising] * 1e12,
                    spice_delay[rising] * 1e12, (csm_delay[rising] - spice_delay[rising]) * 1e12, allowance * 1e12);
        EXPECT_LT(std::fabs(csm_delay[rising] - spice_delay[rising]), allowance) << (rising ? "rise" : "fall");
        EXPECT_GT(relative(2 * csm_delay[rising], spice_delay[rising]), 0.05);
    }

    // the other edge's delay is caught
    std::printf("swapped edges: %.2e and %.2e\n", relative(csm_delay[0], spice_delay[1]),
                relative(csm_delay[1], spice_delay[0]));
    EXPECT_GT(std::fabs(csm_delay[0] - spice_delay[1]), std::max(0.05 * spice_delay[1], 2e-12));
    EXPECT_GT(std::fabs(csm_delay[1] - spice_delay[0]), std::max(0.05 * spice_delay[0], 2e-12));
}
