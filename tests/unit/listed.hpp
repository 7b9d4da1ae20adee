// =============================================================================
// listed.hpp  Test cases that stand in signoff/pending as misses
// =============================================================================
#pragma once

#include <string>

#include <gtest/gtest.h>

#include "base/pending.hpp"

namespace isocsm::testing_support {

// A case that misses and has its row in signoff/pending is skipped with its
// measured figure; one that misses without a row fails, and one that passes
// with a row fails too, so that the row is removed.
#define ISOCSM_EXPECT_OR_LISTED(key, pass, figure)                                               \
    do {                                                                                         \
        const std::string listed_key = (key);                                                    \
        const std::string listed_row = ::isocsm::listed(listed_key);                             \
        if (pass) {                                                                              \
            EXPECT_TRUE(listed_row.empty()) << listed_key << " passes (" << (figure)             \
                                            << "), so its pending row must go";                  \
        } else if (!listed_row.empty()) {                                                        \
            GTEST_SKIP() << "listed miss " << listed_key << ": " << (figure);                    \
        } else {                                                                                 \
            ADD_FAILURE() << listed_key << " misses: " << (figure);                              \
        }                                                                                        \
    } while (false)

}  // namespace isocsm::testing_support
