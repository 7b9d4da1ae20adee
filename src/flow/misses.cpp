// =============================================================================
// misses.cpp  Attempted and left-out cells, and the misses check
// =============================================================================
#include "flow/misses.hpp"

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <algorithm>
#include <regex>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "base/error.hpp"
#include "base/files.hpp"
#include "flow/characterise.hpp"

namespace isocsm::flow {

namespace fs = std::filesystem;

namespace {

// -----------------------------------------------------------------------------
// Record files
// -----------------------------------------------------------------------------

bool token_character(char c)
{
    return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_' || c == '.'
           || c == '-';
}

bool is_token(const std::string& text)
{
    return !text.empty() && std::all_of(text.begin(), text.end(), token_character);
}

// Reasons come from error messages, which may hold line breaks
std::string one_line(const std::string& text)
{
    std::string line;
    for (char c : text)
        line += static_cast<unsigned char>(c) < ' ' || c == 0x7f ? ' ' : c;
    auto first = line.find_first_not_of(' ');
    if (first == std::string::npos)
        return "";
    return line.substr(first, line.find_last_not_of(' ') + 1 - first);
}

std::string row_text(const CellRecord& row, Record kind)
{
    if (!is_token(row.corner) || !is_token(row.cell))
        throw Error("record row '" + row.corner + " " + row.cell + "' holds an empty or unusual name");
    if (kind == Record::attempted)
        return row.corner + " " + row.cell + "\n";
    auto reason = one_line(row.reason);
    if (reason.empty())
        throw Error("left-out cell " + row.cell + " at " + row.corner + " has no reason");
    return row.corner + " " + row.cell + " " + reason + "\n";
}

std::vector<CellRecord> parse_records(const std::string& text, const fs::path& file, Record kind)
{
    std::vector<CellRecord> rows;
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        std::string where = file.string() + ":" + std::to_string(number);
        CellRecord row;
        auto first = line.find(' ');
        auto second = first == std::string::npos ? first : line.find(' ', first + 1);
        row.corner = line.substr(0, first);
        if (first != std::string::npos)
            row.cell = line.substr(first + 1, second - first - 1);
        if (second != std::string::npos)
            row.reason = line.substr(second + 1);

        bool shaped = is_token(row.corner) && is_token(row.cell);
        if (kind == Record::attempted)
            shaped = shaped && second == std::string::npos;
        else
            shaped = shaped && !row.reason.empty() && one_line(row.reason) == row.reason;
        if (!shaped)
            throw Error(where + ": not a row of the form "
                        + (kind == Record::misses ? std::string("CORNER CELL REASON") : std::string("CORNER CELL")));
        rows.push_back(std::move(row));
    }
    return rows;
}

// Exclusive lock on a file beside the record, held while it lives
class RecordLock {
public:
    explicit RecordLock(const fs::path& record)
    {
        auto path = record;
        path += ".lock";
        descriptor_ = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
        if (descriptor_ < 0 || ::flock(descriptor_, LOCK_EX) != 0)
            throw Error("cannot lock " + path.string());
    }
    ~RecordLock()
    {
        ::close(descriptor_);
    }
    RecordLock(const RecordLock&) = delete;
    RecordLock& operator=(const RecordLock&) = delete;

private:
    int descriptor_ = -1;
};

}  // namespace

std::vector<CellRecord> read_records(const fs::path& file, Record kind)
{
    if (!fs::is_regular_file(file))
        throw Error(file.string() + " is missing; characterise first");
    return parse_records(read_text(file), file, kind);
}

void replace_records(const fs::path& file, Record kind, const std::string& corner, const std::vector<CellRecord>& rows)
{
    if (!is_token(corner))
        throw Error("record rows for an unusual corner name '" + corner + "'");
    fs::create_directories(file.parent_path());
    RecordLock lock(file);

    std::string text;
    if (fs::exists(file))
        for (const auto& row : read_records(file, kind))
            if (row.corner != corner)
                text += row_text(row, kind);
    for (const auto& row : rows) {
        if (row.corner != corner)
            throw Error("a record row of corner " + row.corner + " written with " + corner);
        text += row_text(row, kind);
    }
    write_text(file, text);
}

// -----------------------------------------------------------------------------
// Reasons
// -----------------------------------------------------------------------------

bool gives_error(const std::string& reason)
{
    // A number with a unit of time, current, capacitance, voltage or share,
    // or a number of its allowance
    static const std::regex figure(
        R"((^|[^A-Za-z0-9_.])[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)? ?(%|[fpn]s|[pnum]A|[afp]F|mV)(?![A-Za-z0-9_]))"
        R"(|(^|[^A-Za-z0-9_.])[-+]?(\d+(\.\d*)?|\.\d+) of its allowance)");
    return std::regex_search(reason, figure);
}

std::string run_failure(const std::string& miss_reason)
{
    static const std::string marker = "ngspice run failed (";
    auto start = miss_reason.find(marker);
    if (start == std::string::npos)
        return {};

    // the cause ends at its own closing parenthesis
    int depth = 0;
    for (auto i = start + marker.size() - 1; i < miss_reason.size(); ++i) {
        if (miss_reason[i] == '(')
            ++depth;
        else if (miss_reason[i] == ')' && --depth == 0)
            return miss_reason.substr(start, i + 1 - start);
    }
    return {};
}

bool says_not_built(const std::string& reason)
{
    static const std::regex not_built(R"(\bnot (yet )?built\b)", std::regex::icase);
    return std::regex_search(reason, not_built);
}

// -----------------------------------------------------------------------------
// Check
// -----------------------------------------------------------------------------

namespace {

std::string present_key(const std::string& name, const CellRecord& row)
{
    return name + ":liberty:" + row.cell + "/" + row.corner + "/present";
}

std::string at_line(const PendingRow& row)
{
    return "line " + std::to_string(row.line) + " (" + row.key + ")";
}

}  // namespace

MissesVerdict check_misses(const std::string& name, const std::vector<std::string>& corners,
                           const std::vector<CellRecord>& attempted, const std::vector<CellRecord>& misses,
                           const std::vector<PendingRow>& pending)
{
    MissesVerdict verdict;
    std::set<std::string> judged(corners.begin(), corners.end());
    std::set<std::pair<std::string, std::string>> tried, missed;
    std::size_t outside = 0;
    for (const auto& row : attempted) {
        if (judged.count(row.corner))
            tried.emplace(row.corner, row.cell);
        else
            ++outside;
    }
    if (tried.empty())
        verdict.failures.push_back("no cell was attempted at a corner of " + name + "; characterise first");

    // every left-out cell under its own row
    for (const auto& miss : misses) {
        if (!judged.count(miss.corner)) {
            ++outside;
            continue;
        }
        missed.emplace(miss.corner, miss.cell);
        auto key = present_key(name, miss);
        verdict.lines.push_back(miss.cell + " at " + miss.corner + " left out: " + miss.reason);
        if (!tried.count({miss.corner, miss.cell}))
            verdict.failures.push_back(miss.cell + " at " + miss.corner + " is left out but was not attempted"
                                       + " there; the records are stale");

        auto own = std::find_if(pending.begin(), pending.end(), [&](const PendingRow& row) { return row.key == key; });
        if (own == pending.end()) {
            std::string covering;
            for (const auto& row : pending)
                if (key_matches(row.key, key))
                    covering += (covering.empty() ? ", only " : " and ") + at_line(row);
            verdict.failures.push_back(miss.cell + " at " + miss.corner + " has no row of its own, " + key
                                       + covering);
        } else if (says_not_built(own->reason)) {
            verdict.failures.push_back(at_line(*own) + " says not built, but the cell was attempted and missed");
        } else if (auto failure = run_failure(miss.reason); !failure.empty()) {
            if (own->reason.find(failure) == std::string::npos)
                verdict.failures.push_back(at_line(*own) + " does not quote the failed run, " + failure);
            else
                verdict.lines.push_back("  stands at " + at_line(*own) + ": " + own->reason);
        } else if (!gives_error(own->reason)) {
            verdict.failures.push_back(at_line(*own) + " does not give the measured error, a figure with its "
                                       + "unit such as 7.1% or 3 ps, or a figure of its allowance");
        } else {
            verdict.lines.push_back("  stands at " + at_line(*own) + ": " + own->reason);
        }
    }

    // no attempted cell under a not-built or wildcard row
    for (const auto& [corner, cell] : tried) {
        auto key = present_key(name, {corner, cell, ""});
        for (const auto& row : pending) {
            if (!key_matches(row.key, key))
                continue;
            if (says_not_built(row.reason)) {
                if (row.key == key && missed.count({corner, cell}))
                    continue;  // reported with the miss
                verdict.failures.push_back(at_line(row) + " says not built, but the flow attempted " + cell + " at "
                                           + corner);
            } else if (row.key != key) {
                verdict.failures.push_back(at_line(row) + " is a wildcard over " + cell + " at " + corner
                                           + ", which the flow attempted");
            }
        }
    }

    std::set<std::string> tried_corners;
    for (const auto& pair : tried)
        tried_corners.insert(pair.first);
    verdict.lines.push_back(std::to_string(tried.size()) + " cell(s) attempted at " + std::to_string(tried_corners.size())
                            + " corner(s) of " + name + ", " + std::to_string(missed.size()) + " left out");
    if (outside)
        verdict.lines.push_back("note: " + std::to_string(outside) + " record row(s) at corners outside " + name
                                + " are not judged");
    return verdict;
}

MissesVerdict check_misses(const fs::path& root, const fs::path& config)
{
    auto file = root / config;
    if (!fs::is_regular_file(file))
        throw Error(file.string() + ": configuration missing");
    try {
        if (toml::parse_file(file.string()).contains("name"))
            throw Error(file.string() + ": a name key is not handled; NAME is taken from the file's stem");
    } catch (const toml::parse_error& error) {
        throw Error(file.string() + ":" + std::to_string(error.source().begin.line) + ": "
                    + std::string(error.description()));
    }

    std::vector<std::string> corners;
    for (const auto& request : corners_of_config(root, config))
        corners.push_back(request.name);
    return check_misses(config.stem().string(), corners, read_records(root / "build/attempted.txt", Record::attempted),
                        read_records(root / "build/misses.txt", Record::misses),
                        pending_rows(root / "signoff/pending"));
}

}  // namespace isocsm::flow
