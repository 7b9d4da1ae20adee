// =============================================================================
// listed.hpp  Test cases that stand in signoff/pending as misses
// =============================================================================
#pragma once

#include <iostream>
#include <string>

#include <gtest/gtest.h>

#include "base/files.hpp"
#include "base/pending.hpp"

// Every case prints its figure on stdout and goes on to the next one. A miss
// with a row records a skip for itself alone, so the test ends skipped only
// when it has no failure. A miss without a row fails, and so does a pass
// with a row, so that the row is removed.
#define ISOCSM_EXPECT_OR_LISTED_IN(pending, key, pass, figure)                                      \
    do {                                                                                            \
        const std::string listed_key = (key);                                                       \
        const bool listed_pass = (pass);                                                            \
        const std::string listed_figure = (figure);                                                 \
        const std::string listed_row = ::isocsm::listed(listed_key, (pending));                     \
        const char* listed_verdict = listed_pass ? (listed_row.empty() ? "pass" : "pass, listed")   \
                                                 : (listed_row.empty() ? "miss" : "listed miss");   \
        std::cout << "case " << listed_key << ": " << listed_verdict << ", " << listed_figure        \
                  << std::endl;                                                                     \
        if (listed_pass && !listed_row.empty())                                                     \
            ADD_FAILURE() << listed_key << " passes (" << listed_figure << "), so its pending row "  \
                          << listed_row << " must go";                                              \
        else if (!listed_pass && !listed_row.empty())                                               \
            [&] { GTEST_SKIP() << "listed miss " << listed_key << ": " << listed_figure; }();        \
        else if (!listed_pass)                                                                      \
            ADD_FAILURE() << listed_key << " misses: " << listed_figure;                            \
    } while (false)

#define ISOCSM_EXPECT_OR_LISTED(key, pass, figure) \
    ISOCSM_EXPECT_OR_LISTED_IN(::isocsm::project_root() / "signoff" / "pending", key, pass, figure)
