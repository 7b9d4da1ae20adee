// =============================================================================
// corner.cpp  Named corners, range checks and refusals
// =============================================================================
#include "corner/corner.hpp"

#include <cmath>
#include <cstdio>

#include "base/text.hpp"

namespace isocsm::corner {

namespace {

constexpr double voltage_match     = 1e-3;  // V
constexpr double temperature_match = 0.5;   // C
constexpr double lowest_temp       = -40;
constexpr double highest_temp      = 125;
constexpr double lowest_supply     = 0.5;   // times nominal
constexpr double highest_supply    = 1.2;

// Rounding slack on limits that are products of decimal figures
constexpr double slack = 1e-9;

// Decimal figure with at least the given decimals and no trailing zeros past them
std::string decimals(double value, int least)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f", std::abs(value));
    std::string result = text;
    auto point = result.find('.');
    while (result.size() > point + 1 + static_cast<std::size_t>(least) && result.back() == '0')
        result.pop_back();
    if (result.back() == '.')
        result.pop_back();
    return result;
}

}  // namespace

std::string Corner::name() const
{
    auto volts = decimals(vdd, 2);
    auto celsius = decimals(temp, 0);
    for (auto* text : {&volts, &celsius})
        if (auto point = text->find('.'); point != std::string::npos)
            (*text)[point] = 'p';
    if (temp < 0 && celsius != "0")
        celsius = "m" + celsius;
    return process + "_" + volts + "v_" + celsius + "c";
}

Corner check_request(const std::string& process, double vdd, double temp, bool against_kit,
                     const std::vector<kit::ShippedCorner>& shipped, double nominal_vdd)
{
    Corner corner{process, vdd, temp, false};
    auto label = "corner " + process + " " + figure(vdd) + " V " + figure(temp) + " C";

    if (process != "tt" && process != "ff" && process != "ss")
        throw Refusal(label + " refused: process " + process + " is not tt, ff or ss");
    if (!(temp >= lowest_temp && temp <= highest_temp))
        throw Refusal(label + " refused: temperature outside " + figure(lowest_temp) + " to " +
                      figure(highest_temp) + " C");
    if (!(nominal_vdd > 0))
        throw Refusal(label + " refused: nominal supply " + figure(nominal_vdd) + " V is not positive");
    if (!(vdd >= lowest_supply * nominal_vdd - slack && vdd <= highest_supply * nominal_vdd + slack))
        throw Refusal(label + " refused: supply outside " + figure(lowest_supply * nominal_vdd) + " to " +
                      figure(highest_supply * nominal_vdd) + " V");

    const kit::ShippedCorner* match = nullptr;
    for (const auto& candidate : shipped)
        if (candidate.process == process && std::abs(candidate.vdd - vdd) <= voltage_match + slack &&
            std::abs(candidate.temp - temp) <= temperature_match + slack) {
            match = &candidate;
            break;
        }

    if (match && !against_kit)
        throw Refusal(label + " refused: the kit ships it as " + match->file.string() +
                      " (use --against-kit to characterise it as a check)");
    if (!match && against_kit)
        throw Refusal(label + " refused for --against-kit: the kit ships no such corner");
    corner.kit_check = against_kit;
    return corner;
}

std::string library_name(const Corner& corner)
{
    return (corner.kit_check ? "isocsm_check_" : "isocsm_asap7_") + corner.name();
}

std::string library_path(const Corner& corner)
{
    return std::string(corner.kit_check ? "build/check/" : "build/lib/") + corner.name() + "/" +
           library_name(corner) + ".lib";
}

}  // namespace isocsm::corner
