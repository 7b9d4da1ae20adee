// =============================================================================
// test_cells_of_config.cpp  Cells that a configuration characterises
// =============================================================================
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "base/error.hpp"
#include "base/files.hpp"
#include "flow/characterise.hpp"

using namespace isocsm;

namespace {

std::string message_of(const char* config)
{
    std::vector<std::string> skipped;
    try {
        flow::cells_of_config(project_root(), config, skipped);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST(ConfigCells, IncludedFirstRepeatsOnceAndPhaseTwoSkipped)
{
    std::vector<std::string> skipped;
    auto cells = flow::cells_of_config(project_root(), "tests/cases/cells/library.toml", skipped);
    EXPECT_EQ(cells, (std::vector<std::string>{"BUFx4_ASAP7_75t_L", "INVx1_ASAP7_75t_SL", "NAND2xp33_ASAP7_75t_R"}));
    EXPECT_EQ(skipped, (std::vector<std::string>{"DFFHQNx1_ASAP7_75t_L"}));
}

TEST(ConfigCells, SignoffConfigurations)
{
    std::vector<std::string> skipped;
    auto full = flow::cells_of_config(project_root(), "signoff/isocsm.toml", skipped);
    EXPECT_EQ(full, flow::default_cells(project_root()));
    EXPECT_EQ(full.size(), 24u);
    EXPECT_EQ(skipped.size(), 6u);

    auto sample = flow::cells_of_config(project_root(), "signoff/isocsm_ci.toml", skipped);
    EXPECT_EQ(sample.size(), 8u);
    EXPECT_EQ(skipped, (std::vector<std::string>{"DFFHQNx1_ASAP7_75t_L", "ICGx1_ASAP7_75t_R"}));
}

TEST(ConfigCells, UnknownKindMissingListOrGarbledEntryFails)
{
    auto unknown = message_of("tests/cases/cells/unknown_kind.toml");
    EXPECT_NE(unknown.find("NOKIND9_ASAP7_75t_R is of kind NOKIND9"), std::string::npos) << unknown;
    auto none = message_of("tests/cases/cells/no_library.toml");
    EXPECT_NE(none.find("no [library] cells"), std::string::npos) << none;
    auto garbled = message_of("tests/cases/cells/garbled_entry.toml");
    EXPECT_NE(garbled.find("not a cell name"), std::string::npos) << garbled;
    auto absent = message_of("tests/cases/cells/absent.toml");
    EXPECT_NE(absent.find("absent.toml"), std::string::npos) << absent;
}
