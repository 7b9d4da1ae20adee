// =============================================================================
// pending.cpp  Rows of signoff/pending
// =============================================================================
#include "base/pending.hpp"

#include <map>
#include <sstream>
#include <string_view>

#include "base/error.hpp"
#include "base/files.hpp"

namespace isocsm {

namespace {

// Characters each part of a key may hold besides letters and digits
constexpr std::string_view name_marks = "_.-*";
constexpr std::string_view check_marks = "_*";
constexpr std::string_view item_marks = "_.-*/+[]<>=!&|()~^,@";

bool letter_or_digit(char c)
{
    return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9');
}

std::string shown(char c)
{
    if (c > ' ' && c < 0x7f)
        return std::string("'") + c + "'";
    std::ostringstream text;
    text << "byte 0x" << std::hex << static_cast<unsigned>(static_cast<unsigned char>(c));
    return text.str();
}

void check_key(const std::string& key, const std::string& where)
{
    std::vector<std::string> parts;
    std::size_t start = 0;
    for (;;) {
        auto colon = key.find(':', start);
        parts.push_back(key.substr(start, colon - start));
        if (colon == std::string::npos)
            break;
        start = colon + 1;
    }
    bool shaped = parts.size() == 2 || parts.size() == 3;
    for (const auto& part : parts)
        shaped = shaped && !part.empty();
    if (!shaped)
        throw Error(where + ": key " + key + " is not NAME:CHECK or NAME:CHECK:ITEM");

    const std::string_view marks[3] = {name_marks, check_marks, item_marks};
    for (std::size_t i = 0; i < parts.size(); ++i)
        for (char c : parts[i])
            if (!letter_or_digit(c) && marks[i].find(c) == std::string_view::npos)
                throw Error(where + ": key " + key + " holds " + shown(c) + ", which a key cannot hold");
}

}  // namespace

std::vector<PendingRow> pending_rows(const std::filesystem::path& file)
{
    if (!std::filesystem::is_regular_file(file))
        throw Error(file.string() + ": the pending list is missing");
    std::istringstream text(read_text(file));
    std::vector<PendingRow> rows;
    std::map<std::string, int> seen;
    std::string line;
    for (int number = 1; std::getline(text, line); ++number) {
        std::string where = file.string() + ":" + std::to_string(number);
        for (char c : line)
            if ((static_cast<unsigned char>(c) < ' ' && c != '\t') || c == 0x7f)
                throw Error(where + ": the row holds the control " + shown(c));

        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '#')
            continue;
        auto end = line.find_first_of(" \t", first);
        PendingRow row;
        row.key = line.substr(first, end - first);
        row.line = number;
        check_key(row.key, where);

        auto start = end == std::string::npos ? end : line.find_first_not_of(" \t", end);
        if (start == std::string::npos)
            throw Error(where + ": row " + row.key + " has no reason");
        row.reason = line.substr(start, line.find_last_not_of(" \t") + 1 - start);

        auto [previous, fresh] = seen.emplace(row.key, number);
        if (!fresh)
            throw Error(where + ": key " + row.key + " stands on line " + std::to_string(previous->second)
                        + " already");
        rows.push_back(std::move(row));
    }
    return rows;
}

bool key_matches(const std::string& pattern, const std::string& key)
{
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

std::string listed(const std::string& key, const std::filesystem::path& file)
{
    for (const auto& row : pending_rows(file))
        if (key_matches(row.key, key))
            return row.key;
    return "";
}

std::string listed(const std::string& key)
{
    return listed(key, project_root() / "signoff" / "pending");
}

}  // namespace isocsm
