// =============================================================================
// spice.hpp  Deck rendering, cached ngspice runs and the worker pool
// =============================================================================
#pragma once

#include <atomic>
#include <filesystem>
#include <memory>
#include <map>
#include <string>
#include <vector>

#include "base/error.hpp"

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
    // point, and of a third when the second fails so too; empty for none
    std::string retry_options;
    std::string third_options;
};

struct Result {
    std::filesystem::path folder;    // build/cache/KEY
    std::filesystem::path log;       // its ngspice log, compressed
    std::vector<std::vector<double>> rows;
    bool cached = false;
    bool retried = false;            // served by the second or third attempt
};

// -----------------------------------------------------------------------------
// Runs
// -----------------------------------------------------------------------------

// SHA-256 over the deck text, the contents of every linked file and the
// output of ngspice --version. Independent of the project root.
std::string cache_key(const Deck& deck);

// Counts of the decks that run() served, shared by every copy of the
// options that holds it
struct Tally {
    std::atomic<long> ran{0};            // run by ngspice and cached
    std::atomic<long> cached{0};         // read from the cache
    std::atomic<long> failed{0};         // run and failed
    std::atomic<long> listed{0};         // listed, not run (isocsm decks)
    std::atomic<long> microseconds{0};   // wall time of the runs and of placing their entries, summed over workers
    std::atomic<long> peak_kb{0};        // largest resident set of one ngspice run, kB
    double ngspice_seconds() const { return microseconds.load() * 1e-6; }
};

// A deck that a listing run found outside the cache
class NotCached : public Error {
public:
    using Error::Error;
};

struct RunOptions {
    std::filesystem::path cache_root;  // build/cache
    int jobs = 0;                      // 0: number of cores
    bool progress = true;              // done, total, cached, failed on stderr
    std::shared_ptr<Tally> tally;      // counted where set

    // Listing run (isocsm decks): where set, a deck that is not cached is
    // written to LIST_INTO/KEY (write_deck_folder) and run() throws
    // NotCached instead of running it. A deck whose attempts failed before,
    // as the cache's failed folder records, throws that failure instead, so
    // that the flow lists the attempt that follows it.
    std::filesystem::path list_into;
};

// Runs one deck with ngspice -b in a fresh folder, or reads its cached entry.
// Success: exit 0, no log line matching error, fatal, singular, timestep too
// small or transient op (ngspice's fallback when an operating point fails),
// and exactly rows (or at least rows) x columns finite numbers. A failure
// throws Error with the log path and is never cached. A corrupt entry is
// deleted and run again, with a line on stderr.
//
// A deck with retry_options whose first attempt fails so (see retry_cures)
// is run once more with that options line
// after its title, and with third_options where the second fails so too.
// Each attempt is judged by the same rule, a line on stderr names the
// failed logs, and the entry is cached under the deck's own key with the
// text that served and the logs of the failed attempts (first.log,
// retry.log).
Result run(const Deck& deck, const RunOptions& options);

// Whether a log line marks a failure that a second pivot choice may cure:
// an operating point that ngspice could not find by its own means (gmin and
// source stepping failed, or its transient fallback ran), or a singular
// matrix
bool operating_point_failed(const std::string& log_line);

// Whether a log line marks a failure that takes the next attempt: a failed
// operating point as above, or a transient that stopped with 'timestep too
// small'. ngspice-45 can stop so when the stop time lands on its settled
// 1 ps step lattice (BUFx4_ASAP7_75t_R A falling at ss_0p63v_100c, stop
// 3163 ps). An options line after the title cured that deck, and pivrel=1
// and KLU gave its waveforms within 0.15 uV of each other.
bool retry_cures(const std::string& log_line);

// Text of the second and third attempts: their options on the line after
// the title
std::string retry_text(const Deck& deck);
std::string third_text(const Deck& deck);

// Every file of a cache entry but its manifest is stored as NAME.xz, so that
// the release's cache fits its budget (architecture section 10.3): the
// transistor transients of the checks, at 0.1 ps, made most of 23 GB
// estimated for the release in plain text.
std::string compress_text(const std::string& text);
// The text of an xz stream; a truncated or garbled stream is an Error that
// names name
std::string decompress_text(const std::string& packed, const std::string& name);
// Text of FILE in an entry, read from FILE.xz
std::string read_entry_file(const std::filesystem::path& file);
// Path of the ngspice log in the entry of folder
std::filesystem::path entry_log(const std::filesystem::path& folder);

// Runs every deck on the pool; results in the order of the decks. The first
// failure is rethrown after the other workers finish.
std::vector<Result> run_all(const std::vector<Deck>& decks, const RunOptions& options);

// Folder names of the decks without running them (isocsm decks)
std::vector<std::string> deck_keys(const std::vector<Deck>& decks);

// Deck folder of a listing run: deck.sp, and deck.json with the title,
// result shape, retry options and the absolute target of every link. Its
// name is the deck's key. Returns the folder.
std::filesystem::path write_deck_folder(const Deck& deck, const std::filesystem::path& into);

// The deck of a folder that write_deck_folder wrote; a missing or garbled
// file, or a folder whose name is not the deck's key, is an Error
Deck read_deck_folder(const std::filesystem::path& folder);

}  // namespace isocsm::spice
