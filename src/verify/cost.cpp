// =============================================================================
// cost.cpp  Run-time figures of isocsm against the direct method
// =============================================================================
#include "verify/cost.hpp"

#include <cmath>
#include <regex>
#include <sstream>

#include "base/error.hpp"
#include "base/text.hpp"

namespace isocsm::verify {

namespace {

void check_time(double value, const std::string& name)
{
    if (!std::isfinite(value) || !(value > 0))
        throw Error("cost figures: " + name + " time " + figure(value) + " s is not a positive number");
}

}  // namespace

// -----------------------------------------------------------------------------
// Stage times
// -----------------------------------------------------------------------------

StageTimes stage_times(const std::string& log, const std::string& corner)
{
    const std::string lead = corner + ": extraction ";
    static const std::regex form(R"(^[^:]+: extraction (\S+) s, trajectory (\S+) s, timing (\S+) s \((\d+) points )"
                                 R"(played\), transistor checks (\S+) s, total (\S+) s$)");
    std::istringstream lines(log);
    std::string line, found;
    int count = 0;
    while (std::getline(lines, line))
        if (line.rfind(lead, 0) == 0) {
            found = line;
            ++count;
        }
    if (count != 1)
        throw Error("characterise log holds " + std::to_string(count) + " stage lines of " + corner + ", expected one");

    std::smatch match;
    if (!std::regex_match(found, match, form))
        throw Error("stage line does not parse: " + found);
    auto number = [&](std::size_t index) {
        std::string text = match[index];
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || !std::isfinite(value) || value < 0)
            throw Error("stage line holds '" + text + "', not a time: " + found);
        return value;
    };
    StageTimes times;
    times.extraction = number(1);
    times.trajectory = number(2);
    times.timing = number(3);
    times.played = std::stol(match[4]);
    times.checks = number(5);
    times.total = number(6);
    return times;
}

// -----------------------------------------------------------------------------
// Cost against the direct method
// -----------------------------------------------------------------------------

CostFigures cost_figures(const StageTimes& stages, double wall, long grid, double direct)
{
    check_time(wall, "isocsm");
    check_time(direct, "direct");
    check_time(stages.timing, "timing");
    if (grid <= 0 || stages.played <= 0)
        throw Error("cost figures: " + std::to_string(grid) + " grid points and " + std::to_string(stages.played) +
                    " points played");
    double staged = stages.extraction + stages.trajectory + stages.timing + stages.checks;
    if (!std::isfinite(staged) || staged > wall)
        throw Error("cost figures: the stages sum to " + figure(staged) + " s, past the wall time of " +
                    figure(wall) + " s");

    CostFigures figures;
    figures.rest = wall - staged;
    figures.over_direct = wall / direct;
    figures.playback_point = stages.timing / stages.played;
    figures.grid_point = stages.timing / grid;
    figures.direct_point = direct / grid;
    figures.point_ratio = figures.playback_point / figures.direct_point;
    figures.fixed = wall - stages.timing;
    figures.has_break_even = figures.grid_point < figures.direct_point;
    if (figures.has_break_even)
        figures.break_even = figures.fixed / (figures.direct_point - figures.grid_point);
    return figures;
}

// -----------------------------------------------------------------------------
// Goals
// -----------------------------------------------------------------------------

bool Goal::met(double value) const
{
    if (!std::isfinite(value))
        return false;
    switch (sense) {
    case Sense::at_most: return value <= target;
    case Sense::at_least: return value >= target;
    case Sense::below: return value < target;
    }
    return false;
}

std::string Goal::target_text() const
{
    switch (sense) {
    case Sense::at_most: return figure(target) + " or less";
    case Sense::at_least: return figure(target) + " or more";
    case Sense::below: return "below " + figure(target);
    }
    return {};
}

std::string verdict(const Goal& goal, double value)
{
    return goal.met(value) ? "met" : "not met";
}

}  // namespace isocsm::verify
