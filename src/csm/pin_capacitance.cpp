// =============================================================================
// pin_capacitance.cpp  Input pin capacitance by transistor-level charge
// =============================================================================
#include "csm/pin_capacitance.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "base/error.hpp"
#include "base/text.hpp"

namespace isocsm::csm {

namespace {

constexpr double edge_start = 10e-12;  // s into each window

std::string femtofarads(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f", value * 1e15);
    return text;
}

}  // namespace

double mean_of(const PinCapacitance& capacitance)
{
    return 0.5 * (capacitance.rise + capacitance.fall);
}

std::size_t largest_state(const std::vector<PinState>& states)
{
    if (states.empty())
        throw Error("pin capacitance of no side state");
    std::size_t largest = 0;
    for (std::size_t k = 0; k < states.size(); ++k) {
        const auto& capacitance = states[k].capacitance;
        double mean = mean_of(capacitance);
        if (!std::isfinite(capacitance.rise) || !std::isfinite(capacitance.fall) || !std::isfinite(mean))
            throw Error(states[k].label + ": pin capacitance is not finite (rise " + figure(capacitance.rise)
                        + " F, fall " + figure(capacitance.fall) + " F)");
        if (mean > mean_of(states[largest].capacitance))
            largest = k;
    }
    return largest;
}

std::string spread_line(const std::string& cell, const std::string& pin, const std::vector<PinState>& states)
{
    std::size_t largest = largest_state(states);
    double most = mean_of(states[largest].capacitance);
    double least = most;
    std::ostringstream line;
    line << cell << " " << pin;
    for (const auto& state : states) {
        least = std::min(least, mean_of(state.capacitance));
        line << " " << state.label << " rise " << femtofarads(state.capacitance.rise) << " fall "
             << femtofarads(state.capacitance.fall) << " fF,";
    }
    if (!(least > 0))
        throw Error(cell + " pin " + pin + ": a side state without positive capacitance");

    char spread[32];
    std::snprintf(spread, sizeof spread, "%.2f", 100 * (most - least) / most);
    line << " largest " << femtofarads(most) << " fF (" << states[largest].label << "), smallest "
         << femtofarads(least) << " fF, spread " << spread << "%";
    return line.str();
}

spice::Deck pin_capacitance_deck(const Setup& setup, const ArcState& arc)
{
    std::ostringstream sources;
    double fall_start = pin_window + edge_start;
    sources << input_source() << " " << arc.input << " 0 pwl(0 0 " << spice_number(edge_start) << " 0 "
            << spice_number(edge_start + pin_edge) << " " << spice_number(setup.vdd) << " "
            << spice_number(fall_start) << " " << spice_number(setup.vdd) << " "
            << spice_number(fall_start + pin_edge) << " 0)\n";
    sources << side_lines(setup, arc);

    auto deck = arc_deck("pin_cap.sp", setup, arc,
                         {{"sources", sources.str()}, {"step", spice_number(pin_step)}, {"stop", spice_number(2 * pin_window)}},
                         static_cast<std::size_t>(std::llround(2 * pin_window / pin_step)) + 1, 2);
    deck.retry_options = pivot_retry;
    deck.third_options = pivot_third;
    return deck;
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
