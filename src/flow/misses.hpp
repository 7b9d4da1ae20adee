// =============================================================================
// misses.hpp  Attempted and left-out cells, and the misses check
// =============================================================================
#pragma once

#include <exception>
#include <filesystem>
#include <string>
#include <vector>

#include "base/pending.hpp"

namespace isocsm::flow {

// A row of build/attempted.txt (NAME CORNER CELL) or build/misses.txt
// (NAME CORNER CELL "QUOTE" REASON). NAME is the stem of the configuration
// of the run, or "default" for a run without one. QUOTE is written between
// double quotes with \" and \\ escaped, and the reason is left off where it
// equals the quote.
struct CellRecord {
    std::string config;
    std::string corner;
    std::string cell;
    std::string quote;   // what the cell's pending row must contain
    std::string reason;
};

enum class Record { attempted, misses };

// A missing file or a garbled row is an Error with file and line
std::vector<CellRecord> read_records(const std::filesystem::path& file, Record kind);

// Replaces the rows of one configuration at one corner and keeps all others.
// Writers of other corners are serialised by a lock file beside the record.
void replace_records(const std::filesystem::path& file, Record kind, const std::string& config,
                     const std::string& corner, const std::vector<CellRecord>& rows);

// Record name of a run: the stem of its configuration file, or "default"
// where none is given. A configuration whose stem is default or holds
// characters other than letters, digits, '_', '.' and '-' is an Error.
std::string record_name(const std::filesystem::path& config);

// Pending rows that say that a part is not built
bool says_not_built(const std::string& reason);

// The cause of a failed ngspice run in a miss, "ngspice run failed (CAUSE)"
// as the run reported it, or empty when the miss is no run failure
std::string run_failure(const std::string& miss_reason);

// Text that the pending row of a cell left out by this failure must quote:
// the quote of a measured miss, the cause of a failed ngspice run, or else
// the whole message on one line
std::string miss_quote(const std::exception& error);

// Rows of a pending list that hold back an accuracy check: every row whose
// CHECK is reference, and every row whose CHECK is arcs and whose reason does
// not start with 'tool:'. A CHECK with * counts as each check that it covers,
// and rows of every NAME are judged.
std::vector<PendingRow> accuracy_rows(const std::vector<PendingRow>& pending);

struct MissesVerdict {
    std::vector<std::string> lines;     // every left-out cell and every finding
    std::vector<std::string> failures;
    bool pass() const { return failures.empty(); }
};

// Every left-out cell must stand on the pending list under its own row
// NAME:liberty:CELL/CORNER/present whose reason contains the quote of its
// record, and no attempted cell may be covered by a row that says it is not
// built. Rows of other configurations, or at corners outside `corners`, are
// not judged, and the verdict says so. Every accuracy row of the pending
// list fails, whatever its NAME.
MissesVerdict check_misses(const std::string& name, const std::vector<std::string>& corners,
                           const std::vector<CellRecord>& attempted, const std::vector<CellRecord>& misses,
                           const std::vector<PendingRow>& pending);

// The same from build/attempted.txt, build/misses.txt and signoff/pending
// under root, with NAME the record name of the configuration
MissesVerdict check_misses(const std::filesystem::path& root, const std::filesystem::path& config);

}  // namespace isocsm::flow
