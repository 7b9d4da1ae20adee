// =============================================================================
// pending.hpp  Rows of signoff/pending for the project's own checks
// =============================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace isocsm {

// Rows of signoff/pending: key -> reason. Only * is special in a key.
std::map<std::string, std::string> pending_rows(const std::filesystem::path& file);
bool key_matches(const std::string& pattern, const std::string& key);

// The row of signoff/pending under the project root that covers key, or ""
std::string listed(const std::string& key);

}  // namespace isocsm
