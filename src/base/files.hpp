// =============================================================================
// files.hpp  Whole-file reads and writes, project root
// =============================================================================
#pragma once

#include <filesystem>
#include <string>

namespace isocsm {

std::string read_text(const std::filesystem::path& path);

// Writes to a sibling temporary file and renames it into place
void write_text(const std::filesystem::path& path, const std::string& text);

// Root of the project: the folder given to set_project_root, else the
// working directory. A folder without cells/cells.toml is an Error.
std::filesystem::path project_root();
void set_project_root(const std::filesystem::path& folder);

}  // namespace isocsm
