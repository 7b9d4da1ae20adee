// =============================================================================
// pending.cpp  Rows of signoff/pending for the project's own checks
// =============================================================================
#include "base/pending.hpp"

#include <sstream>

#include "base/files.hpp"

namespace isocsm {

std::map<std::string, std::string> pending_rows(const std::filesystem::path& file)
{
    std::map<std::string, std::string> rows;
    if (!std::filesystem::exists(file))
        return rows;
    std::istringstream text(read_text(file));
    std::string line;
    while (std::getline(text, line)) {
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '#')
            continue;
        auto end = line.find_first_of(" \t", first);
        std::string key = line.substr(first, end - first);
        std::string reason;
        if (end != std::string::npos) {
            auto start = line.find_first_not_of(" \t", end);
            if (start != std::string::npos)
                reason = line.substr(start);
        }
        rows[key] = reason;
    }
    return rows;
}

bool key_matches(const std::string& pattern, const std::string& key)
{
    // glob with * only
    std::size_t p = 0, k = 0, star = std::string::npos, mark = 0;
    while (k < key.size()) {
        if (p < pattern.size() && pattern[p] == '*') {
            star = p++;
            mark = k;
        } else if (p < pattern.size() && pattern[p] == key[k]) {
            ++p;
            ++k;
        } else if (star != std::string::npos) {
            p = star + 1;
            k = ++mark;
        } else {
            return false;
        }
    }
    while (p < pattern.size() && pattern[p] == '*')
        ++p;
    return p == pattern.size();
}

std::string listed(const std::string& key)
{
    for (const auto& [pattern, reason] : pending_rows(project_root() / "signoff" / "pending"))
        if (key_matches(pattern, key))
            return pattern;
    return "";
}

}  // namespace isocsm
