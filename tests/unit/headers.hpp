// =============================================================================
// headers.hpp  Liberty header values for timing tests
// =============================================================================
#pragma once

#include "kit/header.hpp"

namespace isocsm::testing_support {

// 50% delay thresholds, one pair of slew thresholds for both edges
inline kit::Header header_of(double lower, double upper, double derate)
{
    kit::Header header;
    header.nom_voltage = 0.7;
    header.input_threshold_rise = header.input_threshold_fall = 50;
    header.output_threshold_rise = header.output_threshold_fall = 50;
    header.slew_lower_rise = header.slew_lower_fall = lower;
    header.slew_upper_rise = header.slew_upper_fall = upper;
    header.slew_derate = derate;
    return header;
}

// 30/70 rise and 20/80 fall slew thresholds at a 0.5 derate, and delay
// thresholds that differ between input and output and between edges
inline kit::Header uneven_header()
{
    auto header = header_of(30, 70, 0.5);
    header.slew_lower_fall = 20;
    header.slew_upper_fall = 80;
    header.input_threshold_rise = 45;
    header.input_threshold_fall = 55;
    header.output_threshold_rise = 40;
    header.output_threshold_fall = 60;
    return header;
}

}  // namespace isocsm::testing_support
