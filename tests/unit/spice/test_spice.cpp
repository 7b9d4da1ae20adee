// =============================================================================
// test_spice.cpp  Deck rendering and cached ngspice runs
// =============================================================================
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "base/error.hpp"
#include "base/files.hpp"
#include "spice/spice.hpp"
#include "../temp_folder.hpp"

namespace fs = std::filesystem;
using namespace isocsm;
using namespace isocsm::spice;

namespace {

const fs::path cases = fs::path(ISOCSM_CASES_DIR) / "spice";

class TempFolder : public testing_support::TempFolder {
public:
    TempFolder() : testing_support::TempFolder("isocsm-spice") {}
};

// Restores the project root when the test ends
class RootGuard {
public:
    RootGuard() : saved_(project_root()) {}
    ~RootGuard() { set_project_root(saved_); }

private:
    fs::path saved_;
};

std::string divider_text(const std::string& extra, const std::string& write)
{
    return render(read_text(cases / "divider.sp"), {
        {"title", "test"},
        {"supply", "1"},
        {"extra", extra},
        {"write", write},
    });
}

Deck divider_deck(const std::string& extra = "", const std::string& write = "wrdata result.txt v(out)",
                  std::size_t rows = 1, std::size_t columns = 2)
{
    Deck deck;
    deck.title = "divider";
    deck.text = divider_text(extra, write);
    deck.links = {{"values.inc", cases / "values.inc"}};
    deck.result_file = "result.txt";
    deck.rows = rows;
    deck.columns = columns;
    return deck;
}

RunOptions options_in(const fs::path& folder)
{
    RunOptions options;
    options.cache_root = folder / "cache";
    options.jobs = 2;
    options.progress = false;
    return options;
}

// Message of the Error that run throws; empty when it does not throw
std::string failure_of(const Deck& deck, const RunOptions& options)
{
    try {
        run(deck, options);
    } catch (const Error& error) {
        return error.what();
    }
    return {};
}

void expect_failure_not_cached(const Deck& deck, const RunOptions& options, const std::string& reason)
{
    std::string key = cache_key(deck);
    for (int attempt = 0; attempt < 2; ++attempt) {
        std::string message = failure_of(deck, options);
        ASSERT_FALSE(message.empty()) << "attempt " << attempt;
        EXPECT_NE(message.find(reason), std::string::npos) << message;
        fs::path log = options.cache_root / "failed" / key / "ngspice.log";
        EXPECT_NE(message.find(log.string()), std::string::npos) << message;
        EXPECT_TRUE(fs::is_regular_file(log));
        EXPECT_FALSE(fs::exists(log.parent_path() / deck.result_file));
        EXPECT_FALSE(fs::exists(options.cache_root / key));
    }
}

}  // namespace

// -----------------------------------------------------------------------------
// Rendering
// -----------------------------------------------------------------------------

TEST(Render, ReplacesEveryName)
{
    EXPECT_EQ(render("a {{x}} b {{y}} {{x}}", {{"x", "1"}, {"y", "2"}}), "a 1 b 2 1");
    EXPECT_EQ(render("no names", {}), "no names");
}

TEST(Render, MissingValueFails)
{
    EXPECT_THROW(render("a {{x}} b {{y}}", {{"x", "1"}}), Error);
}

TEST(Render, UnusedValueFails)
{
    EXPECT_THROW(render("a {{x}}", {{"x", "1"}, {"y", "2"}}), Error);
}

TEST(Render, UnclosedNameFails)
{
    EXPECT_THROW(render("a {{x", {{"x", "1"}}), Error);
}

TEST(Render, MissingTemplateFails)
{
    EXPECT_THROW(render_file("nosuchdeck.sp", {}), Error);
}

// -----------------------------------------------------------------------------
// Cache keys
// -----------------------------------------------------------------------------

TEST(CacheKey, TwoRootsGiveOneKey)
{
    RootGuard guard;
    TempFolder folder;
    fs::path roots[2] = {folder.path() / "one", folder.path() / "two"};
    Deck decks[2];
    for (int i = 0; i < 2; ++i) {
        fs::create_directories(roots[i] / "decks");
        fs::create_directories(roots[i] / "kit");
        fs::create_directories(roots[i] / "cells");
        fs::copy_file(cases / "divider.sp", roots[i] / "decks" / "divider.sp");
        fs::copy_file(cases / "values.inc", roots[i] / "kit" / "values.inc");
        fs::copy_file(project_root() / "cells" / "cells.toml", roots[i] / "cells" / "cells.toml");
        set_project_root(roots[i]);

        decks[i] = divider_deck();
        decks[i].text = render_file("divider.sp", {
            {"title", "test"},
            {"supply", "1"},
            {"extra", ""},
            {"write", "wrdata result.txt v(out)"},
        });
        decks[i].links = {{"values.inc", roots[i] / "kit" / "values.inc"}};
        EXPECT_EQ(decks[i].text.find(folder.path().string()), std::string::npos);
    }
    EXPECT_EQ(decks[0].text, decks[1].text);
    EXPECT_EQ(cache_key(decks[0]), cache_key(decks[1]));

    // the copy finds the first root's entry
    RunOptions options = options_in(folder.path());
    EXPECT_FALSE(run(decks[0], options).cached);
    EXPECT_TRUE(run(decks[1], options).cached);

    // one changed character in a linked file
    std::string values = read_text(roots[1] / "kit" / "values.inc");
    auto position = values.find("rbottom=3k");
    ASSERT_NE(position, std::string::npos);
    values[position + 8] = '4';
    write_text(roots[1] / "kit" / "values.inc", values);
    EXPECT_NE(cache_key(decks[0]), cache_key(decks[1]));

    Result changed = run(decks[1], options);
    EXPECT_FALSE(changed.cached);
    ASSERT_EQ(changed.rows.size(), 1u);
    EXPECT_NEAR(changed.rows[0][1], 0.8, 1e-9);
}

TEST(CacheKey, LinkNameAndDeckTextCount)
{
    Deck deck = divider_deck();
    Deck renamed = deck;
    renamed.links[0].name = "other.inc";
    EXPECT_NE(cache_key(deck), cache_key(renamed));

    Deck edited = deck;
    edited.text += "\n";
    EXPECT_NE(cache_key(deck), cache_key(edited));
}

TEST(CacheKey, MissingLinkedFileFails)
{
    Deck deck = divider_deck();
    deck.links[0].target = cases / "nosuchfile.inc";
    EXPECT_THROW(cache_key(deck), Error);
}

// -----------------------------------------------------------------------------
// Runs
// -----------------------------------------------------------------------------

TEST(Run, GoodRunIsCachedAndRead)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = divider_deck();

    Result first = run(deck, options);
    EXPECT_FALSE(first.cached);
    EXPECT_EQ(first.folder, options.cache_root / cache_key(deck));
    ASSERT_EQ(first.rows.size(), 1u);
    ASSERT_EQ(first.rows[0].size(), 2u);
    EXPECT_NEAR(first.rows[0][1], 0.75, 1e-9);
    EXPECT_TRUE(fs::is_regular_file(first.folder / "manifest"));
    EXPECT_FALSE(fs::exists(first.folder / "values.inc"));

    Result second = run(deck, options);
    EXPECT_TRUE(second.cached);
    EXPECT_EQ(second.rows, first.rows);
}

TEST(Run, EntryFilesAreCompressed)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = divider_deck();
    Result first = run(deck, options);

    for (const char* name : {"deck.sp", "ngspice.log", "result.txt"}) {
        EXPECT_FALSE(fs::exists(first.folder / name)) << name;
        EXPECT_TRUE(fs::is_regular_file(first.folder / (std::string(name) + ".xz"))) << name;
    }
    EXPECT_EQ(first.log, first.folder / "ngspice.log.xz");
    EXPECT_EQ(read_entry_file(first.folder / "deck.sp"), deck.text);
    EXPECT_FALSE(read_entry_file(first.folder / "ngspice.log").empty());
}

TEST(Run, GarbledEntryFileIsRunAgain)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = divider_deck();
    Result first = run(deck, options);
    std::string packed = read_text(first.folder / "result.txt.xz");

    write_text(first.folder / "result.txt.xz", packed.substr(0, packed.size() / 2));
    Result second = run(deck, options);
    EXPECT_FALSE(second.cached);
    EXPECT_EQ(second.rows, first.rows);
    EXPECT_TRUE(run(deck, options).cached);
}

TEST(Compression, RoundTripOfBothPresets)
{
    // below and above the 1 MB size at which the preset changes
    std::string small = "1.00000000e-13  6.29999839e-01\n";
    std::string large;
    for (int i = 0; large.size() <= (1u << 20); ++i)
        large += std::to_string(i) + " " + std::to_string(i * 7919 % 104729) + "\n";
    EXPECT_EQ(decompress_text(compress_text(small), "small"), small);
    EXPECT_EQ(decompress_text(compress_text(large), "large"), large);
    EXPECT_EQ(decompress_text(compress_text(""), "empty"), "");
}

TEST(Compression, TruncatedOrGarbledStreamFails)
{
    std::string packed = compress_text("some text of a log\n");
    EXPECT_THROW(decompress_text(packed.substr(0, packed.size() - 4), "cut"), Error);
    EXPECT_THROW(decompress_text("not an xz stream", "plain"), Error);
    EXPECT_THROW(decompress_text(packed + "x", "tail"), Error);
    try {
        decompress_text("plain", "entry/result.txt.xz");
        FAIL() << "a plain text was read as xz";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("entry/result.txt.xz"), std::string::npos);
    }
}

TEST(Run, MissingEntryFileFails)
{
    TempFolder folder;
    EXPECT_THROW(read_entry_file(folder.path() / "absent.txt"), Error);
}

TEST(Run, CorruptManifestIsRunAgain)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = divider_deck();
    Result first = run(deck, options);
    std::string manifest = read_text(first.folder / "manifest");

    write_text(first.folder / "manifest", manifest + "link 0 stray.inc\n");
    Result second = run(deck, options);
    EXPECT_FALSE(second.cached);
    EXPECT_EQ(second.rows, first.rows);
    EXPECT_EQ(read_text(first.folder / "manifest"), manifest);
    EXPECT_TRUE(run(deck, options).cached);
}

TEST(Run, CorruptResultIsRunAgain)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = divider_deck();
    Result first = run(deck, options);

    write_text(first.folder / "result.txt.xz", compress_text(""));
    Result second = run(deck, options);
    EXPECT_FALSE(second.cached);
    EXPECT_EQ(second.rows, first.rows);
}

TEST(Run, NgspiceErrorFails)
{
    TempFolder folder;
    expect_failure_not_cached(divider_deck("m1 out in 0 0 nosuchmodel"), options_in(folder.path()),
                              "exit status 1");
}

TEST(Run, SingularMatrixStopsTheRun)
{
    // A node held only by capacitors draws singular-matrix warnings at the
    // operating point; the run would then sleep and echo its last line.
    TempFolder folder;
    Deck deck = divider_deck("cfloat1 out float 1p\ncfloat2 float 0 1p",
                             "op\nshell sleep 20\necho after the sleep\nwrdata result.txt v(out)");
    std::string message = failure_of(deck, options_in(folder.path()));
    EXPECT_NE(message.find("singular matrix"), std::string::npos) << message;
    fs::path log = folder.path() / "cache" / "failed" / cache_key(deck) / "ngspice.log";
    ASSERT_TRUE(fs::is_regular_file(log));
    EXPECT_EQ(read_text(log).find("after the sleep"), std::string::npos);
}

TEST(Run, NonZeroExitFails)
{
    TempFolder folder;
    Deck deck = divider_deck("", "wrdata result.txt v(out)\nquit 3");
    expect_failure_not_cached(deck, options_in(folder.path()), "exit status 3");
}

TEST(Run, ErrorLineWithZeroExitFails)
{
    TempFolder folder;
    Deck deck = divider_deck("", "wrdata result.txt v(out)\nlet x = nosuchvector[2]");
    expect_failure_not_cached(deck, options_in(folder.path()), "log line");
}

TEST(Run, MissingRowFails)
{
    TempFolder folder;
    expect_failure_not_cached(divider_deck("", "wrdata result.txt v(out)", 2, 2), options_in(folder.path()),
                              "1 rows, expected 2");
}

TEST(Run, ExtraRowFails)
{
    TempFolder folder;
    std::string write = "let two = vector(2)\nsetscale two\nlet level = two + v(out)\nwrdata result.txt level";
    Deck deck = divider_deck("", write, 1, 2);
    expect_failure_not_cached(deck, options_in(folder.path()), "2 rows, expected 1");
}

TEST(Run, LeastRowCountJustMet)
{
    TempFolder folder;
    std::string write = "let two = vector(2)\nsetscale two\nlet level = two + v(out)\nwrdata result.txt level";
    Deck enough = divider_deck("", write, 2, 2);
    enough.rows_at_least = true;
    EXPECT_EQ(run(enough, options_in(folder.path())).rows.size(), 2u);

    Deck short_of = divider_deck("", write, 3, 2);
    short_of.rows_at_least = true;
    expect_failure_not_cached(short_of, options_in(folder.path()), "2 rows, expected at least 3");
}

TEST(Run, ColumnMismatchFails)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    expect_failure_not_cached(divider_deck("", "wrdata result.txt v(out)", 1, 3), options, "2 columns, expected 3");
    expect_failure_not_cached(divider_deck("", "wrdata result.txt v(out) v(in)", 1, 2), options,
                              "4 columns, expected 2");
}

TEST(Run, NonFiniteNumberFails)
{
    TempFolder folder;
    Deck deck = divider_deck("", "let big = v(out) * 1e308 * 1e10\nwrdata result.txt big", 1, 2);
    expect_failure_not_cached(deck, options_in(folder.path()), "not a finite number 'inf'");
}

TEST(Run, MissingResultFileFails)
{
    TempFolder folder;
    Deck deck = divider_deck("", "print v(out)");
    expect_failure_not_cached(deck, options_in(folder.path()), "result file missing");
}

TEST(Run, EmptyShapeFails)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    EXPECT_NE(failure_of(divider_deck("", "wrdata result.txt v(out)", 0, 2), options).find("0 rows"),
              std::string::npos);
    EXPECT_NE(failure_of(divider_deck("", "wrdata result.txt v(out)", 1, 0), options).find("0 columns"),
              std::string::npos);
    EXPECT_FALSE(fs::exists(options.cache_root));
}

// -----------------------------------------------------------------------------
// Second attempt after a failed operating point
// -----------------------------------------------------------------------------

// The divider prints ngspice's fallback note while out stays above 0.5 V;
// the second attempt's line pulls out down to 0.1 V
namespace {
Deck fallback_deck(const std::string& note = "Note: Transient op started")
{
    Deck deck = divider_deck("", "if v(out) > 0.5\necho " + note + "\nend\nwrdata result.txt v(out)");
    deck.retry_options = "r3 out 0 {rtop*3/26}";
    return deck;
}
}  // namespace

TEST(OperatingPoint, FailureLinesBothWays)
{
    EXPECT_TRUE(operating_point_failed("Note: Transient op started"));
    EXPECT_TRUE(operating_point_failed("Error: Transient op failed, timestep too small"));
    EXPECT_TRUE(operating_point_failed("Error: The operating point could not be simulated successfully."));
    EXPECT_TRUE(operating_point_failed("Warning: singular matrix:  check nodes xdut.n_m1_g and vdd#branch"));
    EXPECT_FALSE(operating_point_failed("Warning: Dynamic gmin stepping failed"));
    EXPECT_FALSE(operating_point_failed("Error: unknown subckt: xdut"));
    EXPECT_FALSE(operating_point_failed("doAnalyses: TRAN:  Timestep too small"));
}

TEST(OperatingPoint, StepFailureTakesTheRetryToo)
{
    EXPECT_TRUE(retry_cures("doAnalyses: TRAN:  Timestep too small; time = 3.163e-09, timestep = 1.25e-24"));
    EXPECT_TRUE(retry_cures("Note: Transient op started"));
    EXPECT_FALSE(retry_cures("Warning: Dynamic gmin stepping failed"));
    EXPECT_FALSE(retry_cures("Error: unknown subckt: xdut"));
}

TEST(OperatingPoint, RetryTextHasTheLineAfterTheTitle)
{
    Deck deck = fallback_deck();
    std::string text = retry_text(deck);
    EXPECT_EQ(text.substr(0, text.find('\n', text.find('\n') + 1) + 1), "* divider test\nr3 out 0 {rtop*3/26}\n");
    EXPECT_EQ(text.size(), deck.text.size() + deck.retry_options.size() + 1);

    deck.retry_options.clear();
    EXPECT_THROW(retry_text(deck), Error);
    deck.retry_options = ".options pivrel=1";
    deck.text = "* title only";
    EXPECT_THROW(retry_text(deck), Error);
}

TEST(OperatingPoint, FallbackWithoutRetryFails)
{
    TempFolder folder;
    Deck deck = fallback_deck();
    deck.retry_options.clear();
    expect_failure_not_cached(deck, options_in(folder.path()), "Transient op started");
}

TEST(OperatingPoint, FailedOperatingPointRunsTheRetry)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = fallback_deck();

    Result first = run(deck, options);
    EXPECT_TRUE(first.retried);
    EXPECT_FALSE(first.cached);
    ASSERT_EQ(first.rows.size(), 1u);
    EXPECT_NEAR(first.rows[0][1], 0.1, 1e-9);
    EXPECT_EQ(first.folder, options.cache_root / cache_key(deck));
    EXPECT_EQ(read_entry_file(first.folder / "deck.sp"), deck.text);
    EXPECT_EQ(read_entry_file(first.folder / "retry.sp"), retry_text(deck));
    EXPECT_NE(read_entry_file(first.folder / "first.log").find("Transient op started"), std::string::npos);
    EXPECT_TRUE(fs::is_regular_file(options.cache_root / "failed" / cache_key(deck) / "ngspice.log"));

    Result second = run(deck, options);
    EXPECT_TRUE(second.cached);
    EXPECT_TRUE(second.retried);
    EXPECT_EQ(second.rows, first.rows);
}

TEST(OperatingPoint, RetryThatFailsTooIsNotCached)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = fallback_deck();
    deck.retry_options = "r3 out 0 {rtop*100}";
    std::string message = failure_of(deck, options);
    EXPECT_NE(message.find("and again with 'r3 out 0 {rtop*100}'"), std::string::npos) << message;
    EXPECT_TRUE(fs::is_regular_file(options.cache_root / "failed" / (cache_key(deck) + ".retry") / "ngspice.log"));
    EXPECT_FALSE(fs::exists(options.cache_root / cache_key(deck)));
}

TEST(OperatingPoint, OtherFailureIsNotRetried)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = divider_deck("", "wrdata result.txt v(out)\nlet x = nosuchvector[2]");
    deck.retry_options = "r3 out 0 {rtop*3/26}";
    expect_failure_not_cached(deck, options, "log line");
    EXPECT_FALSE(fs::exists(options.cache_root / "failed" / (cache_key(deck) + ".retry")));
}

TEST(OperatingPoint, RetriedEntryWithAnotherRetryLineIsRunAgain)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = fallback_deck();
    Result first = run(deck, options);
    write_text(first.folder / "retry.sp.xz", compress_text(retry_text(deck) + "* changed\n"));
    Result second = run(deck, options);
    EXPECT_FALSE(second.cached);
    EXPECT_TRUE(second.retried);
    EXPECT_TRUE(run(deck, options).cached);
}

TEST(OperatingPoint, ThirdAttemptServesWhereTheRetryFailsToo)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = fallback_deck();
    deck.retry_options = "r3 out 0 {rtop*100}";
    deck.third_options = "r3 out 0 {rtop*3/26}";

    Result first = run(deck, options);
    EXPECT_TRUE(first.retried);
    ASSERT_EQ(first.rows.size(), 1u);
    EXPECT_NEAR(first.rows[0][1], 0.1, 1e-9);
    EXPECT_EQ(read_entry_file(first.folder / "deck.sp"), deck.text);
    EXPECT_EQ(read_entry_file(first.folder / "third.sp"), third_text(deck));
    EXPECT_NE(read_entry_file(first.folder / "first.log").find("Transient op started"), std::string::npos);
    EXPECT_NE(read_entry_file(first.folder / "retry.log").find("Transient op started"), std::string::npos);
    EXPECT_NE(read_text(first.folder / "manifest").find("third "), std::string::npos);
    EXPECT_TRUE(fs::is_regular_file(options.cache_root / "failed" / (cache_key(deck) + ".retry") / "ngspice.log"));

    Result second = run(deck, options);
    EXPECT_TRUE(second.cached);
    EXPECT_TRUE(second.retried);
    EXPECT_EQ(second.rows, first.rows);

    // another third line does not serve the entry
    Deck other = deck;
    other.third_options = "r3 out 0 {rtop*3/27}";
    EXPECT_FALSE(run(other, options).cached);
}

TEST(OperatingPoint, ThirdAttemptThatFailsTooIsNotCached)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = fallback_deck();
    deck.retry_options = "r3 out 0 {rtop*100}";
    deck.third_options = "r3 out 0 {rtop*200}";
    std::string message = failure_of(deck, options);
    EXPECT_NE(message.find("and again with 'r3 out 0 {rtop*100}'"), std::string::npos) << message;
    EXPECT_NE(message.find("and again with 'r3 out 0 {rtop*200}'"), std::string::npos) << message;
    std::string third_log = (options.cache_root / "failed" / (cache_key(deck) + ".third") / "ngspice.log").string();
    EXPECT_NE(message.find(third_log), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(options.cache_root / cache_key(deck)));

    // a listing takes the recorded failure of the third attempt
    options.list_into = folder.path() / "decks";
    try {
        run(deck, options);
        FAIL() << "a deck whose attempts all failed passed";
    } catch (const NotCached&) {
        FAIL() << "a deck whose attempts all failed was listed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(third_log), std::string::npos) << error.what();
    }
}

TEST(RunAll, OrderKeptAndFailureRethrown)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    std::vector<Deck> decks = {divider_deck("", "wrdata result.txt v(out)"),
                               divider_deck("", "wrdata result.txt v(in)")};
    auto results = run_all(decks, options);
    ASSERT_EQ(results.size(), 2u);
    EXPECT_NEAR(results[0].rows[0][1], 0.75, 1e-9);
    EXPECT_NEAR(results[1].rows[0][1], 1.0, 1e-9);

    decks.push_back(divider_deck("m1 out in 0 0 nosuchmodel"));
    EXPECT_THROW(run_all(decks, options), Error);
    EXPECT_FALSE(fs::exists(options.cache_root / cache_key(decks[2])));
    EXPECT_EQ(deck_keys(decks)[2], cache_key(decks[2]));
}

// -----------------------------------------------------------------------------
// Listing runs
// -----------------------------------------------------------------------------

TEST(Listing, UncachedDeckIsWrittenAndNotRun)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    options.list_into = folder.path() / "decks";
    options.tally = std::make_shared<Tally>();
    Deck deck = divider_deck();

    EXPECT_THROW(run(deck, options), NotCached);
    EXPECT_EQ(options.tally->listed.load(), 1);
    EXPECT_EQ(options.tally->ran.load(), 0);
    EXPECT_FALSE(fs::exists(options.cache_root / cache_key(deck)));

    // the folder holds the deck, which --run places in the cache
    fs::path listed = options.list_into / cache_key(deck);
    Deck read = read_deck_folder(listed);
    EXPECT_EQ(read.text, deck.text);
    EXPECT_EQ(read.rows, deck.rows);
    EXPECT_EQ(read.columns, deck.columns);
    EXPECT_EQ(cache_key(read), cache_key(deck));
    RunOptions plain = options_in(folder.path());
    EXPECT_FALSE(run(read, plain).cached);

    // a cached deck is read in a listing run too
    EXPECT_TRUE(run(deck, options).cached);
    EXPECT_EQ(options.tally->cached.load(), 1);
}

TEST(Listing, DeckThatFailedBeforeFailsAgainWithoutARun)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = divider_deck("m1 out in 0 0 nosuchmodel");
    EXPECT_THROW(run(deck, options), Error);

    options.list_into = folder.path() / "decks";
    options.tally = std::make_shared<Tally>();
    try {
        run(deck, options);
        FAIL() << "a failed deck passed";
    } catch (const NotCached&) {
        FAIL() << "a failed deck was listed again";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("failed before"), std::string::npos) << error.what();
    }
    EXPECT_FALSE(fs::exists(options.list_into / cache_key(deck)));
    EXPECT_EQ(options.tally->listed.load(), 0);
}

TEST(Listing, FirstAttemptThatAwaitsItsRetryIsListed)
{
    TempFolder folder;
    RunOptions options = options_in(folder.path());
    Deck deck = fallback_deck();
    fs::path first = options.cache_root / "failed" / cache_key(deck);
    write_text(first / "ngspice.log", "Note: Transient op started\n");

    options.list_into = folder.path() / "decks";
    EXPECT_THROW(run(deck, options), NotCached);

    // once the retry failed as well, the deck fails
    write_text(options.cache_root / "failed" / (cache_key(deck) + ".retry") / "ngspice.log", "Error: no\n");
    try {
        run(deck, options);
        FAIL() << "a deck whose retry failed was not failed";
    } catch (const NotCached&) {
        FAIL() << "a deck whose retry failed was listed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("Error: no"), std::string::npos) << error.what();
    }
}
