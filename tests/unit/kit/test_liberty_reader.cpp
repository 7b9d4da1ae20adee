// =============================================================================
// test_liberty_reader.cpp  Liberty reader and header values
// =============================================================================
#include <gtest/gtest.h>
#include <zlib.h>

#include <filesystem>
#include <string>

#include "base/error.hpp"
#include "base/files.hpp"
#include "kit/header.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_reader.hpp"

using namespace isocsm;
using namespace isocsm::kit;

namespace {

std::filesystem::path case_file(const std::string& name)
{
    return std::filesystem::path(ISOCSM_CASES_DIR) / "kit" / name;
}

// Message of the Error that the call throws, empty when it throws none
template <typename Call>
std::string error_of(Call call)
{
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

std::filesystem::path scratch_folder(const std::string& name)
{
    auto folder = std::filesystem::temp_directory_path() / ("kit-" + name + "-" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

}  // namespace

// -----------------------------------------------------------------------------
// Garbled files
// -----------------------------------------------------------------------------

TEST(LibertyReader, GarbledFileNamesFileAndLine)
{
    const std::pair<const char*, int> cases[] = {
        {"garbled_colon.lib", 12},     {"garbled_character.lib", 9}, {"garbled_argument.lib", 4},
        {"garbled_value.lib", 15},     {"garbled_extra.lib", 53},    {"garbled_unclosed.lib", 2},
    };
    for (const auto& [name, line] : cases) {
        auto path = case_file(name);
        auto message = error_of([&] { read_liberty(path); });
        EXPECT_NE(message.find(path.string() + ":" + std::to_string(line) + ":"), std::string::npos)
            << name << ": " << message;
    }
}

TEST(LibertyReader, MissingFileFails)
{
    auto message = error_of([] { read_liberty(case_file("absent.lib")); });
    EXPECT_NE(message.find("absent.lib"), std::string::npos) << message;
}

TEST(LibertyReader, MissingAttributeNamesFileAndLine)
{
    auto path = case_file("missing_derate.lib");
    auto library = read_liberty(path);
    auto message = error_of([&] { read_header(library); });
    EXPECT_NE(message.find(path.string() + ":2:"), std::string::npos) << message;
    EXPECT_NE(message.find("slew_derate_from_library"), std::string::npos) << message;
}

// -----------------------------------------------------------------------------
// Plain, gzip and header-only reads
// -----------------------------------------------------------------------------

TEST(LibertyReader, SmallFileValues)
{
    auto library = read_liberty(case_file("small_header.lib"));
    EXPECT_EQ(library.type, "library");
    ASSERT_EQ(library.names.size(), 1u);
    EXPECT_EQ(library.names.front(), "small_header");

    auto header = read_header(library);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 0.7);
    EXPECT_DOUBLE_EQ(header.time_scale, 1e-12);
    EXPECT_DOUBLE_EQ(header.capacitance_scale, 1e-15);
    EXPECT_EQ(header.capacitive_load_unit, "1,ff");

    // own index_2 overrides the template, index_1 comes from it
    auto grid = kit_grid(library, "SMALLINV", "A");
    EXPECT_EQ(grid.slews, (std::vector<double>{1, 2, 3}));
    EXPECT_EQ(grid.loads, (std::vector<double>{0.5, 1.5}));
    EXPECT_EQ(kit_function(library, "SMALLINV", "Y"), "(!A)");
    EXPECT_THROW(kit_grid(library, "SMALLINV", "B"), Error);
    EXPECT_THROW(kit_function(library, "NOSUCHCELL", "Y"), Error);
}

TEST(LibertyReader, SwappedTemplateAxesFail)
{
    auto path = case_file("swapped_template.lib");
    auto library = read_liberty(path);
    auto message = error_of([&] { kit_grid(library, "SMALLINV", "A"); });
    EXPECT_NE(message.find(path.string() + ":"), std::string::npos) << message;
}

TEST(LibertyReader, ReadsGzip)
{
    auto folder = scratch_folder("gzip");
    auto zipped = folder / "small_header.lib.gz";
    auto text = read_text(case_file("small_header.lib"));
    gzFile output = gzopen(zipped.c_str(), "wb");
    ASSERT_NE(output, nullptr);
    ASSERT_EQ(gzwrite(output, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
    ASSERT_EQ(gzclose(output), Z_OK);

    auto library = read_liberty(zipped);
    EXPECT_EQ(library.names.front(), "small_header");
    EXPECT_DOUBLE_EQ(read_header(library).nom_voltage, 0.7);
    EXPECT_EQ(kit_grid(library, "SMALLINV", "A").loads, (std::vector<double>{0.5, 1.5}));

    // a damaged gzip stream is an error, never a short library
    auto damaged = folder / "damaged.lib.gz";
    auto bytes = read_text(zipped);
    write_text(damaged, bytes.substr(0, bytes.size() / 2));
    EXPECT_THROW(read_liberty(damaged), Error);
    std::filesystem::remove_all(folder);
}

TEST(LibertyReader, HeaderOnlyStopsAtFirstCell)
{
    auto library = read_liberty(case_file("small_header.lib"), true);
    EXPECT_TRUE(library.children("cell").empty());
    EXPECT_NE(library.find("default_operating_conditions"), nullptr);
}

// -----------------------------------------------------------------------------
// Kit header
// -----------------------------------------------------------------------------

TEST(LibertyReader, KitTypicalHeader)
{
    auto kit = KitPaths::from_environment();
    auto path = kit_library(kit, "SIMPLE", "R", "tt");
    EXPECT_EQ(path.filename().string().rfind("asap7sc7p5t_SIMPLE_RVT_TT_nldm_", 0), 0u) << path;

    auto header = read_header(read_liberty(path, true));
    EXPECT_DOUBLE_EQ(header.nom_voltage, 0.7);
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 50);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 50);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise, 50);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 50);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 10);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 10);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 90);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 90);
    EXPECT_DOUBLE_EQ(header.slew_derate, 1);
    EXPECT_EQ(header.time_unit, "1ps");
    EXPECT_DOUBLE_EQ(header.time_scale, 1e-12);
    EXPECT_EQ(header.capacitive_load_unit, "1,ff");
    EXPECT_DOUBLE_EQ(header.capacitance_scale, 1e-15);
    EXPECT_EQ(header.voltage_unit, "1V");
}
