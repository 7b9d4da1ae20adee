// =============================================================================
// test_root.cpp  The isocsm command in a copy of the project
// =============================================================================
#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "base/files.hpp"
#include "../temp_folder.hpp"

namespace fs = std::filesystem;
using namespace isocsm;

namespace {

const fs::path source = ISOCSM_SOURCE_DIR;
const fs::path build_tree = ISOCSM_BINARY_DIR;
const fs::path command = ISOCSM_COMMAND;
const std::string cheap_run = "characterise --process ss --vdd 0.63 --temp 125 --cells INVx1_ASAP7_75t_SL --jobs 2";

class TempFolder : public testing_support::TempFolder {
public:
    TempFolder() : testing_support::TempFolder("isocsm-root") {}
};

struct Entry {
    fs::file_type type = fs::file_type::none;
    std::uintmax_t size = 0;
    fs::file_time_type time{};

    bool operator==(const Entry& other) const
    {
        return type == other.type && size == other.size && time == other.time;
    }
};

// Every entry under folder with its size and time, apart from the build tree
// that runs these tests
std::map<std::string, Entry> listing(const fs::path& folder, const fs::path& skipped = {})
{
    std::map<std::string, Entry> entries;
    for (auto it = fs::recursive_directory_iterator(folder); it != fs::recursive_directory_iterator(); ++it) {
        if (!skipped.empty() && fs::exists(skipped) && fs::equivalent(it->path(), skipped)) {
            it.disable_recursion_pending();
            continue;
        }
        Entry entry;
        entry.type = it->symlink_status().type();
        if (entry.type == fs::file_type::regular) {
            entry.size = it->file_size();
            entry.time = it->last_write_time();
        }
        entries[fs::relative(it->path(), folder).string()] = entry;
    }
    return entries;
}

// The first few differences and their count
std::string changes(const std::map<std::string, Entry>& before, const std::map<std::string, Entry>& after)
{
    std::vector<std::string> found;
    for (const auto& [path, entry] : after) {
        auto previous = before.find(path);
        if (previous == before.end())
            found.push_back("added " + path);
        else if (!(previous->second == entry))
            found.push_back("changed " + path);
    }
    for (const auto& [path, entry] : before)
        if (!after.count(path))
            found.push_back("removed " + path);

    std::string text;
    for (std::size_t i = 0; i < found.size() && i < 12; ++i)
        text += found[i] + "\n";
    if (found.size() > 12)
        text += std::to_string(found.size()) + " differences in all\n";
    return text;
}

// Exit status of the command run in folder, its output in log
int run_in(const fs::path& folder, const std::string& arguments, const fs::path& log)
{
    std::string line = "cd '" + folder.string() + "' && '" + command.string() + "' " + arguments + " >'"
                       + log.string() + "' 2>&1";
    int status = std::system(line.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

void copy_project(const fs::path& copy)
{
    fs::create_directories(copy);
    for (const char* folder : {"cells", "decks", "signoff"})
        fs::copy(source / folder, copy / folder, fs::copy_options::recursive);
}

}  // namespace

TEST(Command, CopyOfTheProjectWritesNothingOutsideTheCopy)
{
    TempFolder folder;
    auto copy = folder.path() / "project";
    auto elsewhere = folder.path() / "elsewhere";
    auto logs = folder.path() / "logs";
    copy_project(copy);
    fs::create_directories(elsewhere);
    fs::create_directories(logs);
    auto source_before = listing(source, build_tree);

    // from the copy's own folder
    ASSERT_EQ(run_in(copy, cheap_run, logs / "own.log"), 0) << read_text(logs / "own.log");
    EXPECT_EQ(changes(source_before, listing(source, build_tree)), "");
    EXPECT_TRUE(fs::is_regular_file(copy / "build/lib/ss_0p63v_125c/isocsm_asap7_ss_0p63v_125c.lib"));
    EXPECT_TRUE(fs::is_regular_file(copy / "build/verify/ss_0p63v_125c.txt"));
    EXPECT_TRUE(fs::is_regular_file(copy / "build/misses.txt"));
    EXPECT_EQ(read_text(copy / "build/attempted.txt"), "default ss_0p63v_125c INVx1_ASAP7_75t_SL\n");
    EXPECT_FALSE(fs::is_empty(copy / "build/cache"));

    // from another folder with --root
    auto copy_before = listing(copy);
    ASSERT_EQ(run_in(elsewhere, "--root '" + copy.string() + "' " + cheap_run, logs / "root.log"), 0)
        << read_text(logs / "root.log");
    EXPECT_TRUE(fs::is_empty(elsewhere));
    EXPECT_NE(changes(copy_before, listing(copy)), "");
    EXPECT_EQ(changes(source_before, listing(source, build_tree)), "");

    std::map<std::string, Entry> outside;
    for (const auto& [path, entry] : listing(folder.path()))
        if (path.rfind("project", 0) != 0 && path.rfind("logs", 0) != 0)
            outside[path] = entry;
    EXPECT_EQ(outside.size(), 1u);  // the empty folder elsewhere
}

TEST(Command, FolderThatIsNotAProjectFails)
{
    TempFolder folder;
    auto log = folder.path() / "run.log";
    EXPECT_NE(run_in(folder.path(), cheap_run, log), 0);
    EXPECT_NE(read_text(log).find(folder.path().string() + " is not an isocsm project"), std::string::npos)
        << read_text(log);

    auto other = folder.path() / "other";
    fs::create_directories(other);
    EXPECT_NE(run_in(source, "--root '" + other.string() + "' " + cheap_run, log), 0);
    EXPECT_NE(read_text(log).find(other.string() + " is not an isocsm project"), std::string::npos) << read_text(log);
    EXPECT_NE(run_in(source, "misses --config signoff/isocsm_ci.toml --root '" + other.string() + "'", log), 0);
    EXPECT_NE(read_text(log).find(other.string() + " is not an isocsm project"), std::string::npos) << read_text(log);
}
