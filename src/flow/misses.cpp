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

std::string in_quotes(const std::string& text)
{
    std::string quote = "\"";
    for (char c : text) {
        if (c == '"' || c == '\\')
            quote += '\\';
        quote += c;
    }
    return quote + "\"";
}

std::string row_text(const CellRecord& row, Record kind)
{
    if (!is_token(row.config) || !is_token(row.corner) || !is_token(row.cell))
        throw Error("record row '" + row.config + " " + row.corner + " " + row.cell
                    + "' holds an empty or unusual name");
    auto names = row.config + " " + row.corner + " " + row.cell;
    if (kind == Record::attempted)
        return names + "\n";
    auto quote = one_line(row.quote);
    auto reason = one_line(row.reason);
    if (quote.empty() || reason.empty())
        throw Error("left-out cell " + row.cell + " at " + row.corner + " of " + row.config + " has no "
                    + (quote.empty() ? "quote" : "reason"));
    return names + " " + in_quotes(quote) + (reason == quote ? "" : " " + reason) + "\n";
}

// The quote of a misses row from its opening double quote; returns the
// position after the closing one, or npos when the quote is garbled
std::size_t read_quote(const std::string& line, std::size_t start, std::string& quote)
{
    if (start >= line.size() || line[start] != '"')
        return std::string::npos;
    for (auto i = start + 1; i < line.size(); ++i) {
        if (line[i] == '"')
            return i + 1;
        if (line[i] == '\\') {
            if (++i == line.size() || (line[i] != '"' && line[i] != '\\'))
                return std::string::npos;
        }
        quote += line[i];
    }
    return std::string::npos;
}

std::vector<CellRecord> parse_records(const std::string& text, const fs::path& file, Record kind)
{
    std::vector<CellRecord> rows;
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        CellRecord row;
        std::size_t end = 0;
        bool shaped = true;
        for (auto* name : {&row.config, &row.corner, &row.cell}) {
            auto space = line.find(' ', end);
            *name = line.substr(end, space - end);
            shaped = shaped && is_token(*name);
            end = space == std::string::npos ? line.size() : space + 1;
        }
        bool spaced = end > 0 && line[end - 1] == ' ';

        if (kind == Record::attempted) {
            shaped = shaped && !spaced;
        } else {
            auto after = spaced ? read_quote(line, end, row.quote) : std::string::npos;
            shaped = shaped && after != std::string::npos && !row.quote.empty() && one_line(row.quote) == row.quote;
            if (shaped && after == line.size()) {
                row.reason = row.quote;
            } else if (shaped) {
                row.reason = line.substr(std::min(after + 1, line.size()));
                shaped = line[after] == ' ' && !row.reason.empty() && one_line(row.reason) == row.reason;
            }
        }
        if (!shaped)
            throw Error(file.string() + ":" + std::to_string(number) + ": not a row of the form "
                        + (kind == Record::misses ? "NAME CORNER CELL \"QUOTE\" REASON" : "NAME CORNER CELL"));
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

void replace_records(const fs::path& file, Record kind, const std::string& config, const std::string& corner,
                     const std::vector<CellRecord>& rows)
{
    if (!is_token(config) || !is_token(corner))
        throw Error("record rows for an unusual configuration or corner name '" + config + " " + corner + "'");
    fs::create_directories(file.parent_path());
    RecordLock lock(file);

    std::string text;
    if (fs::exists(file))
        for (const auto& row : read_records(file, kind))
            if (row.config != config || row.corner != corner)
                text += row_text(row, kind);
    for (const auto& row : rows) {
        if (row.config != config || row.corner != corner)
            throw Error("a record row of " + row.config + " at " + row.corner + " written with " + config + " at "
                        + corner);
        text += row_text(row, kind);
    }
    write_text(file, text);
}

std::string record_name(const fs::path& config)
{
    if (config.empty())
        return "default";
    auto name = config.stem().string();
    if (name == "default")
        throw Error(config.string() + ": a configuration may not be named default, which names runs without one");
    if (!is_token(name))
        throw Error(config.string() + ": the configuration's name '" + name + "' holds unusual characters");
    return name;
}

// -----------------------------------------------------------------------------
// Reasons
// -----------------------------------------------------------------------------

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

std::string miss_quote(const std::exception& error)
{
    auto miss = dynamic_cast<const MeasuredMiss*>(&error);
    if (miss && !one_line(miss->quote()).empty())
        return one_line(miss->quote());
    if (auto failure = run_failure(error.what()); !failure.empty())
        return one_line(failure);
    return one_line(error.what());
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

std::string check_part(const std::string& key)
{
    auto start = key.find(':') + 1;
    return key.substr(start, key.find(':', start) - start);
}

}  // namespace

std::vector<PendingRow> accuracy_rows(const std::vector<PendingRow>& pending)
{
    std::vector<PendingRow> rows;
    for (const auto& row : pending) {
        auto check = check_part(row.key);
        bool tool = row.reason.rfind("tool:", 0) == 0;
        if (key_matches(check, "reference") || (key_matches(check, "arcs") && !tool))
            rows.push_back(row);
    }
    return rows;
}

MissesVerdict check_misses(const std::string& name, const std::vector<std::string>& corners,
                           const std::vector<CellRecord>& attempted, const std::vector<CellRecord>& misses,
                           const std::vector<PendingRow>& pending)
{
    MissesVerdict verdict;
    std::set<std::string> judged(corners.begin(), corners.end());
    std::set<std::pair<std::string, std::string>> tried, missed;
    std::size_t outside = 0;
    for (const auto& row : attempted) {
        if (row.config == name && judged.count(row.corner))
            tried.emplace(row.corner, row.cell);
        else
            ++outside;
    }
    if (tried.empty())
        verdict.failures.push_back("no cell was attempted at a corner of " + name + "; characterise first");

    // every left-out cell under its own row
    for (const auto& miss : misses) {
        if (miss.config != name || !judged.count(miss.corner)) {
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
        } else if (own->reason.find(miss.quote) == std::string::npos) {
            verdict.failures.push_back(at_line(*own) + " does not quote the error that build/misses.txt records, "
                                       + in_quotes(miss.quote));
        } else {
            verdict.lines.push_back("  stands at " + at_line(*own) + ": " + own->reason);
        }
    }

    // no attempted cell under a not-built or wildcard row
    for (const auto& [corner, cell] : tried) {
        auto key = present_key(name, {name, corner, cell, "", ""});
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

    // accuracy gates never stand on the list
    for (const auto& row : accuracy_rows(pending))
        verdict.failures.push_back(at_line(row) + " holds back an accuracy check; only an arcs item that signoff "
                                   + "cannot simulate may stand, under a reason that starts with 'tool:'");

    std::set<std::string> tried_corners;
    for (const auto& pair : tried)
        tried_corners.insert(pair.first);
    verdict.lines.push_back(std::to_string(tried.size()) + " cell(s) attempted at " + std::to_string(tried_corners.size())
                            + " corner(s) of " + name + ", " + std::to_string(missed.size()) + " left out");
    if (outside)
        verdict.lines.push_back("note: " + std::to_string(outside) + " record row(s) of other configurations or at"
                                + " corners outside " + name + " are not judged");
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
    return check_misses(record_name(config), corners, read_records(root / "build/attempted.txt", Record::attempted),
                        read_records(root / "build/misses.txt", Record::misses),
                        pending_rows(root / "signoff/pending"));
}

}  // namespace isocsm::flow
