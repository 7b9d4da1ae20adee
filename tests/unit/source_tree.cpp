// =============================================================================
// source_tree.cpp  Source tree as the project root of unit tests
// =============================================================================
#include <gtest/gtest.h>

#include "base/files.hpp"

namespace {

class SourceTree : public ::testing::Environment {
public:
    void SetUp() override { isocsm::set_project_root(ISOCSM_SOURCE_DIR); }
};

[[maybe_unused]] const auto* const source_tree = ::testing::AddGlobalTestEnvironment(new SourceTree);

}  // namespace
