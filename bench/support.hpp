// =============================================================================
// support.hpp  Timing, dates and child runs shared by the benchmarks
// =============================================================================
#pragma once

#include <chrono>
#include <filesystem>
#include <string>
#include <vector>

namespace isocsm::bench {

using Clock = std::chrono::steady_clock;

double seconds_since(Clock::time_point start);

// Date and time of the report, as 2026-12-23 23:14 UTC
std::string utc_date();

// Runs a command with standard output and error to a log; returns the exit
// status, or throws when it cannot start or ends on a signal
int run_command(const std::vector<std::string>& arguments, const std::filesystem::path& log);

}  // namespace isocsm::bench
