// =============================================================================
// spice.hpp  Deck rendering, cached ngspice runs and the worker pool
// =============================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace isocsm::spice {

// -----------------------------------------------------------------------------
// Decks
// -----------------------------------------------------------------------------

// Replaces every {{name}} of a template in decks/. A name without a value, or
// a value that is never used, is an Error.
std::string render(const std::string& template_text, const std::map<std::string, std::string>& values);
std::string render_file(const std::string& template_name, const std::map<std::string, std::string>& values);

// A file linked into the run folder under a relative name (model.pm, cell.sp,
// bsimcmg.osdi), so the deck text holds no absolute path
struct Link {
    std::string name;
    std::filesystem::path target;
};

struct Deck {
    std::string title;               // for progress and error messages
    std::string text;                // rendered deck
    std::vector<Link> links;
    std::string result_file;         // written by wrdata in the run folder
    std::size_t rows = 0;            // exactly this many data rows
    bool rows_at_least = false;      // rows is the least count, for a transient at ngspice's own steps
    std::size_t columns = 0;         // exactly this many numbers a row

    // Options line of a second attempt when the first fails its operating
    // point; empty for no second attempt
    std::string retry_options;
};

struct Result {
    std::filesystem::path folder;    // build/cache/KEY
    std::vector<std::vector<double>> rows;
    bool cached = false;
    bool retried = false;            // served by the second attempt
};

// -----------------------------------------------------------------------------
// Runs
// -----------------------------------------------------------------------------

// SHA-256 over the deck text, the contents of every linked file and the
// output of ngspice --version. Independent of the project root.
std::string cache_key(const Deck& deck);

struct RunOptions {
    std::filesystem::path cache_root;  // build/cache
    int jobs = 0;                      // 0: number of cores
    bool progress = true;              // done, total, cached, failed on stderr
};

// Runs one deck with ngspice -b in a fresh folder, or reads its cached entry.
// Success: exit 0, no log line matching error, fatal, singular, timestep too
// small or transient op (ngspice's fallback when an operating point fails),
// and exactly rows (or at least rows) x columns finite numbers. A failure
// throws Error with the log path and is never cached. A corrupt entry is
// deleted and run again, with a line on stderr.
//
// A deck with retry_options whose first attempt fails so (see
// operating_point_failed) is run once more with that options line after its title. The second
// attempt is judged by the same rule, a line on stderr names both logs, and
// its entry is cached under the deck's own key with both logs kept.
Result run(const Deck& deck, const RunOptions& options);

// Whether a log line marks a failure that a second pivot choice may cure:
// an operating point that ngspice could not find by its own means (gmin and
// source stepping failed, or its transient fallback ran), or a singular
// matrix
bool operating_point_failed(const std::string& log_line);

// Text of the second attempt: retry_options on the line after the title
std::string retry_text(const Deck& deck);

// Runs every deck on the pool; results in the order of the decks. The first
// failure is rethrown after the other workers finish.
std::vector<Result> run_all(const std::vector<Deck>& decks, const RunOptions& options);

// Folder names of the decks without running them (isocsm decks)
std::vector<std::string> deck_keys(const std::vector<Deck>& decks);

}  // namespace isocsm::spice
