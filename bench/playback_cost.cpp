// =============================================================================
// playback_cost.cpp  CSM playback against transistor-level transients
// =============================================================================
#include <algorithm>
#include <chrono>
#include <cmath>
#include <exception>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include <fmt/format.h>

#include "support.hpp"
#include "base/error.hpp"
#include "base/files.hpp"
#include "csm/extract.hpp"
#include "csm/model.hpp"
#include "csm/setup.hpp"
#include "ita/playback.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_reader.hpp"
#include "spice/spice.hpp"
#include "timing/nldm.hpp"
#include "verify/cost.hpp"
#include "verify/tables.hpp"

using namespace isocsm;
namespace fs = std::filesystem;
using bench::Clock;
using bench::run_command;
using bench::seconds_since;
using bench::utc_date;

namespace {

const std::string config = "signoff/isocsm_ci.toml";
const std::string corner_name = "ss_0p63v_125c";
const std::string process = "ss";
constexpr double vdd = 0.63;   // V
constexpr double temp = 125;   // C
const std::vector<std::string> cells = {"NAND3xp33_ASAP7_75t_R", "BUFx4_ASAP7_75t_L", "MAJIxp5_ASAP7_75t_SL"};

constexpr double ps = 1e-12;
constexpr double load = 2.88e-15;        // F
constexpr double sample_step = 0.1e-12;  // s, as the transistor checks
constexpr double largest_step = 1e-12;   // s
constexpr int reads = 3;

// Every corner of the waveforms lies on a whole picosecond and each run
// stops 0.3 ps past one, so that ngspice's settled steps of 1 ps never land
// within rounding of the stop, which ngspice-45 ends with 'timestep too
// small'
constexpr double stop_offset = 0.3e-12;  // s

// -----------------------------------------------------------------------------
// Waveforms
// -----------------------------------------------------------------------------

struct Waveform {
    std::string name;
    ita::Pwl rising;  // 0 to VDD; the falling edge is its mirror
};

// Held at 0 V for 1 ps, then each shape in turn
std::vector<Waveform> waveforms(double supply)
{
    std::vector<Waveform> list;
    auto ramp = [&](double duration) {
        Waveform wave{fmt::format("ramp {:g} ps", duration / ps), {}};
        wave.rising.time = {0, 1 * ps, 1 * ps + duration};
        wave.rising.volts = {0, 0, supply};
        list.push_back(wave);
    };
    auto exponential = [&](double tau, double sample) {
        Waveform wave{fmt::format("exponential tau {:g} ps", tau / ps), {}};
        wave.rising.time = {0};
        wave.rising.volts = {0};
        for (double t = 0; t <= 10 * tau + 0.5 * sample; t += sample) {
            wave.rising.time.push_back(1 * ps + t);
            wave.rising.volts.push_back(supply * (1 - std::exp(-t / tau)));
        }
        wave.rising.time.push_back(wave.rising.time.back() + sample);
        wave.rising.volts.push_back(supply);
        list.push_back(wave);
    };
    auto two_step = [&](double share, double plateau) {
        Waveform wave{fmt::format("two-step {:g} VDD for {:g} ps", share, plateau / ps), {}};
        wave.rising.time = {0, 1 * ps, 11 * ps, 11 * ps + plateau, 21 * ps + plateau};
        wave.rising.volts = {0, 0, share * supply, share * supply, supply};
        list.push_back(wave);
    };
    ramp(25 * ps);
    ramp(200 * ps);
    exponential(10 * ps, 1 * ps);
    exponential(80 * ps, 4 * ps);
    two_step(0.45, 100 * ps);
    two_step(0.55, 100 * ps);
    return list;
}

ita::Pwl mirrored(const ita::Pwl& wave, double supply)
{
    ita::Pwl falling = wave;
    for (auto& v : falling.volts)
        v = supply - v;
    return falling;
}

// -----------------------------------------------------------------------------
// Runs
// -----------------------------------------------------------------------------

// Transistor-level transient of the cell under the model's side state with
// the waveform on its input, to the given stop
spice::Deck transistor_deck(const csm::Setup& setup, const csm::Model& model, const ita::Pwl& input, double stop,
                            const std::string& suffix)
{
    csm::ArcState arc{model.input, model.output, model.side_state};
    std::ostringstream sources;
    sources << csm::input_source() << " " << arc.input << " 0 pwl(";
    for (std::size_t k = 0; k < input.time.size(); ++k)
        sources << (k % 8 == 0 && k > 0 ? "\n+ " : k > 0 ? " " : "") << csm::spice_number(input.time[k]) << " "
                << csm::spice_number(input.volts[k]);
    sources << ")\n" << csm::side_lines(setup, arc);
    std::string probes = "v(" + arc.input + ") v(" + arc.output + ")";
    return csm::arc_deck("tran_cell.sp", setup, arc,
                         {{"output", arc.output},
                          {"load", csm::spice_number(load)},
                          {"sources", sources.str()},
                          {"step", csm::spice_number(sample_step)},
                          {"stop", csm::spice_number(stop)},
                          {"max_step", csm::spice_number(largest_step)},
                          {"probes", probes}},
                         static_cast<std::size_t>(std::llround(stop / sample_step)) + 1, 3, suffix);
}

// Time at which the output crosses VDD/2 in the direction of its swing
double middle_crossing(const std::vector<double>& time, const std::vector<double>& output, double supply)
{
    if (output.empty())
        throw Error("empty output waveform");
    bool rising = output.front() < supply / 2 && output.back() > supply / 2;
    bool falling = output.front() > supply / 2 && output.back() < supply / 2;
    if (!rising && !falling)
        throw Error("the output runs from " + std::to_string(output.front()) + " V to " +
                    std::to_string(output.back()) + " V and never swings through VDD/2");
    return timing::crossing(time, output, supply / 2, rising);
}

struct Pair {
    std::string model;
    std::string waveform;
    bool rising = false;
    double playback = 0;     // s
    double transistor = 0;   // s
    double ratio = 0;
    double crossing_gap = 0; // s, playback less transistor
    long steps = 0;
};

struct ModelRead {
    std::string model;
    std::string file;
    double bytes = 0;
    double read = 0;       // s, median of the reads
    double playback = 0;   // s, median over the model's waveforms
    double ratio = 0;
};

std::vector<fs::path> model_files(const fs::path& folder)
{
    std::vector<fs::path> files;
    if (fs::is_directory(folder))
        for (const auto& entry : fs::directory_iterator(folder)) {
            auto extension = entry.path().extension().string();
            if (entry.is_regular_file() && (extension == ".json" || extension == ".model"))
                files.push_back(entry.path());
        }
    std::sort(files.begin(), files.end());
    if (files.empty())
        throw Error("no model file (.json or .model) in " + folder.string());
    return files;
}

// -----------------------------------------------------------------------------
// Report
// -----------------------------------------------------------------------------

void report(const std::string& run, const std::vector<Pair>& pairs, const std::vector<ModelRead>& models,
            const std::vector<Waveform>& shapes)
{
    std::cout << fmt::format("program  bench_playback_cost\n"
                             "run      {}\n"
                             "cores    {}\n"
                             "date     {}\n"
                             "corner   {}\n\n",
                             run, std::thread::hardware_concurrency(), utc_date(), corner_name);

    std::cout << "1 Playback and Transistor-Level Runs\n"
              << "====================================\n\n"
              << fmt::format("The table gives every model of the cells with each waveform on its input, rising and "
                             "falling, into {:g} fF. Playback is the time of ita::play, transistor the wall time of "
                             "the ngspice run of the same input and load, and gap the output's VDD/2 crossing in "
                             "playback less that at transistor level.\n\n",
                             load * 1e15);
    std::cout << fmt::format("{:<30} {:<30} {:<4}  {:>7}  {:>13}  {:>14}  {:>8}  {:>8}\n", "model", "waveform",
                             "edge", "steps", "playback (ms)", "transistor (ms)", "ratio", "gap (ps)");
    for (const auto& p : pairs)
        std::cout << fmt::format("{:<30} {:<30} {:<4}  {:>7}  {:>13.2f}  {:>14.1f}  {:>8.1f}  {:>8.2f}\n", p.model,
                                 p.waveform, p.rising ? "rise" : "fall", p.steps, p.playback * 1e3,
                                 p.transistor * 1e3, p.ratio, p.crossing_gap / ps);

    std::cout << "\n2 Ratio a Waveform\n"
              << "==================\n\n"
              << "The table gives, for each waveform, the median over the models and both edges of the "
                 "transistor-level time over the playback time, and the smallest and largest.\n\n";
    std::cout << fmt::format("{:<30}  {:>5}  {:>8}  {:>8}  {:>8}\n", "waveform", "runs", "median", "least",
                             "greatest");
    std::vector<double> all;
    for (const auto& shape : shapes) {
        std::vector<double> ratios;
        for (const auto& p : pairs)
            if (p.waveform == shape.name)
                ratios.push_back(p.ratio);
        all.insert(all.end(), ratios.begin(), ratios.end());
        std::cout << fmt::format("{:<30}  {:>5}  {:>8.1f}  {:>8.1f}  {:>8.1f}\n", shape.name, ratios.size(),
                                 verify::median_of(ratios), *std::min_element(ratios.begin(), ratios.end()),
                                 *std::max_element(ratios.begin(), ratios.end()));
    }
    double median_ratio = verify::median_of(all);
    std::cout << fmt::format("{:<30}  {:>5}  {:>8.1f}  {:>8.1f}  {:>8.1f}\n", "all", all.size(), median_ratio,
                             *std::min_element(all.begin(), all.end()), *std::max_element(all.begin(), all.end()));

    std::cout << "\n3 Reading a Model\n"
              << "=================\n\n"
              << fmt::format("The table gives the time of csm::load_model on each model file that characterise "
                             "wrote, the median of {} reads, against the median playback of that model.\n\n",
                             reads);
    std::cout << fmt::format("{:<30} {:<8} {:>10}  {:>9}  {:>13}  {:>8}\n", "model", "file", "size (kB)",
                             "read (ms)", "playback (ms)", "ratio");
    std::vector<double> read_ratios;
    for (const auto& m : models) {
        read_ratios.push_back(m.ratio);
        std::cout << fmt::format("{:<30} {:<8} {:>10.0f}  {:>9.2f}  {:>13.2f}  {:>8.3f}\n", m.model, m.file,
                                 m.bytes / 1e3, m.read * 1e3, m.playback * 1e3, m.ratio);
    }
    double median_read = verify::median_of(read_ratios);

    std::cout << "\n4 Goals\n"
              << "=======\n\n"
              << "The table holds the measured medians against the goals of the time budget of the architecture "
                 "(section 10.2), which are benchmark goals and not bounds of the specification, and the share of "
                 "runs or models that meet each goal on their own.\n\n";
    std::cout << fmt::format("{:<46} {:>9}  {:<12}  {:<8}  {}\n", "figure", "median", "target", "verdict",
                             "runs that meet it");
    auto count_met = [](const verify::Goal& goal, const std::vector<double>& values) {
        return std::count_if(values.begin(), values.end(), [&](double v) { return goal.met(v); });
    };
    std::cout << fmt::format("{:<46} {:>9.1f}  {:<12}  {:<8}  {} of {}\n", verify::transient_over_playback.name,
                             median_ratio, verify::transient_over_playback.target_text(),
                             verify::verdict(verify::transient_over_playback, median_ratio),
                             count_met(verify::transient_over_playback, all), all.size());
    std::cout << fmt::format("{:<46} {:>9.3f}  {:<12}  {:<8}  {} of {}\n", verify::read_over_playback.name,
                             median_read, verify::read_over_playback.target_text(),
                             verify::verdict(verify::read_over_playback, median_read),
                             count_met(verify::read_over_playback, read_ratios), read_ratios.size());
    std::cout << "\nThe goals of isocsm over the direct method and of one playback point over one direct transient "
                 "are measured by bench_direct_cost (reports/direct_cost.txt).\n";

    std::cout << "\n5 Conditions\n"
              << "============\n\n"
              << fmt::format("The models are those that `isocsm characterise --config {} --corner {} --jobs 1` "
                             "wrote for {}, {} and {} under build/models/ of the benchmark's own root, whose cache "
                             "is kept between runs. Every waveform starts at its rail at t = 0 and leaves it at "
                             "1 ps. The ramps run from rail to rail in the time given, the exponential edges "
                             "approach the other rail with the time constant given for ten time constants, sampled "
                             "every 1 ps (10 ps) and 4 ps (80 ps), and the two-step edges move in 10 ps to the "
                             "plateau, hold it and move in 10 ps to the other rail. A falling edge is the mirror of "
                             "the rising one.\n\n",
                             config, corner_name, cells[0], cells[1], cells[2])
              << fmt::format("Playback ran with the default options of ita::play to its own settling, and its time "
                             "covers the call alone, with the model already read. The transistor-level run is "
                             "decks/tran_cell.sp with the waveform as a PWL source, run to the playback's last time "
                             "rounded up to a picosecond and {:g} ps more, at a step of {:g} ps and a largest step "
                             "of {:g} ps, on one thread and an empty cache. Its time is the wall time of spice::run, "
                             "from the deck to the parsed result, ngspice's start and the kit model's load "
                             "included. Each pair was timed once, playback first, on a shared machine.\n",
                             stop_offset / ps, sample_step / ps, largest_step / ps);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: bench_playback_cost RUN ISOCSM\n";
        return 2;
    }
    std::string run_name = argv[1];
    fs::path isocsm = fs::absolute(argv[2]);

    try {
        auto source = project_root();
        auto work = source / "build" / "bench" / "playback_cost";
        auto root = work / "root";

        // the root's cache is kept, every other file is fresh
        fs::create_directories(root / "build");
        for (const char* folder : {"cells", "decks", "signoff"}) {
            fs::remove_all(root / folder);
            fs::copy(source / folder, root / folder, fs::copy_options::recursive);
        }
        for (const char* folder : {"models", "lib", "transistor"})
            fs::remove_all(root / "build" / folder);
        auto binary = work / "isocsm";
        fs::remove(binary);
        fs::copy_file(isocsm, binary);
        set_project_root(root);

        std::string list;
        for (const auto& cell : cells)
            list += (list.empty() ? "" : ",") + cell;
        std::cerr << "bench_playback_cost: characterising " << list << "\n";
        auto log = work / "isocsm.log";
        int status = run_command({binary.string(), "--root", root.string(), "characterise", "--config", config,
                                  "--corner", corner_name, "--cells", list, "--jobs", "1"},
                                 log);
        if (status != 0)
            throw Error("isocsm characterise exited with " + std::to_string(status) + ", log " + log.string());
        auto library = kit::read_liberty(root / "build" / "lib" / corner_name / ("isocsm_asap7_" + corner_name + ".lib"));
        for (const auto& cell : cells)
            if (!library.child("cell", cell))
                throw Error(cell + " was left out by characterise, log " + log.string());

        auto kit = kit::KitPaths::from_environment();
        auto shapes = waveforms(vdd);
        std::vector<Pair> pairs;
        std::vector<ModelRead> models;
        for (const auto& cell : cells) {
            spice::RunOptions run;
            run.cache_root = work / "transistor_cache";
            run.jobs = 1;
            run.progress = false;
            auto setup = csm::make_setup(kit, cell, corner_name, process, vdd, temp, root / "build", run);

            for (const auto& file : model_files(root / "build" / "models" / corner_name / cell)) {
                ModelRead entry;
                entry.model = cell.substr(0, cell.find('_')) + " " + file.stem().string();
                entry.file = file.extension().string();
                entry.bytes = static_cast<double>(fs::file_size(file));
                std::vector<double> read_times;
                csm::Model model;
                for (int k = 0; k < reads; ++k) {
                    auto start = Clock::now();
                    model = csm::load_model(file);
                    read_times.push_back(seconds_since(start));
                }
                entry.read = verify::median_of(read_times);
                if (std::abs(model.vdd - vdd) > 1e-9)
                    throw Error(file.string() + " holds a model at " + std::to_string(model.vdd) + " V");

                std::vector<double> playbacks;
                for (const auto& shape : shapes)
                    for (bool rising : {true, false}) {
                        auto input = rising ? shape.rising : mirrored(shape.rising, vdd);
                        std::cerr << "bench_playback_cost: " << entry.model << ", " << shape.name
                                  << (rising ? " rise\n" : " fall\n");
                        Pair pair;
                        pair.model = entry.model;
                        pair.waveform = shape.name;
                        pair.rising = rising;

                        auto start = Clock::now();
                        auto played = ita::play(model, input, load);
                        pair.playback = seconds_since(start);
                        pair.steps = static_cast<long>(played.time.size()) - 1;

                        double stop = std::ceil(played.time.back() / ps) * ps + stop_offset;
                        auto deck = transistor_deck(setup, model, input, stop,
                                                    " " + shape.name + (rising ? " rise" : " fall"));
                        fs::remove_all(run.cache_root);
                        start = Clock::now();
                        auto result = spice::run(deck, run);
                        pair.transistor = seconds_since(start);

                        std::vector<double> time, output;
                        for (const auto& row : result.rows) {
                            time.push_back(row[0]);
                            output.push_back(row[2]);
                        }
                        try {
                            pair.crossing_gap = middle_crossing(played.time, played.volts.at(model.output), vdd) -
                                                middle_crossing(time, output, vdd);
                        } catch (const std::exception& error) {
                            throw Error(entry.model + " " + shape.name + (rising ? " rise: " : " fall: ") +
                                        error.what());
                        }
                        pair.ratio = pair.transistor / pair.playback;
                        playbacks.push_back(pair.playback);
                        pairs.push_back(pair);
                    }
                entry.playback = verify::median_of(playbacks);
                entry.ratio = entry.read / entry.playback;
                models.push_back(entry);
            }
        }
        fs::remove_all(work / "transistor_cache");
        report(run_name, pairs, models, shapes);
    } catch (const std::exception& error) {
        std::cerr << "bench_playback_cost: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
