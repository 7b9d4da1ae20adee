// =============================================================================
// text.hpp  Figures in messages and reports
// =============================================================================
#pragma once

#include <string>

namespace isocsm {

// Shortest form of a number with at most digits significant digits, as %g
std::string figure(double value, int digits = 6);

// A number with exactly decimals digits after the point, as %.*f
std::string fixed(double value, int decimals);

// A time with its unit, as in "1e-12 s"
std::string seconds(double value);

}  // namespace isocsm
