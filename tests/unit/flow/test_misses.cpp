// =============================================================================
// test_misses.cpp  Records of attempted and left-out cells, misses check
// =============================================================================
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "base/error.hpp"
#include "base/files.hpp"
#include "corner/corner.hpp"
#include "flow/characterise.hpp"
#include "flow/misses.hpp"
#include "../temp_folder.hpp"

namespace fs = std::filesystem;
using namespace isocsm;
using namespace isocsm::flow;

namespace {

const fs::path cases = fs::path(ISOCSM_CASES_DIR) / "pending";
const std::vector<std::string> ci_corners{"ss_0p63v_125c", "ss_0p63v_m40c", "tt_0p70v_25c"};

class TempFolder : public testing_support::TempFolder {
public:
    TempFolder() : testing_support::TempFolder("isocsm-misses") {}
};

MissesVerdict verdict_of(const std::string& pending, const std::string& attempted = "misses_attempted.txt")
{
    return check_misses("isocsm_ci", ci_corners, read_records(cases / attempted, Record::attempted),
                        read_records(cases / "misses_left_out.txt", Record::misses), pending_rows(cases / pending));
}

std::string joined(const std::vector<std::string>& lines)
{
    std::string text;
    for (const auto& line : lines)
        text += line + "\n";
    return text;
}

bool says(const MissesVerdict& verdict, const std::string& text)
{
    return joined(verdict.failures).find(text) != std::string::npos;
}

// A root with the CI configuration and the given case files in place
void lay_out(const fs::path& root, const std::string& pending, const std::string& attempted,
             const std::string& misses)
{
    fs::create_directories(root / "signoff");
    fs::create_directories(root / "build");
    for (const char* name : {"isocsm_ci.toml", "isocsm_ci.limits.toml"})
        fs::copy_file(fs::path(ISOCSM_SOURCE_DIR) / "signoff" / name, root / "signoff" / name);
    if (!pending.empty())
        fs::copy_file(cases / pending, root / "signoff" / "pending");
    if (!attempted.empty())
        fs::copy_file(cases / attempted, root / "build" / "attempted.txt");
    if (!misses.empty())
        fs::copy_file(cases / misses, root / "build" / "misses.txt");
}

}  // namespace

// -----------------------------------------------------------------------------
// Reasons
// -----------------------------------------------------------------------------

TEST(Misses, ReasonSaysNotBuilt)
{
    for (const char* reason : {"two-stage models are not built", "Not built", "the bench is not yet built"})
        EXPECT_TRUE(says_not_built(reason)) << reason;
    for (const char* reason : {"rebuilt after the fix", "built but 7% high", "not builtin", "not rebuilt"})
        EXPECT_FALSE(says_not_built(reason)) << reason;
}

// -----------------------------------------------------------------------------
// Check
// -----------------------------------------------------------------------------

TEST(Misses, OwnRowWithItsErrorPasses)
{
    auto verdict = verdict_of("misses_own_row.pending");
    EXPECT_TRUE(verdict.pass()) << joined(verdict.failures);
    EXPECT_NE(joined(verdict.lines).find("stands at line 2"), std::string::npos) << joined(verdict.lines);
}

TEST(Misses, LeftOutCellUnderAWildcardFails)
{
    auto verdict = verdict_of("misses_wildcard_row.pending");
    EXPECT_FALSE(verdict.pass());
    EXPECT_TRUE(says(verdict, "has no row of its own, isocsm_ci:liberty:NAND2xp33_ASAP7_75t_R/ss_0p63v_125c/present, "
                              "only line 2"))
        << joined(verdict.failures);
}

TEST(Misses, LeftOutCellUnderANotBuiltRowFails)
{
    auto verdict = verdict_of("misses_not_built_row.pending");
    EXPECT_FALSE(verdict.pass());
    EXPECT_TRUE(says(verdict, "line 2 (isocsm_ci:liberty:NAND2xp33_ASAP7_75t_R/ss_0p63v_125c/present) says not built"))
        << joined(verdict.failures);
    EXPECT_EQ(verdict.failures.size(), 1u) << joined(verdict.failures);
}

TEST(Misses, LeftOutCellWithoutARowFails)
{
    for (const char* pending : {"misses_no_row.pending", "misses_other_corner.pending", "misses_other_name.pending"}) {
        auto verdict = verdict_of(pending);
        EXPECT_FALSE(verdict.pass()) << pending;
        EXPECT_TRUE(says(verdict, "has no row of its own")) << pending << "\n" << joined(verdict.failures);
    }
}

TEST(Misses, OwnRowWithoutItsErrorFails)
{
    auto verdict = verdict_of("misses_no_error.pending");
    EXPECT_FALSE(verdict.pass());
    EXPECT_TRUE(says(verdict, "does not quote the error that build/misses.txt records, "
                              "\"error 7.11% (1.60 ps) of delay\""))
        << joined(verdict.failures);
}

TEST(Misses, FiguresWithoutTheRecordedErrorFail)
{
    // the row of the issue: figures with units, but not the error that was measured
    auto figures = verdict_of("misses_figures_only.pending");
    EXPECT_FALSE(figures.pass());
    EXPECT_TRUE(says(figures, "line 2 (isocsm_ci:liberty:NAND2xp33_ASAP7_75t_R/ss_0p63v_125c/present) does not quote"))
        << joined(figures.failures);

    // the same row quoting it
    auto quoted = verdict_of("misses_own_row.pending");
    EXPECT_TRUE(quoted.pass()) << joined(quoted.failures);
}

TEST(Misses, AttemptedCellUnderANotBuiltWildcardFails)
{
    auto verdict = verdict_of("misses_attempted_not_built.pending");
    EXPECT_FALSE(verdict.pass());
    // INVx1 was attempted at two corners
    EXPECT_EQ(verdict.failures.size(), 2u) << joined(verdict.failures);
    EXPECT_TRUE(says(verdict, "says not built, but the flow attempted INVx1_ASAP7_75t_SL at ss_0p63v_125c"));
    EXPECT_TRUE(says(verdict, "says not built, but the flow attempted INVx1_ASAP7_75t_SL at ss_0p63v_m40c"));
}

TEST(Misses, AttemptedCellUnderAWildcardFails)
{
    auto verdict = verdict_of("misses_attempted_wildcard.pending");
    EXPECT_FALSE(verdict.pass());
    EXPECT_EQ(verdict.failures.size(), 2u) << joined(verdict.failures);
    EXPECT_TRUE(says(verdict, "is a wildcard over INVx1_ASAP7_75t_SL at ss_0p63v_125c, which the flow attempted"));
    EXPECT_TRUE(says(verdict, "is a wildcard over INVx1_ASAP7_75t_SL at ss_0p63v_m40c, which the flow attempted"));
}

TEST(Misses, LeftOutCellThatWasNotAttemptedFails)
{
    auto verdict = verdict_of("misses_own_row.pending", "misses_stale_attempted.txt");
    EXPECT_FALSE(verdict.pass());
    EXPECT_TRUE(says(verdict, "was not attempted")) << joined(verdict.failures);
}

TEST(Misses, CornersOutsideTheConfigurationAreNotJudged)
{
    auto verdict = check_misses("isocsm_ci", {"ss_0p63v_m40c"},
                                read_records(cases / "misses_attempted.txt", Record::attempted),
                                read_records(cases / "misses_left_out.txt", Record::misses),
                                pending_rows(cases / "misses_no_row.pending"));
    EXPECT_TRUE(verdict.pass()) << joined(verdict.failures);
    EXPECT_NE(joined(verdict.lines).find("note: 3 record row(s) of other configurations or at corners outside "
                                         "isocsm_ci are not judged"),
              std::string::npos)
        << joined(verdict.lines);
}

TEST(Misses, NothingAttemptedFails)
{
    auto verdict = check_misses("isocsm_ci", ci_corners, {}, {}, pending_rows(cases / "misses_no_row.pending"));
    EXPECT_FALSE(verdict.pass());
}

// -----------------------------------------------------------------------------
// Accuracy rows
// -----------------------------------------------------------------------------

namespace {

const std::string own_key = "isocsm_ci:liberty:NAND2xp33_ASAP7_75t_R/ss_0p63v_125c/present";
const std::string own_reason = "error 7.11% (1.60 ps) of delay against transistors";

// The own row of the left-out cell, then the row under test on line 3
MissesVerdict verdict_with(const std::string& key, const std::string& reason)
{
    return check_misses("isocsm_ci", ci_corners, read_records(cases / "misses_attempted.txt", Record::attempted),
                        read_records(cases / "misses_left_out.txt", Record::misses),
                        {{own_key, own_reason, 2}, {key, reason, 3}});
}

bool stands(const std::string& key, const std::string& reason)
{
    return accuracy_rows({{key, reason, 3}}).empty();
}

}  // namespace

TEST(Misses, ArcsRowWithAToolReasonStands)
{
    const std::string tool = "tool: the arcs run finds no operating point at -40 C";
    for (const char* key : {"isocsm_ci:arcs", "isocsm_ci:arcs:XOR2xp5_ASAP7_75t_R/ss_0p63v_m40c/*", "*:arcs:*"}) {
        EXPECT_TRUE(stands(key, tool)) << key;
        auto verdict = verdict_with(key, tool);
        EXPECT_TRUE(verdict.pass()) << key << "\n" << joined(verdict.failures);
    }
    EXPECT_TRUE(stands("isocsm_ci:arcs", "tool:"));
}

TEST(Misses, ArcsRowWithoutAToolReasonFails)
{
    for (const char* key : {"isocsm_ci:arcs", "isocsm_ci:arcs:XOR2xp5_ASAP7_75t_R/ss_0p63v_m40c/*", "*:arcs:*",
                            "isocsm_ci:*s", "isocsm_ci:a*:X"}) {
        for (const char* reason : {"no operating point at -40 C (tool: signoff)", "signoff tool: no operating point",
                                   "Tool: no operating point", "tool no operating point", "tools: no operating point",
                                   "7% high"}) {
            EXPECT_FALSE(stands(key, reason)) << key << " " << reason;
            auto verdict = verdict_with(key, reason);
            EXPECT_FALSE(verdict.pass()) << key << " " << reason;
            EXPECT_TRUE(says(verdict, "line 3 (" + std::string(key) + ") holds back an accuracy check"))
                << joined(verdict.failures);
            EXPECT_EQ(verdict.failures.size(), 1u) << joined(verdict.failures);
        }
    }
}

TEST(Misses, ReferenceRowFailsEvenWithAToolReason)
{
    for (const char* key : {"isocsm_ci:reference", "isocsm_ci:reference:ss_0p63v_m40c", "isocsm:reference:*",
                            "*:reference", "isocsm_ci:ref*"}) {
        for (const char* reason : {"tool: the kit's tables at -40 C differ", "median 12% against the kit"}) {
            EXPECT_FALSE(stands(key, reason)) << key << " " << reason;
            auto verdict = verdict_with(key, reason);
            EXPECT_TRUE(says(verdict, "line 3 (" + std::string(key) + ") holds back an accuracy check"))
                << joined(verdict.failures);
            EXPECT_EQ(verdict.failures.size(), 1u) << joined(verdict.failures);
        }
    }
}

TEST(Misses, OtherChecksStand)
{
    for (const char* key : {"isocsm_ci:liberty:INVx1_ASAP7_75t_SL/ss_0p63v_125c/present", "isocsm:liberty:*",
                            "isocsm:logic:*", "plan:bench:arcs", "own:trajectory:reference", "arcs:liberty",
                            "reference:bench:paths"})
        for (const char* reason : {"tool: signoff cannot read it", "not built"})
            EXPECT_TRUE(stands(key, reason)) << key << " " << reason;
}

TEST(Misses, AccuracyRowsOfAPendingFile)
{
    auto pending = pending_rows(cases / "misses_accuracy.pending");
    std::string found;
    for (const auto& row : accuracy_rows(pending))
        found += std::to_string(row.line) + " " + row.key + "\n";
    EXPECT_EQ(found, "6 isocsm_ci:arcs:BUFx4_ASAP7_75t_L/ss_0p63v_m40c/*\n"
                     "7 isocsm_ci:reference:ss_0p63v_m40c\n"
                     "8 isocsm:arcs\n");

    // rows of another NAME fail as well, and nothing else does
    auto verdict = verdict_of("misses_accuracy.pending");
    EXPECT_FALSE(verdict.pass());
    EXPECT_EQ(verdict.failures.size(), 3u) << joined(verdict.failures);
    for (const char* row : {"line 6 (isocsm_ci:arcs:BUFx4_ASAP7_75t_L/ss_0p63v_m40c/*)",
                            "line 7 (isocsm_ci:reference:ss_0p63v_m40c)", "line 8 (isocsm:arcs)"})
        EXPECT_TRUE(says(verdict, std::string(row) + " holds back an accuracy check")) << joined(verdict.failures);

    TempFolder folder;
    lay_out(folder.path(), "misses_accuracy.pending", "misses_attempted.txt", "misses_left_out.txt");
    EXPECT_FALSE(check_misses(folder.path(), "signoff/isocsm_ci.toml").pass());
}

// -----------------------------------------------------------------------------
// Files
// -----------------------------------------------------------------------------

TEST(Misses, FromTheProjectFiles)
{
    TempFolder folder;
    lay_out(folder.path(), "misses_own_row.pending", "misses_attempted.txt", "misses_left_out.txt");
    EXPECT_TRUE(check_misses(folder.path(), "signoff/isocsm_ci.toml").pass());

    TempFolder wildcard;
    lay_out(wildcard.path(), "misses_wildcard_row.pending", "misses_attempted.txt", "misses_left_out.txt");
    EXPECT_FALSE(check_misses(wildcard.path(), "signoff/isocsm_ci.toml").pass());
}

TEST(Misses, MissingInputFails)
{
    const std::string config = "signoff/isocsm_ci.toml";
    struct Layout {
        const char* pending;
        const char* attempted;
        const char* misses;
    };
    for (auto layout : {Layout{"", "misses_attempted.txt", "misses_left_out.txt"},
                        Layout{"misses_own_row.pending", "", "misses_left_out.txt"},
                        Layout{"misses_own_row.pending", "misses_attempted.txt", ""}}) {
        TempFolder folder;
        lay_out(folder.path(), layout.pending, layout.attempted, layout.misses);
        EXPECT_THROW(check_misses(folder.path(), config), Error)
            << layout.pending << " " << layout.attempted << " " << layout.misses;
    }
    TempFolder folder;
    lay_out(folder.path(), "misses_own_row.pending", "misses_attempted.txt", "misses_left_out.txt");
    EXPECT_THROW(check_misses(folder.path(), "signoff/absent.toml"), Error);
}

TEST(Misses, GarbledInputFails)
{
    for (const char* name : {"misses_no_reason.txt", "misses_no_name.txt", "misses_unquoted.txt",
                             "misses_unclosed_quote.txt", "misses_empty_quote.txt", "misses_bad_escape.txt",
                             "misses_reason_against_quote.txt"}) {
        try {
            read_records(cases / name, Record::misses);
            ADD_FAILURE() << name << " was read";
        } catch (const Error& error) {
            EXPECT_NE(std::string(error.what()).find(std::string(name) + ":1: not a row of the form NAME CORNER CELL"),
                      std::string::npos)
                << error.what();
        }
    }
    for (const char* name : {"attempted_one_field.txt", "attempted_no_name.txt", "attempted_garbled_name.txt",
                             "attempted_four_fields.txt", "attempted_blank_line.txt"})
        EXPECT_THROW(read_records(cases / name, Record::attempted), Error) << name;

    TempFolder folder;
    lay_out(folder.path(), "misses_own_row.pending", "misses_attempted.txt", "misses_no_reason.txt");
    try {
        check_misses(folder.path(), "signoff/isocsm_ci.toml");
        ADD_FAILURE() << "a misses row without a reason was read";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("misses.txt:1:"), std::string::npos) << error.what();
    }

    TempFolder named;
    lay_out(named.path(), "misses_own_row.pending", "misses_attempted.txt", "misses_left_out.txt");
    write_text(named.path() / "signoff/isocsm_ci.toml",
               "name = \"isocsm_sample\"\n" + read_text(named.path() / "signoff/isocsm_ci.toml"));
    EXPECT_THROW(check_misses(named.path(), "signoff/isocsm_ci.toml"), Error);
}

// -----------------------------------------------------------------------------
// Replacement by configuration and corner
// -----------------------------------------------------------------------------

TEST(Misses, CornerRowsAreReplacedAndOthersStay)
{
    TempFolder folder;
    auto file = folder.path() / "build" / "misses.txt";
    replace_records(file, Record::misses, "isocsm_ci", "ss_0p63v_125c",
                    {{"isocsm_ci", "ss_0p63v_125c", "INVx1_ASAP7_75t_SL", "first", "first run"},
                     {"isocsm_ci", "ss_0p63v_125c", "NAND2xp33_ASAP7_75t_R", "first", "first run"}});
    replace_records(file, Record::misses, "isocsm_ci", "tt_0p70v_25c",
                    {{"isocsm_ci", "tt_0p70v_25c", "INVx1_ASAP7_75t_SL", "other", "other corner"}});
    replace_records(file, Record::misses, "isocsm_ci", "ss_0p63v_125c",
                    {{"isocsm_ci", "ss_0p63v_125c", "NAND2xp33_ASAP7_75t_R", "error \"7%\"\\",
                      "second run,\nover two lines"}});

    auto rows = read_records(file, Record::misses);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].corner, "tt_0p70v_25c");
    EXPECT_EQ(rows[0].reason, "other corner");
    EXPECT_EQ(rows[1].cell, "NAND2xp33_ASAP7_75t_R");
    EXPECT_EQ(rows[1].quote, "error \"7%\"\\");
    EXPECT_EQ(rows[1].reason, "second run, over two lines");

    replace_records(file, Record::misses, "isocsm_ci", "ss_0p63v_125c", {});
    EXPECT_EQ(read_records(file, Record::misses).size(), 1u);
    EXPECT_THROW(replace_records(file, Record::misses, "isocsm_ci", "ss_0p63v_125c",
                                 {{"isocsm_ci", "tt_0p70v_25c", "INVx1_ASAP7_75t_SL", "x", "x"}}),
                 Error);
    EXPECT_THROW(replace_records(file, Record::misses, "isocsm_ci", "ss_0p63v_125c",
                                 {{"isocsm_ci", "ss_0p63v_125c", "INVx1_ASAP7_75t_SL", "x", " "}}),
                 Error);
    EXPECT_THROW(replace_records(file, Record::misses, "isocsm_ci", "ss_0p63v_125c",
                                 {{"isocsm_ci", "ss_0p63v_125c", "INVx1_ASAP7_75t_SL", "\n", "x"}}),
                 Error);

    // a reason that is its own quote is written once
    replace_records(file, Record::misses, "isocsm_ci", "ss_0p63v_125c",
                    {{"isocsm_ci", "ss_0p63v_125c", "INVx1_ASAP7_75t_SL", "no kind", "no kind"}});
    EXPECT_NE(read_text(file).find("isocsm_ci ss_0p63v_125c INVx1_ASAP7_75t_SL \"no kind\"\n"), std::string::npos)
        << read_text(file);
    auto quote_only = read_records(cases / "misses_quote_only.txt", Record::misses);
    ASSERT_EQ(quote_only.size(), 1u);
    EXPECT_EQ(quote_only[0].quote, "cells/cells.toml has no kind \"NAND2xp33\"");
    EXPECT_EQ(quote_only[0].reason, quote_only[0].quote);

    auto attempted = folder.path() / "build" / "attempted.txt";
    replace_records(attempted, Record::attempted, "isocsm_ci", "ss_0p63v_125c",
                    {{"isocsm_ci", "ss_0p63v_125c", "INVx1_ASAP7_75t_SL", "", ""}});
    EXPECT_EQ(read_text(attempted), "isocsm_ci ss_0p63v_125c INVx1_ASAP7_75t_SL\n");
}

TEST(Misses, TwoConfigurationsAtOneCornerKeepEachOthersRows)
{
    TempFolder folder;
    auto file = folder.path() / "build" / "misses.txt";
    auto row = [](const std::string& config, const std::string& cell, const std::string& reason) {
        return CellRecord{config, "ss_0p63v_125c", cell, reason, reason};
    };
    replace_records(file, Record::misses, "isocsm_ci", "ss_0p63v_125c", {row("isocsm_ci", "INVx1_ASAP7_75t_SL", "ci")});
    replace_records(file, Record::misses, "isocsm", "ss_0p63v_125c", {row("isocsm", "INVx1_ASAP7_75t_SL", "full")});
    replace_records(file, Record::misses, "default", "ss_0p63v_125c", {row("default", "BUFx4_ASAP7_75t_L", "plain")});
    auto rows = read_records(file, Record::misses);
    ASSERT_EQ(rows.size(), 3u);

    // a run replaces only the rows of its own configuration
    replace_records(file, Record::misses, "isocsm", "ss_0p63v_125c", {row("isocsm", "NAND2xp33_ASAP7_75t_R", "again")});
    rows = read_records(file, Record::misses);
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[0].config + " " + rows[0].cell + " " + rows[0].reason, "isocsm_ci INVx1_ASAP7_75t_SL ci");
    EXPECT_EQ(rows[1].config + " " + rows[1].cell + " " + rows[1].reason, "default BUFx4_ASAP7_75t_L plain");
    EXPECT_EQ(rows[2].config + " " + rows[2].cell + " " + rows[2].reason, "isocsm NAND2xp33_ASAP7_75t_R again");

    // a row of another configuration, or under an unusable name, is refused
    EXPECT_THROW(replace_records(file, Record::misses, "isocsm", "ss_0p63v_125c",
                                 {row("isocsm_ci", "INVx1_ASAP7_75t_SL", "x")}),
                 Error);
    for (const char* name : {"", "isocsm ci", "isocsm/ci"})
        EXPECT_THROW(replace_records(file, Record::misses, name, "ss_0p63v_125c", {}), Error) << name;
    EXPECT_EQ(read_records(file, Record::misses).size(), 3u);
}

TEST(Misses, OnlyRowsOfTheConfigurationAreJudged)
{
    auto attempted = read_records(cases / "misses_attempted.txt", Record::attempted);
    auto misses = read_records(cases / "misses_left_out.txt", Record::misses);

    // the same left-out cell recorded by another configuration at the same corner
    auto other = misses;
    for (auto& row : other)
        row.config = "isocsm";
    auto both = misses;
    both.insert(both.end(), other.begin(), other.end());
    auto own = check_misses("isocsm_ci", ci_corners, attempted, both, pending_rows(cases / "misses_own_row.pending"));
    EXPECT_TRUE(own.pass()) << joined(own.failures);
    EXPECT_NE(joined(own.lines).find("note: 1 record row(s) of other configurations"), std::string::npos)
        << joined(own.lines);

    // the other configuration's rows alone leave nothing attempted here
    auto alone = check_misses("isocsm_ci", ci_corners, {}, other, pending_rows(cases / "misses_own_row.pending"));
    EXPECT_FALSE(alone.pass());
    EXPECT_TRUE(says(alone, "no cell was attempted")) << joined(alone.failures);
}

TEST(Misses, RunReplacesOnlyItsOwnConfiguration)
{
    TempFolder folder;
    auto root = folder.path();
    fs::create_directories(root / "cells");
    fs::copy_file(project_root() / "cells/cells.toml", root / "cells/cells.toml");
    write_text(root / "build/attempted.txt", "isocsm_ci ss_0p63v_125c INVx1_ASAP7_75t_SL\n"
                                             "default ss_0p63v_125c INVx1_ASAP7_75t_SL\n"
                                             "default tt_0p70v_25c INVx1_ASAP7_75t_SL\n");
    write_text(root / "build/misses.txt", "isocsm_ci ss_0p63v_125c INVx1_ASAP7_75t_SL \"ci\" ci run\n"
                                          "default ss_0p63v_125c INVx1_ASAP7_75t_SL \"old\" older default run\n");

    // a cell of no kind stops the run before any ngspice run, after the records
    corner::Corner corner{"ss", 0.63, 125, false};
    Options options;
    options.root = root;
    options.cells = {"NOKIND_ASAP7_75t_R"};
    options.arc_bound = {0.05, 2e-12};
    EXPECT_THROW(characterise(corner, options), Error);

    EXPECT_EQ(read_text(root / "build/attempted.txt"), "isocsm_ci ss_0p63v_125c INVx1_ASAP7_75t_SL\n"
                                                       "default tt_0p70v_25c INVx1_ASAP7_75t_SL\n"
                                                       "default ss_0p63v_125c NOKIND_ASAP7_75t_R\n");
    EXPECT_EQ(read_text(root / "build/misses.txt"), "isocsm_ci ss_0p63v_125c INVx1_ASAP7_75t_SL \"ci\" ci run\n"
                                                    "default ss_0p63v_125c NOKIND_ASAP7_75t_R "
                                                    "\"cells/cells.toml has no kind NOKIND\"\n");
}

TEST(Misses, RecordNameOfTheConfiguration)
{
    EXPECT_EQ(record_name(""), "default");
    EXPECT_EQ(record_name("signoff/isocsm_ci.toml"), "isocsm_ci");
    EXPECT_EQ(record_name("isocsm.toml"), "isocsm");
    EXPECT_THROW(record_name("signoff/default.toml"), Error);
    EXPECT_THROW(record_name("signoff/isocsm ci.toml"), Error);
}

TEST(Misses, GarbledRecordIsNotOverwritten)
{
    TempFolder folder;
    auto file = folder.path() / "attempted.txt";
    fs::copy_file(cases / "attempted_one_field.txt", file);
    EXPECT_THROW(replace_records(file, Record::attempted, "isocsm_ci", "tt_0p70v_25c", {}), Error);
    EXPECT_EQ(read_text(file), read_text(cases / "attempted_one_field.txt"));
}

// -----------------------------------------------------------------------------
// Failed runs
// -----------------------------------------------------------------------------

TEST(Misses, RunFailureCauseByHand)
{
    EXPECT_EQ(run_failure("A rise: ngspice run failed (log line 'Error: op failed (at 0 s)'), log x/ngspice.log"),
              "ngspice run failed (log line 'Error: op failed (at 0 s)')");
    EXPECT_EQ(run_failure("tran_cell: ngspice run failed (ngspice exit status 1), log x"),
              "ngspice run failed (ngspice exit status 1)");
    EXPECT_EQ(run_failure("delay 7.1% against transistors"), "");
    EXPECT_EQ(run_failure("ngspice run failed (log line 'unclosed"), "");
    EXPECT_EQ(run_failure(""), "");
}

MissesVerdict run_failure_verdict(const std::string& pending)
{
    return check_misses("isocsm_ci", ci_corners,
                        read_records(cases / "misses_run_failed_attempted.txt", Record::attempted),
                        read_records(cases / "misses_run_failed.txt", Record::misses), pending_rows(cases / pending));
}

TEST(Misses, FailedRunQuotedPasses)
{
    auto verdict = run_failure_verdict("misses_run_quoted.pending");
    EXPECT_TRUE(verdict.pass()) << joined(verdict.failures);
}

TEST(Misses, FailedRunNotQuotedFails)
{
    // a figure with its unit does not stand in for the failure, nor does another cause
    for (const char* pending : {"misses_run_unquoted.pending", "misses_run_other_cause.pending"}) {
        auto verdict = run_failure_verdict(pending);
        EXPECT_FALSE(verdict.pass()) << pending;
        EXPECT_TRUE(says(verdict, "does not quote the error that build/misses.txt records, \"ngspice run failed "
                                  "(log line 'Error: Transient op failed, timestep too small (at 0 s)')\""))
            << pending << "\n" << joined(verdict.failures);
    }
}

// -----------------------------------------------------------------------------
// Quotes
// -----------------------------------------------------------------------------

TEST(Misses, QuoteOfEachKindOfFailure)
{
    // a measured miss gives its own quote, also through added context
    MeasuredMiss measured("A_B1 misses the arc bound: delay 24.1 ps against 22.5 ps", "error 7.11% (1.60 ps) of delay");
    EXPECT_EQ(miss_quote(measured), "error 7.11% (1.60 ps) of delay");
    try {
        try {
            throw measured;
        } catch (const std::exception&) {
            rethrow_in("A output rising: ");
        }
    } catch (const MeasuredMiss& miss) {
        EXPECT_EQ(std::string(miss.what()), "A output rising: A_B1 misses the arc bound: delay 24.1 ps against 22.5 ps");
        EXPECT_EQ(miss_quote(miss), "error 7.11% (1.60 ps) of delay");
    }

    // a failed run gives its cause, whatever surrounds it
    Error run("tran_cell BUFx4 A rise: ngspice run failed (ngspice exit status 1), log build/cache/failed/x/ngspice.log");
    EXPECT_EQ(miss_quote(run), "ngspice run failed (ngspice exit status 1)");
    try {
        try {
            throw run;
        } catch (const std::exception&) {
            rethrow_in("A output falling: ");
        }
    } catch (const MeasuredMiss&) {
        ADD_FAILURE() << "a failed run became a measured miss";
    } catch (const Error& error) {
        EXPECT_EQ(miss_quote(error), "ngspice run failed (ngspice exit status 1)");
    }

    // any other failure gives its whole reason on one line, as does a measured
    // miss without a quote
    EXPECT_EQ(miss_quote(Error("cells/cells.toml has no kind\nNAND9")), "cells/cells.toml has no kind NAND9");
    EXPECT_EQ(miss_quote(MeasuredMiss("pin A has no capacitance", " ")), "pin A has no capacitance");
}

TEST(Misses, QuoteOfAMeasuredMissStandsInTheCheck)
{
    auto attempted = read_records(cases / "misses_attempted.txt", Record::attempted);
    CellRecord miss{"isocsm_ci", "ss_0p63v_125c", "NAND2xp33_ASAP7_75t_R", "", "A misses"};
    struct Case {
        const char* quote;
        const char* row;
    };
    // transistor check, trajectory check, refinement at 16 points, node outside
    // its table, and a failure without a figure
    for (auto item : {Case{"error 7.11% (1.60 ps) of delay", "A error 7.1% (1.6 ps) of delay"},
                      Case{"trajectory error 6.21% (3.40 uA) of the largest current",
                           "C trajectory error 6.2% (3.40 uA) of the largest current"},
                      Case{"interpolation error -2.31% (-0.85 ps) of delay", "interpolation error 2.31% (0.85 ps)"},
                      Case{"node Y at 0.7003 V, 0.3 mV outside its table range -0.1750 to 0.7000 V",
                           "node Y at 0.7003 V outside its table range"},
                      Case{"pin A has no capacitance", "pin A without a capacitance of 0.36 fF"}}) {
        miss.quote = item.quote;
        auto key = "isocsm_ci:liberty:NAND2xp33_ASAP7_75t_R/ss_0p63v_125c/present";
        std::vector<PendingRow> near{{key, item.row, 2}};
        std::vector<PendingRow> quoting{{key, std::string("left out: ") + item.quote, 2}};
        EXPECT_FALSE(check_misses("isocsm_ci", ci_corners, attempted, {miss}, near).pass()) << item.row;
        auto verdict = check_misses("isocsm_ci", ci_corners, attempted, {miss}, quoting);
        EXPECT_TRUE(verdict.pass()) << item.quote << "\n" << joined(verdict.failures);
    }
}
