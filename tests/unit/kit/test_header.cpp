// =============================================================================
// test_header.cpp  Kit grids, functions and shipped corners
// =============================================================================
#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <string>

#include "base/error.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"

using namespace isocsm;
using namespace isocsm::kit;

namespace {

const ShippedCorner* find_corner(const std::vector<ShippedCorner>& corners, const std::string& process, double vdd,
                                 double temp)
{
    for (const auto& corner : corners)
        if (corner.process == process && std::abs(corner.vdd - vdd) < 1e-9 && std::abs(corner.temp - temp) < 1e-9)
            return &corner;
    return nullptr;
}

}  // namespace

// -----------------------------------------------------------------------------
// Grid and function of a kit cell
// -----------------------------------------------------------------------------

TEST(KitHeader, Nand3Grid)
{
    auto kit = KitPaths::from_environment();
    auto library = read_liberty(kit_library(kit, "SIMPLE", "R", "tt"));

    // the cell's own index_2 differs from its template (0.72 to 46.08)
    auto grid = kit_grid(library, "NAND3xp33_ASAP7_75t_R", "A");
    EXPECT_EQ(grid.slews, (std::vector<double>{5, 10, 20, 40, 80, 160, 320}));
    EXPECT_EQ(grid.loads, (std::vector<double>{0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04}));

    EXPECT_EQ(kit_function(library, "NAND3xp33_ASAP7_75t_R", "Y"), "(!A) + (!B) + (!C)");
    EXPECT_THROW(kit_grid(library, "NAND3xp33_ASAP7_75t_R", "D"), Error);
    EXPECT_THROW(kit_function(library, "NAND3xp33_ASAP7_75t_R", "Z"), Error);
}

// -----------------------------------------------------------------------------
// Shipped corners
// -----------------------------------------------------------------------------

TEST(KitHeader, ShippedCorners)
{
    auto corners = shipped_corners(KitPaths::from_environment());
    const auto* typical = find_corner(corners, "tt", 0.70, 25);
    const auto* fast = find_corner(corners, "ff", 0.77, 0);
    const auto* slow = find_corner(corners, "ss", 0.63, 100);
    ASSERT_NE(typical, nullptr);
    ASSERT_NE(fast, nullptr);
    ASSERT_NE(slow, nullptr);
    EXPECT_EQ(corners.size(), 3u);
    EXPECT_NE(typical->file.filename().string().find("_TT_"), std::string::npos);
    EXPECT_NE(fast->file.filename().string().find("_FF_"), std::string::npos);
    EXPECT_NE(slow->file.filename().string().find("_SS_"), std::string::npos);
}

TEST(KitHeader, ShippedCornerThroughSymbolicLink)
{
    auto root = std::filesystem::temp_directory_path() / ("kit-link-" + std::to_string(::getpid()));
    auto folder = root / "platforms" / "asap7" / "lib" / "NLDM";
    std::filesystem::remove_all(root);
    std::filesystem::create_directories(folder);
    KitPaths kit;
    kit.flow_home = root;

    // an empty folder ships nothing, which is an error
    EXPECT_THROW(shipped_corners(kit), Error);

    auto target = std::filesystem::path(ISOCSM_CASES_DIR) / "kit" / "small_header.lib";
    std::filesystem::create_symlink(target, folder / "sample_RVT_TT_nldm_1.lib");
    auto corners = shipped_corners(kit);
    ASSERT_EQ(corners.size(), 1u);
    EXPECT_EQ(corners.front().process, "tt");
    EXPECT_DOUBLE_EQ(corners.front().vdd, 0.7);
    EXPECT_DOUBLE_EQ(corners.front().temp, 25);
    EXPECT_EQ(corners.front().file.filename(), "sample_RVT_TT_nldm_1.lib");

    // a dangling link fails
    std::filesystem::create_symlink(folder / "absent.lib", folder / "sample_RVT_SS_nldm_1.lib");
    EXPECT_THROW(shipped_corners(kit), Error);
    std::filesystem::remove_all(root);
}

TEST(KitHeader, KitSymbolicLinkIsRead)
{
    auto kit = KitPaths::from_environment();
    std::filesystem::path link;
    for (const auto& entry : std::filesystem::directory_iterator(kit.nldm_folder()))
        if (entry.is_symlink())
            link = entry.path();
    ASSERT_FALSE(link.empty()) << "the kit's NLDM folder holds no symbolic link";

    auto library = read_liberty(link, true);
    const auto& chosen = library.require("default_operating_conditions");
    const auto* conditions = library.child("operating_conditions", chosen.values.front());
    ASSERT_NE(conditions, nullptr);
    EXPECT_EQ(conditions->require("voltage").values.front(), "0.77");
    EXPECT_EQ(conditions->require("temperature").values.front(), "0");
}
