// =============================================================================
// pending.hpp  Rows of signoff/pending
// =============================================================================
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace isocsm {

struct PendingRow {
    std::string key;       // NAME:CHECK or NAME:CHECK:ITEM, * allowed
    std::string reason;
    int line = 0;
};

// Rows in file order. A missing file, a row without a reason, a garbled key
// and a repeated key are Errors with file and line.
std::vector<PendingRow> pending_rows(const std::filesystem::path& file);

// Glob match with * only
bool key_matches(const std::string& pattern, const std::string& key);

// Key of the first row of the file that covers key, or ""
std::string listed(const std::string& key, const std::filesystem::path& file);

// The same for signoff/pending under the project root
std::string listed(const std::string& key);

}  // namespace isocsm
