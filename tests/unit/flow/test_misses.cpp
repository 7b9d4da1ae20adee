// =============================================================================
// test_misses.cpp  Records of attempted and left-out cells, misses check
// =============================================================================
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "base/error.hpp"
#include "base/files.hpp"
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

TEST(Misses, ReasonGivesAFigureWithAUnit)
{
    for (const char* reason : {"delay 7.1% against transistors", "7.1 % over", "misses by 3 ps", "2.5e-1 uA worst",
                               "pin capacitance 0.36 fF high", "1.42 of its allowance", "(-0.8 mV)", "12%"})
        EXPECT_TRUE(gives_error(reason)) << reason;
    for (const char* reason : {"delay 7.1 against transistors", "misses the arc bound", "NAND3xp33 input C",
                               "5 pst", "of its allowance", "INVx1ps", "7.1%x", ""})
        EXPECT_FALSE(gives_error(reason)) << reason;
}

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
    EXPECT_TRUE(says(verdict, "does not give the measured error")) << joined(verdict.failures);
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
    EXPECT_NE(joined(verdict.lines).find("note: 3 record row(s) at corners outside isocsm_ci are not judged"),
              std::string::npos)
        << joined(verdict.lines);
}

TEST(Misses, NothingAttemptedFails)
{
    auto verdict = check_misses("isocsm_ci", ci_corners, {}, {}, pending_rows(cases / "misses_no_row.pending"));
    EXPECT_FALSE(verdict.pass());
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
    EXPECT_THROW(read_records(cases / "misses_no_reason.txt", Record::misses), Error);
    for (const char* name : {"attempted_one_field.txt", "attempted_three_fields.txt", "attempted_blank_line.txt"})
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
// Per-corner replacement
// -----------------------------------------------------------------------------

TEST(Misses, CornerRowsAreReplacedAndOthersStay)
{
    TempFolder folder;
    auto file = folder.path() / "build" / "misses.txt";
    replace_records(file, Record::misses, "ss_0p63v_125c",
                    {{"ss_0p63v_125c", "INVx1_ASAP7_75t_SL", "first run"},
                     {"ss_0p63v_125c", "NAND2xp33_ASAP7_75t_R", "first run"}});
    replace_records(file, Record::misses, "tt_0p70v_25c", {{"tt_0p70v_25c", "INVx1_ASAP7_75t_SL", "other corner"}});
    replace_records(file, Record::misses, "ss_0p63v_125c",
                    {{"ss_0p63v_125c", "NAND2xp33_ASAP7_75t_R", "second run,\nover two lines"}});

    auto rows = read_records(file, Record::misses);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].corner, "tt_0p70v_25c");
    EXPECT_EQ(rows[0].reason, "other corner");
    EXPECT_EQ(rows[1].cell, "NAND2xp33_ASAP7_75t_R");
    EXPECT_EQ(rows[1].reason, "second run, over two lines");

    replace_records(file, Record::misses, "ss_0p63v_125c", {});
    EXPECT_EQ(read_records(file, Record::misses).size(), 1u);
    EXPECT_THROW(replace_records(file, Record::misses, "ss_0p63v_125c", {{"tt_0p70v_25c", "INVx1_ASAP7_75t_SL", "x"}}),
                 Error);
    EXPECT_THROW(replace_records(file, Record::misses, "ss_0p63v_125c", {{"ss_0p63v_125c", "INVx1_ASAP7_75t_SL", " "}}),
                 Error);

    auto attempted = folder.path() / "build" / "attempted.txt";
    replace_records(attempted, Record::attempted, "ss_0p63v_125c", {{"ss_0p63v_125c", "INVx1_ASAP7_75t_SL", ""}});
    EXPECT_EQ(read_text(attempted), "ss_0p63v_125c INVx1_ASAP7_75t_SL\n");
}

TEST(Misses, GarbledRecordIsNotOverwritten)
{
    TempFolder folder;
    auto file = folder.path() / "attempted.txt";
    fs::copy_file(cases / "attempted_one_field.txt", file);
    EXPECT_THROW(replace_records(file, Record::attempted, "tt_0p70v_25c", {}), Error);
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
    return check_misses("isocsm_ci", ci_corners, read_records(cases / "misses_run_failed_attempted.txt", Record::attempted),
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
        EXPECT_TRUE(says(verdict, "does not quote the failed run")) << pending << "\n" << joined(verdict.failures);
    }
}
