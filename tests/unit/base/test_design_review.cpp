// =============================================================================
// test_design_review.cpp  Review table rows against its opening paragraph
// =============================================================================
#include <gtest/gtest.h>

#include <cctype>
#include <filesystem>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "base/files.hpp"

using namespace isocsm;

namespace {

// -----------------------------------------------------------------------------
// Review file reader
// -----------------------------------------------------------------------------

struct Review {
    std::vector<std::string> named;  // ids of the opening paragraph, ranges expanded
    std::vector<std::string> rows;   // ids of the table rows, in file order
};

const std::string id_pattern = "[A-Z][1-9][0-9]*[a-z]?";

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

bool blank(const std::string& line)
{
    return line.find_first_not_of(" \t\r") == std::string::npos;
}

bool adornment(const std::string& line)
{
    return !line.empty() && std::ispunct(static_cast<unsigned char>(line[0]))
           && line.find_first_not_of(line[0]) == std::string::npos;
}

// Ids that the paragraph names, single ("N5") or as ranges ("R1 to R20")
std::vector<std::string> named_ids(const std::string& paragraph)
{
    static const std::regex id("\\b(" + id_pattern + ")\\b");
    static const std::regex range_tail("^\\s+to\\s+(" + id_pattern + ")\\b");
    static const std::regex dangling_to("^\\s+to\\b");

    std::vector<std::string> ids;
    auto next = paragraph.cbegin();
    std::smatch match;
    while (std::regex_search(next, paragraph.cend(), match, id)) {
        std::string first = match[1];
        next = match[0].second;
        std::smatch tail;
        if (std::regex_search(next, paragraph.cend(), tail, range_tail, std::regex_constants::match_continuous)) {
            std::string last = tail[1];
            next = tail[0].second;
            bool suffixed = std::islower(static_cast<unsigned char>(first.back()))
                            || std::islower(static_cast<unsigned char>(last.back()));
            if (suffixed || first[0] != last[0] || std::stoi(first.substr(1)) >= std::stoi(last.substr(1)))
                throw Error("opening paragraph: '" + first + " to " + last + "' is not a range of ids");
            for (int number = std::stoi(first.substr(1)); number <= std::stoi(last.substr(1)); ++number)
                ids.push_back(first.substr(0, 1) + std::to_string(number));
        } else if (std::regex_search(next, paragraph.cend(), dangling_to, std::regex_constants::match_continuous)) {
            throw Error("opening paragraph: '" + first + " to' does not end with an id");
        } else {
            ids.push_back(first);
        }
    }
    if (ids.empty())
        throw Error("opening paragraph names no finding");
    return ids;
}

// Id cells of the list-table; the header rows are skipped
std::vector<std::string> row_ids(const std::vector<std::string>& lines, std::size_t start)
{
    static const std::regex option(R"(^   :([a-z-]+):\s*(.*)$)");
    static const std::regex row_line(R"(^   \* - ?(.*)$)");
    static const std::regex cell_line(R"(^     - ?(.*)$)");
    static const std::regex continued(R"(^       +\S)");
    static const std::regex id("^" + id_pattern + "$");

    int header_rows = 0;
    std::vector<std::pair<std::size_t, std::string>> ids;  // line, id cell
    std::vector<std::size_t> cells;
    std::size_t line = start + 1;
    for (; line < lines.size(); ++line) {
        const auto& text = lines[line];
        std::smatch match;
        if (blank(text))
            continue;
        if (text.compare(0, 3, "   ") != 0)
            break;
        if (std::regex_match(text, match, option)) {
            if (!cells.empty())
                throw Error("line " + std::to_string(line + 1) + ": table option after the first row");
            if (match[1] == "header-rows") {
                if (!std::regex_match(match[2].str(), std::regex("[0-9]+")))
                    throw Error("line " + std::to_string(line + 1) + ": header-rows is not a count");
                header_rows = std::stoi(match[2]);
            }
        } else if (std::regex_match(text, match, row_line)) {
            ids.emplace_back(line + 1, match[1]);
            cells.push_back(1);
        } else if (!cells.empty() && std::regex_match(text, match, cell_line)) {
            ++cells.back();
        } else if (cells.empty() || !std::regex_search(text, continued)) {
            throw Error("line " + std::to_string(line + 1) + ": not a row, cell or option of the table");
        }
    }

    if (ids.size() <= static_cast<std::size_t>(header_rows))
        throw Error("the table has no rows below its header");
    std::vector<std::string> rows;
    for (std::size_t k = 0; k < ids.size(); ++k) {
        if (cells[k] != cells.front())
            throw Error("line " + std::to_string(ids[k].first) + ": row of " + std::to_string(cells[k])
                        + " cells in a table of " + std::to_string(cells.front()));
        if (k < static_cast<std::size_t>(header_rows))
            continue;
        if (!std::regex_match(ids[k].second, id))
            throw Error("line " + std::to_string(ids[k].first) + ": row id '" + ids[k].second + "' is not an id");
        rows.push_back(ids[k].second);
    }
    return rows;
}

Review read_review(const std::string& text)
{
    auto lines = lines_of(text);
    std::size_t line = 0;

    // title block
    while (line < lines.size() && blank(lines[line]))
        ++line;
    std::size_t block = line;
    while (line < lines.size() && !blank(lines[line]))
        ++line;
    if (line == block || !adornment(lines[line - 1]))
        line = block;

    // opening paragraph
    while (line < lines.size() && blank(lines[line]))
        ++line;
    std::string paragraph;
    if (line < lines.size() && lines[line].compare(0, 2, "..") != 0)
        for (; line < lines.size() && !blank(lines[line]); ++line)
            paragraph += lines[line] + "\n";
    if (paragraph.empty())
        throw Error("no opening paragraph");

    Review review;
    review.named = named_ids(paragraph);

    std::vector<std::size_t> tables;
    for (std::size_t k = line; k < lines.size(); ++k)
        if (lines[k].rfind(".. list-table::", 0) == 0)
            tables.push_back(k);
    if (tables.size() != 1)
        throw Error("expected one list-table, found " + std::to_string(tables.size()));
    review.rows = row_ids(lines, tables.front());
    return review;
}

Review read_review_file(const std::filesystem::path& file)
{
    if (!std::filesystem::is_regular_file(file))
        throw Error(file.string() + " is missing");
    try {
        return read_review(read_text(file));
    } catch (const Error& error) {
        throw Error(file.string() + ": " + error.what());
    }
}

// Ids named without a row, rows not named, and repeated ids
std::vector<std::string> findings_of(const Review& review)
{
    std::map<std::string, int> named, rows;
    for (const auto& id : review.named)
        ++named[id];
    for (const auto& id : review.rows)
        ++rows[id];

    std::vector<std::string> findings;
    for (const auto& [id, count] : named) {
        if (count > 1)
            findings.push_back(id + " is named " + std::to_string(count) + " times by the opening paragraph");
        if (!rows.count(id))
            findings.push_back(id + " is named by the opening paragraph but has no row");
    }
    for (const auto& [id, count] : rows) {
        if (count > 1)
            findings.push_back("row " + id + " appears " + std::to_string(count) + " times");
        if (!named.count(id))
            findings.push_back("row " + id + " is not named by the opening paragraph");
    }
    return findings;
}

std::string joined(const std::vector<std::string>& lines)
{
    std::string text;
    for (const auto& line : lines)
        text += line + "\n";
    return text;
}

// A review file with the given paragraph and row ids
std::string review_text(const std::string& paragraph, const std::vector<std::string>& ids)
{
    std::string text = "=====\nTable\n=====\n\n" + paragraph + "\n\n.. list-table::\n   :header-rows: 1\n\n"
                       "   * - id\n     - fix\n";
    for (const auto& id : ids)
        text += "   * - " + id + "\n     - fix of " + id + "\n";
    return text;
}

std::string failure_of(const std::string& text)
{
    try {
        read_review(text);
    } catch (const Error& error) {
        return error.what();
    }
    return {};
}

}  // namespace

// -----------------------------------------------------------------------------
// Reader cases
// -----------------------------------------------------------------------------

TEST(DesignReview, RangeIsExpanded)
{
    auto review = read_review(review_text("Findings R1 to R3 come from the plan.", {"R1", "R2", "R3"}));
    EXPECT_EQ(review.named, (std::vector<std::string>{"R1", "R2", "R3"}));
    EXPECT_EQ(review.rows, (std::vector<std::string>{"R1", "R2", "R3"}));
    EXPECT_TRUE(findings_of(review).empty()) << joined(findings_of(review));
}

TEST(DesignReview, LoneIdIsNamed)
{
    auto review = read_review(review_text("Findings N1 to N2, N5 from the fault and V1a.", {"N1", "N2", "N5", "V1a"}));
    EXPECT_EQ(review.named, (std::vector<std::string>{"N1", "N2", "N5", "V1a"}));
    EXPECT_TRUE(findings_of(review).empty()) << joined(findings_of(review));
}

TEST(DesignReview, MissingRowFails)
{
    auto findings = findings_of(read_review(review_text("Findings N1 to N4 and N5.", {"N1", "N2", "N5"})));
    EXPECT_EQ(findings, (std::vector<std::string>{"N3 is named by the opening paragraph but has no row",
                                                  "N4 is named by the opening paragraph but has no row"}));
}

TEST(DesignReview, ExtraRowFails)
{
    auto findings = findings_of(read_review(review_text("Findings R1 to R2.", {"R1", "R2", "R21", "R2"})));
    EXPECT_EQ(findings, (std::vector<std::string>{"row R2 appears 2 times",
                                                  "row R21 is not named by the opening paragraph"}));
}

TEST(DesignReview, GarbledRangeFails)
{
    for (const char* paragraph : {"Findings R5 to R3.", "Findings R3 to R3.", "Findings R1 to N4.",
                                  "Findings V1a to V3.", "Findings R1 to.", "Findings R1 to R0."}) {
        auto message = failure_of(review_text(paragraph, {"R1"}));
        EXPECT_NE(message.find("opening paragraph"), std::string::npos) << paragraph << ": " << message;
    }
}

TEST(DesignReview, ParagraphWithoutIdsFails)
{
    EXPECT_NE(failure_of(review_text("The table gives each finding.", {"R1"})).find("names no finding"),
              std::string::npos);
    auto directive_first = "=====\nTable\n=====\n\n.. list-table::\n   :header-rows: 1\n\n   * - id\n   * - R1\n";
    EXPECT_NE(failure_of(directive_first).find("no opening paragraph"), std::string::npos);
    EXPECT_NE(failure_of("").find("no opening paragraph"), std::string::npos);
}

TEST(DesignReview, UnparsedTableFails)
{
    const std::string paragraph = "Findings R1 to R2.";
    auto good = review_text(paragraph, {"R1", "R2"});
    ASSERT_EQ(failure_of(good), "");

    struct Case {
        std::string text;
        std::string says;
    };
    std::vector<Case> cases{
        {"=====\nTable\n=====\n\n" + paragraph + "\n", "expected one list-table, found 0"},
        {good + "\n.. list-table::\n   :header-rows: 1\n\n   * - id\n   * - R1\n", "expected one list-table, found 2"},
        {review_text(paragraph, {}), "no rows below its header"},
        {review_text(paragraph, {"R1", "R 2"}), "row id 'R 2' is not an id"},
        {review_text(paragraph, {"R1", ""}), "row id '' is not an id"},
        {good + "   * - R3\n", "row of 1 cells in a table of 2"},
        {good + "   - R3\n", "not a row, cell or option"},
        {std::regex_replace(good, std::regex(":header-rows: 1"), ":header-rows: one"), "header-rows is not a count"},
        {std::regex_replace(good, std::regex("   :header-rows: 1\n"), ""), "row id 'id' is not an id"},
    };
    for (const auto& item : cases) {
        auto message = failure_of(item.text);
        EXPECT_NE(message.find(item.says), std::string::npos) << item.says << ": " << message;
    }
}

TEST(DesignReview, MissingFileFails)
{
    auto file = project_root() / "doc/absent_review.rst";
    try {
        read_review_file(file);
        ADD_FAILURE() << "a missing review file was read";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("absent_review.rst is missing"), std::string::npos) << error.what();
    }
}

// -----------------------------------------------------------------------------
// Committed table
// -----------------------------------------------------------------------------

TEST(DesignReview, CommittedTableMatchesItsParagraph)
{
    auto review = read_review_file(project_root() / "doc/design_review.rst");
    EXPECT_TRUE(findings_of(review).empty()) << joined(findings_of(review));
}
