// =============================================================================
// test_pending.cpp  Pending-row matching
// =============================================================================
#include <gtest/gtest.h>

#include "base/pending.hpp"

using isocsm::key_matches;

TEST(Pending, ExactAndWildcard)
{
    EXPECT_TRUE(key_matches("own:arc:NAND3*/C/*", "own:arc:NAND3xp33_ASAP7_75t_R/C/ss_0p63v_125c"));
    EXPECT_FALSE(key_matches("own:arc:NAND3*/C/*", "own:arc:NAND3xp33_ASAP7_75t_R/B/ss_0p63v_125c"));
    EXPECT_TRUE(key_matches("a", "a"));
    EXPECT_FALSE(key_matches("a", "ab"));
    EXPECT_FALSE(key_matches("ab", "a"));
    EXPECT_TRUE(key_matches("*", ""));
}
