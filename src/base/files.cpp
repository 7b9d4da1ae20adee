// =============================================================================
// files.cpp  Whole-file reads and writes
// =============================================================================
#include "base/files.hpp"

#include <unistd.h>

#include <atomic>
#include <cstdlib>
#include <fstream>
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

std::filesystem::path project_root()
{
    if (const char* root = std::getenv("ISOCSM_ROOT"); root && *root)
        return root;
    return ISOCSM_SOURCE_DIR;
}

}  // namespace isocsm
