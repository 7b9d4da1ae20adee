// =============================================================================
// corner.hpp  Named corners, range checks and refusals
// =============================================================================
#pragma once

#include <string>
#include <vector>

#include "base/error.hpp"
#include "kit/header.hpp"

namespace isocsm::corner {

struct Corner {
    std::string process;  // tt, ff, ss
    double vdd = 0;       // V
    double temp = 0;      // C
    bool kit_check = false;  // equals a shipped corner, characterised with --against-kit

    // ss_0p63v_125c, tt_0p63v_m40c; further decimals are kept (ss_0p632v_37p5c)
    std::string name() const;
};

class Refusal : public Error {
public:
    using Error::Error;
};

// Refused before any run: a shipped corner without against_kit (message names
// the shipped file), temperature outside -40..125 C, supply outside 0.5..1.2
// of nominal, or an unknown process. With against_kit a corner that is not
// shipped is refused too.
Corner check_request(const std::string& process, double vdd, double temp, bool against_kit,
                     const std::vector<kit::ShippedCorner>& shipped, double nominal_vdd);

// Library name and path: isocsm_asap7_CORNER under build/lib/CORNER, or
// isocsm_check_CORNER under build/check/CORNER for a kit check
std::string library_name(const Corner& corner);
std::string library_path(const Corner& corner);  // relative to the project root

}  // namespace isocsm::corner
