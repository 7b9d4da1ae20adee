// =============================================================================
// misses.hpp  Attempted and left-out cells, and the misses check
// =============================================================================
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "base/pending.hpp"

namespace isocsm::flow {

// A row of build/attempted.txt (CORNER CELL) or build/misses.txt
// (CORNER CELL REASON)
struct CellRecord {
    std::string corner;
    std::string cell;
    std::string reason;
};

enum class Record { attempted, misses };

// A missing file or a garbled row is an Error with file and line
std::vector<CellRecord> read_records(const std::filesystem::path& file, Record kind);

// Replaces the rows of one corner and keeps those of the others. Writers at
// other corners are serialised by a lock file beside the record.
void replace_records(const std::filesystem::path& file, Record kind, const std::string& corner,
                     const std::vector<CellRecord>& rows);

// Reasons of pending rows
bool gives_error(const std::string& reason);
bool says_not_built(const std::string& reason);

// The cause of a failed ngspice run in a recorded miss, "ngspice run failed
// (CAUSE)" as the run reported it, or empty when the miss is no run failure.
// A run that fails leaves no figure to measure, so the cell's own row must
// quote this cause in place of a figure with its unit.
std::string run_failure(const std::string& miss_reason);

struct MissesVerdict {
    std::vector<std::string> lines;     // every left-out cell and every finding
    std::vector<std::string> failures;
    bool pass() const { return failures.empty(); }
};

// Every left-out cell must stand on the pending list under its own row
// NAME:liberty:CELL/CORNER/present whose reason gives its measured error, and
// no attempted cell may be covered by a row that says it is not built. Rows
// at corners outside `corners` are not judged, and the verdict says so.
MissesVerdict check_misses(const std::string& name, const std::vector<std::string>& corners,
                           const std::vector<CellRecord>& attempted, const std::vector<CellRecord>& misses,
                           const std::vector<PendingRow>& pending);

// The same from build/attempted.txt, build/misses.txt and signoff/pending
// under root. NAME is the stem of the configuration file.
MissesVerdict check_misses(const std::filesystem::path& root, const std::filesystem::path& config);

}  // namespace isocsm::flow
