// =============================================================================
// test_model_show.cpp  isocsm model show on written and damaged files
// =============================================================================
#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include <nlohmann/json.hpp>

#include "base/files.hpp"
#include "csm/model.hpp"
#include "../model_sample.hpp"
#include "../temp_folder.hpp"

namespace fs = std::filesystem;
using namespace isocsm;

namespace {

const fs::path command = ISOCSM_COMMAND;

class TempFolder : public testing_support::TempFolder {
public:
    TempFolder() : testing_support::TempFolder("isocsm-show") {}
};

struct Outcome {
    int status = -1;
    std::string output;
    std::string errors;
};

Outcome run_in(const fs::path& folder, const std::string& arguments)
{
    const fs::path output = folder / "show.out";
    const fs::path errors = folder / "show.err";
    const std::string line = "cd '" + folder.string() + "' && '" + command.string() + "' " + arguments + " >'" +
                             output.string() + "' 2>'" + errors.string() + "'";
    const int status = std::system(line.c_str());
    Outcome outcome;
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    outcome.output = read_text(output);
    outcome.errors = read_text(errors);
    fs::remove(output);
    fs::remove(errors);
    return outcome;
}

}  // namespace

TEST(ModelShow, PrintsTheJsonView)
{
    TempFolder folder;
    const auto model = testing_support::sample_model();
    const fs::path path = folder.path() / "A_B1.model";
    csm::save_model(model, path);
    const auto view = csm::model_json(model);

    // by full name and by a name in the working directory
    for (const std::string& name : {path.string(), std::string("A_B1.model")}) {
        const Outcome outcome = run_in(folder.path(), "model show '" + name + "'");
        ASSERT_EQ(outcome.status, 0) << outcome.errors;
        EXPECT_EQ(outcome.errors, "");
        EXPECT_EQ(nlohmann::json::parse(outcome.output), view) << name;
    }
}

TEST(ModelShow, RelativeNameIsTakenFromTheRoot)
{
    TempFolder folder;
    const fs::path project = folder.path() / "project";
    const fs::path elsewhere = folder.path() / "elsewhere";
    fs::create_directories(project / "cells");
    fs::create_directories(elsewhere);
    write_text(project / "cells" / "cells.toml", "");
    const auto model = testing_support::sample_model();
    csm::save_model(model, project / "build/models/ss_0p63v_125c/NAND2xp33_ASAP7_75t_R/A_B1.model");

    const Outcome outcome = run_in(elsewhere, "--root '" + project.string() +
                                                  "' model show build/models/ss_0p63v_125c/NAND2xp33_ASAP7_75t_R/A_B1.model");
    ASSERT_EQ(outcome.status, 0) << outcome.errors;
    EXPECT_EQ(nlohmann::json::parse(outcome.output), csm::model_json(model));
}

TEST(ModelShow, DamagedOrMissingFileFailsWithItsName)
{
    TempFolder folder;
    const fs::path path = folder.path() / "A_B1.model";
    csm::save_model(testing_support::sample_model(), path);
    const std::string file = read_text(path);
    write_text(path, file.substr(0, file.size() - 1));

    for (const fs::path& name : {path, folder.path() / "missing.model"}) {
        const Outcome outcome = run_in(folder.path(), "model show '" + name.string() + "'");
        EXPECT_NE(outcome.status, 0) << name;
        EXPECT_EQ(outcome.output, "") << name;
        EXPECT_NE(outcome.errors.find("model file " + name.string()), std::string::npos) << outcome.errors;
    }

    EXPECT_NE(run_in(folder.path(), "model show").status, 0);
}
