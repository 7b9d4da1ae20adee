// =============================================================================
// test_progress.cpp  Progress line of a characterisation
// =============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <mutex>
#include <sstream>

#include "base/error.hpp"
#include "base/files.hpp"
#include "flow/progress.hpp"
#include "spice/spice.hpp"
#include "../temp_folder.hpp"

namespace fs = std::filesystem;
using namespace isocsm;

namespace {

const fs::path cases = fs::path(ISOCSM_CASES_DIR) / "spice";

spice::Deck divider(const std::string& extra)
{
    spice::Deck deck;
    deck.title = "divider";
    deck.text = spice::render(read_text(cases / "divider.sp"),
                              {{"title", "progress"}, {"supply", "1"}, {"extra", extra}, {"write", "wrdata result.txt v(out)"}});
    deck.links = {{"values.inc", cases / "values.inc"}};
    deck.result_file = "result.txt";
    deck.rows = 1;
    deck.columns = 2;
    return deck;
}

}  // namespace

TEST(Progress, CountsARunACachedAndAFailedDeck)
{
    testing_support::TempFolder folder("isocsm-progress");
    spice::RunOptions options;
    options.cache_root = folder.path() / "cache";
    options.tally = std::make_shared<spice::Tally>();

    spice::run(divider(""), options);
    spice::run(divider(""), options);
    EXPECT_THROW(spice::run(divider("m1 out in 0 0 nosuchmodel"), options), Error);

    flow::Stages stages;
    stages.models = 1;
    stages.models_total = 2;
    stages.tables = 3;
    stages.tables_total = 4;
    stages.checks = 5;
    stages.checks_total = 6;
    EXPECT_EQ(flow::progress_line("ss_0p63v_m40c", stages, *options.tally),
              "progress ss_0p63v_m40c: models 1/2, tables 3/4, checks 5/6; decks 1 run, 1 cached, 1 failed");
    EXPECT_GT(options.tally->ngspice_seconds(), 0);
    EXPECT_GT(options.tally->peak_kb.load(), 0);

    // a listing run counts the deck it lists, and runs nothing
    options.list_into = folder.path() / "decks";
    EXPECT_THROW(spice::run(divider("r3 out 0 {rbottom}"), options), spice::NotCached);
    EXPECT_EQ(flow::progress_line("ss_0p63v_m40c", stages, *options.tally),
              "progress ss_0p63v_m40c: models 1/2, tables 3/4, checks 5/6; decks 1 run, 1 cached, 1 failed, 1 listed");
}

TEST(Progress, LinesAfterEveryModelAndEachTenthOfTheChecks)
{
    spice::Tally tally;
    std::ostringstream out;
    std::mutex lock;
    flow::Progress progress("tt_0p63v_125c", tally, out, lock);
    progress.totals(2, 0, 20);

    progress.done(flow::Progress::Item::model);
    EXPECT_EQ(out.str(), "progress tt_0p63v_125c: models 1/2, tables 0/0, checks 0/20; decks 0 run, 0 cached, 0 failed\n");

    // the first check of twenty is not a tenth, the second is
    out.str("");
    progress.done(flow::Progress::Item::check);
    EXPECT_EQ(out.str(), "");
    progress.done(flow::Progress::Item::check);
    EXPECT_EQ(out.str(), "progress tt_0p63v_125c: models 1/2, tables 0/0, checks 2/20; decks 0 run, 0 cached, 0 failed\n");

    // a table with no total prints nothing, and the stage's end prints
    out.str("");
    progress.done(flow::Progress::Item::table);
    EXPECT_EQ(out.str(), "");
    progress.print();
    EXPECT_EQ(out.str(), "progress tt_0p63v_125c: models 1/2, tables 1/0, checks 2/20; decks 0 run, 0 cached, 0 failed\n");
}
