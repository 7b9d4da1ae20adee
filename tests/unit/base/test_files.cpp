// =============================================================================
// test_files.cpp  Project root
// =============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "base/error.hpp"
#include "base/files.hpp"

using namespace isocsm;

TEST(ProjectRoot, FolderWithoutCellsIsRefused)
{
    auto folder = std::filesystem::path(ISOCSM_CASES_DIR) / "pending";
    auto before = project_root();
    try {
        set_project_root(folder);
        ADD_FAILURE() << "a folder without cells/cells.toml was taken as the root";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(folder.string()), std::string::npos) << error.what();
        EXPECT_NE(std::string(error.what()).find("cells/cells.toml"), std::string::npos) << error.what();
    }
    EXPECT_EQ(project_root(), before);
}

TEST(ProjectRoot, SourceTreeDuringUnitTests)
{
    EXPECT_TRUE(std::filesystem::equivalent(project_root(), ISOCSM_SOURCE_DIR));
}
