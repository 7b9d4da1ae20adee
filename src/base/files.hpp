// =============================================================================
// files.hpp  Whole-file reads and writes
// =============================================================================
#pragma once

#include <filesystem>
#include <string>

namespace isocsm {

std::string read_text(const std::filesystem::path& path);

// Writes to a sibling temporary file and renames it into place
void write_text(const std::filesystem::path& path, const std::string& text);

// Root of the project: $ISOCSM_ROOT, else the source tree the binary was built from
std::filesystem::path project_root();

}  // namespace isocsm
