// =============================================================================
// pin_capacitance.cpp  Input pin capacitance by transistor-level charge
// =============================================================================
#include "csm/pin_capacitance.hpp"

#include <cmath>
#include <sstream>

#include "base/error.hpp"

namespace isocsm::csm {

namespace {

constexpr double edge_start = 10e-12;  // s into each window

}  // namespace

spice::Deck pin_capacitance_deck(const Setup& setup, const ArcState& arc)
{
    std::ostringstream sources;
    double fall_start = pin_window + edge_start;
    sources << input_source() << " " << arc.input << " 0 pwl(0 0 " << spice_number(edge_start) << " 0 "
            << spice_number(edge_start + pin_edge) << " " << spice_number(setup.vdd) << " "
            << spice_number(fall_start) << " " << spice_number(setup.vdd) << " "
            << spice_number(fall_start + pin_edge) << " 0)\n";
    sources << side_lines(setup, arc);

    return arc_deck("pin_cap.sp", setup, arc,
                    {{"sources", sources.str()}, {"step", spice_number(pin_step)}, {"stop", spice_number(2 * pin_window)}},
                    static_cast<std::size_t>(std::llround(2 * pin_window / pin_step)) + 1, 2);
}

PinCapacitance pin_capacitance(const spice::Result& result, double vdd, const std::string& label)
{
    // i(vin) is the current the cell drives into the pin, so the charge the
    // source delivers is its negative integral
    auto charge = [&](double from, double to) {
        double rest = 0;
        bool have_rest = false;
        double total = 0;
        for (std::size_t i = 1; i < result.rows.size(); ++i) {
            double t0 = result.rows[i - 1][0], t1 = result.rows[i][0];
            if (t0 < from - 1e-18 || t1 > to + 1e-18)
                continue;
            if (!have_rest) {
                rest = result.rows[i - 1][1];
                have_rest = true;
            }
            total += -0.5 * (result.rows[i - 1][1] + result.rows[i][1] - 2 * rest) * (t1 - t0);
        }
        if (!have_rest)
            throw Error(label + ": pin capacitance window holds no samples");
        return total;
    };

    PinCapacitance capacitance;
    capacitance.rise = charge(0, pin_window) / vdd;
    capacitance.fall = -charge(pin_window, 2 * pin_window) / vdd;
    if (!(capacitance.rise > 0) || !(capacitance.fall > 0))
        throw Error(label + ": pin charge of the wrong sign (rise " + std::to_string(capacitance.rise * 1e15)
                    + " fF, fall " + std::to_string(capacitance.fall * 1e15) + " fF)");
    return capacitance;
}

}  // namespace isocsm::csm
