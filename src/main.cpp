// =============================================================================
// main.cpp  isocsm command
// =============================================================================
#include <algorithm>
#include <exception>
#include <filesystem>
#include <iostream>
#include <thread>

#include <CLI/CLI.hpp>
#include <nlohmann/json.hpp>

#include "base/error.hpp"
#include "base/files.hpp"
#include "corner/corner.hpp"
#include "csm/model.hpp"
#include "flow/characterise.hpp"
#include "flow/misses.hpp"
#include "kit/header.hpp"
#include "spice/spice.hpp"
#include "verify/chain.hpp"

using namespace isocsm;

namespace {

// -----------------------------------------------------------------------------
// characterise
// -----------------------------------------------------------------------------

struct CharacteriseArguments {
    std::string config;
    std::vector<std::string> corners;
    std::string process;
    double vdd = 0;
    double temp = 0;
    bool against_kit = false;
    std::vector<std::string> cells;
    int jobs = 0;
    std::string capacitance_points;
    bool list_only = false;  // isocsm decks
};

double nominal_supply(const kit::KitPaths& kit)
{
    auto library = kit::read_liberty(kit::kit_library(kit, "SIMPLE", "R", "tt"), true);
    return kit::read_header(library).nom_voltage;
}

int characterise(const CharacteriseArguments& arguments)
{
    auto root = project_root();
    auto decks = root / "build" / "decks";

    // arc bound of the transistor checks, before any corner
    auto arc_bound = flow::arc_bound_of_config(root, arguments.config.empty() ? "signoff/isocsm.toml"
                                                                              : arguments.config);

    std::vector<flow::CornerRequest> requests;
    if (!arguments.process.empty()) {
        requests.push_back({"", arguments.process, arguments.vdd, arguments.temp, arguments.against_kit});
    } else {
        requests = arguments.config.empty() ? flow::default_corners(root)
                                            : flow::corners_of_config(root, arguments.config);
        if (!arguments.corners.empty()) {
            std::vector<flow::CornerRequest> chosen;
            for (const auto& name : arguments.corners) {
                auto found = std::find_if(requests.begin(), requests.end(),
                                          [&](const flow::CornerRequest& request) { return request.name == name; });
                if (found == requests.end())
                    throw Error("corner " + name + " is not in the configuration");
                chosen.push_back(*found);
            }
            requests = chosen;
        }
        if (arguments.against_kit)
            for (auto& request : requests)
                request.against_kit = true;
    }

    // every corner is checked before any run
    auto kit = kit::KitPaths::from_environment();
    auto shipped = kit::shipped_corners(kit);
    double nominal = nominal_supply(kit);
    std::vector<corner::Corner> corners;
    for (const auto& request : requests) {
        auto checked = corner::check_request(request.process, request.vdd, request.temp, request.against_kit,
                                             shipped, nominal);
        if (!request.name.empty() && request.name != checked.name())
            throw Error("corner " + request.name + " derives the name " + checked.name());
        corners.push_back(checked);
    }

    flow::Options options;
    options.root = root;
    options.config = flow::record_name(arguments.config);
    options.arc_bound = arc_bound;
    if (!arguments.cells.empty()) {
        options.cells = arguments.cells;
    } else if (!arguments.config.empty()) {
        std::vector<std::string> skipped;
        options.cells = flow::cells_of_config(root, arguments.config, skipped);
        for (const auto& cell : skipped)
            std::cerr << cell << ": phase 2, not characterised\n";
    } else {
        options.cells = flow::default_cells(root);
    }
    if (!arguments.capacitance_points.empty())
        options.capacitance = csm::parse_capacitance_grid(arguments.capacitance_points);
    options.jobs = arguments.jobs > 0 ? arguments.jobs : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    if (arguments.list_only) {
        // the folders of this listing only
        std::filesystem::remove_all(decks);
        std::filesystem::create_directories(decks);
        options.list_into = decks;
        for (const auto& corner : corners)
            flow::characterise(corner, options);
        std::vector<std::string> folders;
        for (const auto& entry : std::filesystem::directory_iterator(decks))
            folders.push_back(entry.path().string());
        std::sort(folders.begin(), folders.end());
        for (const auto& folder : folders)
            std::cout << folder << "\n";
        return 0;
    }
    int left_out = 0;
    for (const auto& corner : corners)
        left_out += flow::characterise(corner, options);
    if (left_out)
        std::cerr << left_out << " cell(s) left out, listed in build/misses.txt\n";
    return 0;
}

// -----------------------------------------------------------------------------
// decks --run
// -----------------------------------------------------------------------------

// Runs the deck of one folder that isocsm decks wrote into the cache, by
// the rules of every run; the entry's folder on success
int run_deck(const std::filesystem::path& folder)
{
    auto deck = spice::read_deck_folder(folder);
    spice::RunOptions options;
    options.cache_root = project_root() / "build" / "cache";
    options.jobs = 1;
    options.progress = false;
    auto result = spice::run(deck, options);
    std::cout << result.folder.string() << (result.cached ? " cached" : " run") << "\n";
    return 0;
}

// -----------------------------------------------------------------------------
// misses
// -----------------------------------------------------------------------------

int misses(const std::string& config)
{
    auto verdict = flow::check_misses(project_root(), config);
    for (const auto& line : verdict.lines)
        std::cout << line << "\n";
    for (const auto& failure : verdict.failures)
        std::cout << "FAIL " << failure << "\n";
    if (!verdict.pass()) {
        std::cout << "misses check failed: " << verdict.failures.size() << " finding(s)\n";
        return 1;
    }
    std::cout << "misses check passed\n";
    return 0;
}

// -----------------------------------------------------------------------------
// validate chain
// -----------------------------------------------------------------------------

int validate_chain(const std::string& circuit)
{
    auto root = project_root();
    verify::ChainOptions options;
    options.circuit = root / circuit;
    options.run.cache_root = root / "build" / "cache";
    options.run.jobs = 1;
    options.run.progress = false;

    auto figures = verify::run_chain(options);
    std::cout << verify::chain_report(figures);
    auto misses = verify::chain_misses(figures);
    for (const auto& miss : misses)
        std::cout << "FAIL chain: " << miss << "\n";
    if (!misses.empty()) {
        std::cout << "chain check failed: " << misses.size() << " bound(s) missed\n";
        return 1;
    }
    std::cout << "chain check passed\n";
    return 0;
}

// -----------------------------------------------------------------------------
// model show
// -----------------------------------------------------------------------------

int show_model(const std::filesystem::path& file)
{
    std::cout << csm::model_json(csm::load_model(file)).dump(1) << "\n";
    return 0;
}

// Options that characterise and decks share
void add_run_options(CLI::App* command, CharacteriseArguments& arguments)
{
    command->add_option("--config", arguments.config, "signoff configuration whose corners are characterised");
    command->add_option("--corner", arguments.corners, "corner name of the configuration (repeatable)");
    command->add_option("--process", arguments.process, "tt, ff or ss, with --vdd and --temp");
    command->add_option("--vdd", arguments.vdd, "supply (V)");
    command->add_option("--temp", arguments.temp, "temperature (C)");
    command->add_flag("--against-kit", arguments.against_kit, "characterise a shipped corner as a check under build/check/");
    command->add_option("--cells", arguments.cells, "cells (default: the configuration's [library] cells, or cells/cells.toml)")->delimiter(',');
    command->add_option("--jobs", arguments.jobs, "workers (default: number of cores)");
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"isocsm: current-source models and Liberty for ASAP7 cells"};
    app.require_subcommand(1);
    app.fallthrough();
    std::string root;
    app.add_option("--root", root, "project root (default: the working directory)");

    CharacteriseArguments arguments;
    auto* command = app.add_subcommand("characterise", "extract CSMs, time them and write Liberty");
    add_run_options(command, arguments);
    command->add_option("--capacitance-points", arguments.capacitance_points,
                        "points an axis of the 2D, 3D and 4D capacitance tables, for the grid study (N,N,N)");

    // isocsm decks: the options of characterise, or --run FOLDER
    CharacteriseArguments listing;
    listing.list_only = true;
    std::string deck_folder;
    auto* decks_command = app.add_subcommand("decks", "list the deck folders of a characterisation without running them, "
                                                      "one a line, or run one folder's deck into the cache");
    decks_command->add_option("--run", deck_folder, "deck folder that isocsm decks wrote, run into the cache");
    add_run_options(decks_command, listing);

    std::string misses_config;
    auto* misses_command = app.add_subcommand("misses", "check build/misses.txt against signoff/pending");
    misses_command->add_option("--config", misses_config, "signoff configuration, whose stem is NAME")->required();

    std::string chain_circuit = "tests/cases/ita/chain4.sp";
    auto* validate_command = app.add_subcommand("validate", "solver checks against full Newton and ngspice");
    validate_command->require_subcommand(1);
    auto* chain_command = validate_command->add_subcommand("chain", "the level-1 chain of the reference document");
    chain_command->add_option("--circuit", chain_circuit, "SPICE subset file of the chain, from the root");

    std::string model_file;
    auto* model_command = app.add_subcommand("model", "model files");
    model_command->require_subcommand(1);
    auto* show_command = model_command->add_subcommand("show", "print a model file as JSON");
    show_command->add_option("FILE", model_file, "model file, such as build/models/CORNER/CELL/ARC.model")->required();

    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        return app.exit(error);
    }

    try {
        if (!root.empty())
            set_project_root(root);
        if (command->parsed())
            return characterise(arguments);
        if (decks_command->parsed())
            return deck_folder.empty() ? characterise(listing) : run_deck(deck_folder);
        if (misses_command->parsed())
            return misses(misses_config);
        if (chain_command->parsed())
            return validate_chain(chain_circuit);
        if (show_command->parsed()) {
            // A relative name is taken from --root where one is given and
            // from the working directory otherwise, so no project is needed
            std::filesystem::path file = model_file;
            if (!root.empty() && file.is_relative())
                file = project_root() / file;
            return show_model(file);
        }
    } catch (const corner::Refusal& refusal) {
        std::cerr << "isocsm: " << refusal.what() << "\n";
        return 3;
    } catch (const std::exception& error) {
        std::cerr << "isocsm: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
