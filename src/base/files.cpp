// =============================================================================
// files.cpp  Whole-file reads and writes, project root
// =============================================================================
#include "base/files.hpp"

#include <unistd.h>

#include <atomic>
#include <fstream>
#include <mutex>
#include <sstream>

#include "base/error.hpp"

namespace isocsm {

std::string read_text(const std::filesystem::path& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const std::filesystem::path& path, const std::string& text)
{
    if (path.has_parent_path())
        std::filesystem::create_directories(path.parent_path());
    // One temporary name a writer, so that two processes writing the same
    // file never share it
    static std::atomic<unsigned> sequence{0};
    auto temporary = path;
    temporary += ".part." + std::to_string(getpid()) + "." + std::to_string(sequence++);
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out)
            throw Error("cannot write " + temporary.string());
        out << text;
        if (!out.flush())
            throw Error("cannot write " + temporary.string());
    }
    std::filesystem::rename(temporary, path);
}

// -----------------------------------------------------------------------------
// Project root
// -----------------------------------------------------------------------------

namespace {

std::mutex root_lock;
std::filesystem::path chosen_root;

std::filesystem::path checked_root(const std::filesystem::path& folder)
{
    auto root = std::filesystem::absolute(folder).lexically_normal();
    if (root.has_relative_path() && root.filename().empty())
        root = root.parent_path();
    if (!std::filesystem::is_regular_file(root / "cells" / "cells.toml"))
        throw Error(root.string() + " is not an isocsm project: it has no cells/cells.toml");
    return root;
}

}  // namespace

std::filesystem::path project_root()
{
    std::lock_guard<std::mutex> guard(root_lock);
    if (!chosen_root.empty())
        return chosen_root;
    return checked_root(std::filesystem::current_path());
}

void set_project_root(const std::filesystem::path& folder)
{
    auto root = checked_root(folder);
    std::lock_guard<std::mutex> guard(root_lock);
    chosen_root = root;
}

}  // namespace isocsm
