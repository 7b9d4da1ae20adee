// =============================================================================
// test_listed.cpp  Listed-miss cases of a test
// =============================================================================
#include <gtest/gtest-spi.h>
#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "../listed.hpp"

using namespace isocsm;

namespace {

const std::filesystem::path pending = std::filesystem::path(ISOCSM_CASES_DIR) / "pending" / "listed.pending";

// Results and printed lines of a group of cases, kept out of this test's own result
struct Outcome {
    std::vector<::testing::TestPartResult> results;
    std::string printed;
    int evaluated = 0;
};

struct Case {
    std::string key;
    bool pass;
};

Outcome run_cases(const std::vector<Case>& cases)
{
    Outcome outcome;
    ::testing::TestPartResultArray results;
    std::ostringstream printed;
    {
        ::testing::ScopedFakeTestPartResultReporter reporter(
            ::testing::ScopedFakeTestPartResultReporter::INTERCEPT_ONLY_CURRENT_THREAD, &results);
        auto* saved = std::cout.rdbuf(printed.rdbuf());
        for (const auto& one : cases) {
            ++outcome.evaluated;
            ISOCSM_EXPECT_OR_LISTED_IN(pending, one.key, one.pass, "figure of " + one.key);
        }
        std::cout.rdbuf(saved);
    }
    for (int i = 0; i < results.size(); ++i)
        outcome.results.push_back(results.GetTestPartResult(i));
    outcome.printed = printed.str();
    return outcome;
}

bool mentions(const ::testing::TestPartResult& result, const std::string& text)
{
    return std::string(result.message()).find(text) != std::string::npos;
}

}  // namespace

// -----------------------------------------------------------------------------
// Cases of one test
// -----------------------------------------------------------------------------

TEST(Listed, ListedAndUnlistedMissBothEvaluatedAndPrinted)
{
    const std::string listed = "own:listed:two_cases/listed", unlisted = "own:listed:two_cases/unlisted";
    for (bool listed_first : {true, false}) {
        auto outcome = listed_first ? run_cases({{listed, false}, {unlisted, false}})
                                    : run_cases({{unlisted, false}, {listed, false}});
        EXPECT_EQ(outcome.evaluated, 2);
        EXPECT_NE(outcome.printed.find("case " + listed + ": listed miss, figure of " + listed), std::string::npos)
            << outcome.printed;
        EXPECT_NE(outcome.printed.find("case " + unlisted + ": miss, figure of " + unlisted), std::string::npos)
            << outcome.printed;

        ASSERT_EQ(outcome.results.size(), 2u);
        const auto& skip = outcome.results[listed_first ? 0 : 1];
        const auto& failure = outcome.results[listed_first ? 1 : 0];
        EXPECT_TRUE(skip.skipped());
        EXPECT_TRUE(mentions(skip, listed) && mentions(skip, "figure of"));
        EXPECT_TRUE(failure.nonfatally_failed());
        EXPECT_TRUE(mentions(failure, unlisted) && mentions(failure, "figure of"));
    }
}

TEST(Listed, EveryMissListedLeavesOnlySkips)
{
    auto outcome = run_cases({{"own:listed:both_listed/rise", false}, {"own:listed:both_listed/fall", false}});
    EXPECT_EQ(outcome.evaluated, 2);
    ASSERT_EQ(outcome.results.size(), 2u);
    for (const auto& result : outcome.results)
        EXPECT_TRUE(result.skipped()) << result.message();
}

TEST(Listed, ListedCaseThatPassesFails)
{
    auto outcome = run_cases({{"own:listed:passing", true}, {"own:listed:unlisted_pass", true}});
    EXPECT_NE(outcome.printed.find("case own:listed:passing: pass, listed"), std::string::npos) << outcome.printed;
    EXPECT_NE(outcome.printed.find("case own:listed:unlisted_pass: pass,"), std::string::npos) << outcome.printed;
    ASSERT_EQ(outcome.results.size(), 1u);
    EXPECT_TRUE(outcome.results[0].nonfatally_failed());
    EXPECT_TRUE(mentions(outcome.results[0], "own:listed:passing") && mentions(outcome.results[0], "must go"));
}

TEST(Listed, MissingPendingListFails)
{
    EXPECT_THROW(isocsm::listed("own:listed:passing", pending.parent_path() / "absent.pending"), Error);
}
