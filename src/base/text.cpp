// =============================================================================
// text.cpp  Figures in messages and reports
// =============================================================================
#include "base/text.hpp"

#include <sstream>

namespace isocsm {

std::string figure(double value, int digits)
{
    std::ostringstream text;
    text.precision(digits);
    text << value;
    return text.str();
}

std::string fixed(double value, int decimals)
{
    std::ostringstream text;
    text.setf(std::ios::fixed);
    text.precision(decimals);
    text << value;
    return text.str();
}

std::string seconds(double value) { return figure(value) + " s"; }

}  // namespace isocsm
