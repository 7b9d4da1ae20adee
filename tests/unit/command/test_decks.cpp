// =============================================================================
// test_decks.cpp  Deck listings, GNU parallel and the pool give one Liberty
// =============================================================================
#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <set>
#include <sstream>
#include <string>

#include "base/files.hpp"
#include "../temp_folder.hpp"

namespace fs = std::filesystem;
using namespace isocsm;

namespace {

const fs::path source = ISOCSM_SOURCE_DIR;
const fs::path command = ISOCSM_COMMAND;
const std::string cells = "--config signoff/isocsm.toml --corner ss_0p63v_m40c "
                          "--cells INVx1_ASAP7_75t_SL,NAND2xp33_ASAP7_75t_R";
const fs::path library = "build/lib/ss_0p63v_m40c/isocsm_asap7_ss_0p63v_m40c.lib";

int run_in(const fs::path& folder, const std::string& line, const fs::path& log)
{
    std::string shell = "cd '" + folder.string() + "' && ISOCSM='" + command.string() + "' " + line + " >'" +
                        log.string() + "' 2>&1";
    int status = std::system(shell.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

std::string binary(const std::string& arguments)
{
    return "'" + command.string() + "' " + arguments;
}

void copy_project(const fs::path& copy)
{
    fs::create_directories(copy);
    for (const char* folder : {"cells", "decks", "signoff", "scripts"})
        fs::copy(source / folder, copy / folder, fs::copy_options::recursive);
}

// Keys of the cache's entries, and of the decks that failed
std::set<std::string> entries(const fs::path& root)
{
    std::set<std::string> keys;
    for (const auto& entry : fs::directory_iterator(root / "build/cache"))
        if (entry.is_directory() && entry.path().filename() != "failed")
            keys.insert(entry.path().filename().string());
    return keys;
}
std::set<std::string> failed(const fs::path& root)
{
    std::set<std::string> keys;
    if (fs::exists(root / "build/cache/failed"))
        for (const auto& entry : fs::directory_iterator(root / "build/cache/failed")) {
            auto name = entry.path().filename().string();
            keys.insert(name.substr(0, name.find('.')));
        }
    return keys;
}

std::set<std::string> lines_of(const fs::path& file)
{
    std::set<std::string> lines;
    std::istringstream text(read_text(file));
    for (std::string line; std::getline(text, line);)
        if (!line.empty())
            lines.insert(fs::path(line).filename().string());
    return lines;
}

// Three fresh copies of the project, each with its own cache: the pool at
// --jobs 8 and at --jobs 1, and the listings on GNU parallel
class Decks : public testing::Test {
protected:
    static void SetUpTestSuite()
    {
        folder = new testing_support::TempFolder("isocsm-decks");
        for (const char* name : {"eight", "one", "parallel"})
            copy_project(folder->path() / name);
        auto logs = folder->path();
        eight = run_in(folder->path() / "eight", binary("characterise " + cells + " --jobs 8"), logs / "eight.log");
        one = run_in(folder->path() / "one", binary("characterise " + cells + " --jobs 1"), logs / "one.log");
        listed = run_in(folder->path() / "parallel", "scripts/run_decks.sh -j 8 -- " + cells + " --jobs 8",
                        logs / "parallel.log");
        after = run_in(folder->path() / "parallel", binary("decks " + cells), logs / "after.log");
    }
    static void TearDownTestSuite()
    {
        delete folder;
        folder = nullptr;
    }
    static fs::path root(const char* name) { return folder->path() / name; }
    static std::string log(const char* name) { return read_text(folder->path() / (std::string(name) + ".log")); }

    static testing_support::TempFolder* folder;
    static int eight, one, listed, after;
};

testing_support::TempFolder* Decks::folder = nullptr;
int Decks::eight = -1, Decks::one = -1, Decks::listed = -1, Decks::after = -1;

}  // namespace

TEST_F(Decks, ListingsHoldExactlyTheDecksThatCharacteriseRuns)
{
    ASSERT_EQ(eight, 0) << log("eight");
    ASSERT_EQ(listed, 0) << log("parallel");

    // every deck that the pool ran, cached or failed, and no other
    auto ran = entries(root("eight"));
    for (const auto& key : failed(root("eight")))
        ran.insert(key);
    EXPECT_EQ(lines_of(root("parallel") / "build/decks.listed"), ran);
    EXPECT_EQ(entries(root("parallel")), entries(root("eight")));

    // the characterisation after the listings ran no deck but the failed
    std::string text = log("parallel");
    EXPECT_NE(text.find("decks 0 run"), std::string::npos) << text;

    // and a listing after it is empty
    ASSERT_EQ(after, 0) << log("after");
    EXPECT_EQ(read_text(folder->path() / "after.log").find("build/decks/"), std::string::npos) << log("after");
}

TEST_F(Decks, OneLibertyFromJobsEightJobsOneAndParallel)
{
    ASSERT_EQ(eight, 0) << log("eight");
    ASSERT_EQ(one, 0) << log("one");
    ASSERT_EQ(listed, 0) << log("parallel");
    std::string first = read_text(root("eight") / library);
    EXPECT_NE(first.find("cell (INVx1_ASAP7_75t_SL)"), std::string::npos);
    EXPECT_NE(first.find("cell (NAND2xp33_ASAP7_75t_R)"), std::string::npos);
    EXPECT_EQ(read_text(root("one") / library), first);
    EXPECT_EQ(read_text(root("parallel") / library), first);
}

TEST(DeckFolder, GarbledOrMovedFolderFails)
{
    testing_support::TempFolder folder("isocsm-deck-folder");
    auto log = folder.path() / "run.log";
    copy_project(folder.path() / "project");
    auto deck = folder.path() / "project/build/decks/0000";
    fs::create_directories(deck);
    EXPECT_NE(run_in(folder.path() / "project", binary("decks --run build/decks/0000"), log), 0);
    EXPECT_NE(read_text(log).find("not a deck folder"), std::string::npos) << read_text(log);

    write_text(deck / "deck.sp", "* deck\n.end\n");
    write_text(deck / "deck.json", "{\"title\": \"deck\"");
    EXPECT_NE(run_in(folder.path() / "project", binary("decks --run build/decks/0000"), log), 0);
    EXPECT_NE(read_text(log).find("deck.json"), std::string::npos) << read_text(log);

    write_text(deck / "deck.json", "{\"title\": \"deck\", \"result_file\": \"result.txt\", \"rows\": 1, "
                                   "\"rows_at_least\": false, \"columns\": 2, \"retry_options\": \"\", \"third_options\": \"\", \"links\": []}");
    EXPECT_NE(run_in(folder.path() / "project", binary("decks --run build/decks/0000"), log), 0);
    EXPECT_NE(read_text(log).find("not the folder's name"), std::string::npos) << read_text(log);
}
