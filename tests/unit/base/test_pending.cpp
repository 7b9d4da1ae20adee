// =============================================================================
// test_pending.cpp  Pending-row reading and matching
// =============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "base/error.hpp"
#include "base/pending.hpp"

using namespace isocsm;

namespace {

const std::filesystem::path cases = std::filesystem::path(ISOCSM_CASES_DIR) / "pending";

// Message of the Error that reading the case throws; empty when it reads
std::string failure_of(const std::string& name)
{
    try {
        pending_rows(cases / name);
    } catch (const Error& error) {
        return error.what();
    }
    return {};
}

}  // namespace

// -----------------------------------------------------------------------------
// Matching
// -----------------------------------------------------------------------------

TEST(Pending, ExactAndWildcard)
{
    EXPECT_TRUE(key_matches("own:arc:NAND3*/C/*", "own:arc:NAND3xp33_ASAP7_75t_R/C/ss_0p63v_125c"));
    EXPECT_FALSE(key_matches("own:arc:NAND3*/C/*", "own:arc:NAND3xp33_ASAP7_75t_R/B/ss_0p63v_125c"));
    EXPECT_TRUE(key_matches("a", "a"));
    EXPECT_FALSE(key_matches("a", "ab"));
    EXPECT_FALSE(key_matches("ab", "a"));
    EXPECT_TRUE(key_matches("*", ""));
}

// -----------------------------------------------------------------------------
// Reading
// -----------------------------------------------------------------------------

TEST(Pending, RowsInFileOrder)
{
    auto rows = pending_rows(cases / "rows.pending");
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_EQ(rows[0].key, "isocsm_ci:liberty:AOI22xp5_ASAP7_75t_L/*/present");
    EXPECT_EQ(rows[0].reason, "two-sided stack models are not built");
    EXPECT_EQ(rows[0].line, 3);
    EXPECT_EQ(rows[2].key, "uart:mutants");
    EXPECT_EQ(rows[3].key, "own:trajectory:half_grid/C/*");
    EXPECT_EQ(rows[3].reason, "3.1% rising, 3.3% falling, bound 5%");
    EXPECT_EQ(listed("own:trajectory:half_grid/C/fall", cases / "rows.pending"), "own:trajectory:half_grid/C/*");
    EXPECT_EQ(listed("own:trajectory:full_grid/C/fall", cases / "rows.pending"), "");
}

TEST(Pending, MissingFileFails)
{
    auto message = failure_of("absent.pending");
    EXPECT_NE(message.find("absent.pending"), std::string::npos) << message;
}

TEST(Pending, RowWithoutReasonFails)
{
    for (const char* name : {"no_reason.pending", "blank_reason.pending"}) {
        auto message = failure_of(name);
        EXPECT_NE(message.find(std::string(name) + ":2:"), std::string::npos) << message;
        EXPECT_NE(message.find("no reason"), std::string::npos) << message;
    }
}

TEST(Pending, GarbledKeyFails)
{
    for (const char* name : {"one_part.pending", "four_parts.pending", "empty_part.pending"}) {
        auto message = failure_of(name);
        EXPECT_NE(message.find(std::string(name) + ":2:"), std::string::npos) << message;
        EXPECT_NE(message.find("is not NAME:CHECK or NAME:CHECK:ITEM"), std::string::npos) << message;
    }
    for (const char* name : {"quote.pending", "slash_check.pending"}) {
        auto message = failure_of(name);
        EXPECT_NE(message.find(std::string(name) + ":2:"), std::string::npos) << message;
        EXPECT_NE(message.find("which a key cannot hold"), std::string::npos) << message;
    }
}

TEST(Pending, RepeatedKeyFails)
{
    auto message = failure_of("repeated.pending");
    EXPECT_NE(message.find("repeated.pending:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("line 1"), std::string::npos) << message;
}

TEST(Pending, ProjectListReads)
{
    EXPECT_FALSE(pending_rows(std::filesystem::path(ISOCSM_SOURCE_DIR) / "signoff" / "pending").empty());
}
