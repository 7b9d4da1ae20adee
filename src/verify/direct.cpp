// =============================================================================
// direct.cpp  Direct characterisation by one transient a grid point
// =============================================================================
#include "verify/direct.hpp"

#include <algorithm>
#include <sstream>

#include "base/error.hpp"
#include "base/text.hpp"
#include "verify/compare.hpp"

namespace isocsm::verify {

namespace {

constexpr double output_step = 0.1e-12;  // s, as the transistor checks
constexpr double largest_step = 1e-12;   // s

// Each run stops a third of a picosecond past the stop of the transistor
// checks. Its settled steps fall on whole or half picoseconds, and ngspice-45
// ends a run whose last step lands within rounding of its stop with
// 'timestep too small' (NAND3xp33_ASAP7_75t_R B falling at 10 ps, 23.04 fF
// at ss_0p63v_125c, which stops at 3096 ps).
constexpr double stop_offset = 1e-12 / 3;  // s

std::string where(const DirectPoint& point)
{
    return figure(point.slew * 1e12, 4) + " ps, " + figure(point.load * 1e15, 4) + " fF";
}

}  // namespace

spice::Deck direct_deck(const csm::Setup& setup, const csm::ArcState& arc, bool input_rising,
                        const std::vector<DirectPoint>& points, const kit::Header& header)
{
    if (points.empty())
        throw Error(arc.label() + ": direct session without points");
    double low = input_rising ? 0.0 : setup.vdd;
    double high = input_rising ? setup.vdd : 0.0;
    auto ramp_text = [&](const DirectPoint& point) {
        auto ramp = timing::ramp_for(point.slew, input_rising, header);
        return "0 " + csm::spice_number(low) + " " + csm::spice_number(ramp.start) + " " + csm::spice_number(low) +
               " " + csm::spice_number(ramp.start + ramp.duration) + " " + csm::spice_number(high);
    };

    std::ostringstream sources;
    sources << csm::input_source() << " " << arc.input << " 0 pwl(" << ramp_text(points.front()) << ")\n";
    sources << csm::side_lines(setup, arc);

    std::ostringstream lines;
    for (const auto& point : points) {
        auto ramp = timing::ramp_for(point.slew, input_rising, header);
        lines << "alter @" << csm::input_source() << "[pwl] = [ " << ramp_text(point) << " ]\n"
              << "alter cload = " << csm::spice_number(point.load) << "\n"
              << "tran " << csm::spice_number(output_step) << " "
              << csm::spice_number(transistor_stop(ramp, point.expected) + stop_offset) << " 0 "
              << csm::spice_number(largest_step) << "\n"
              << "wrdata result.txt v(" << arc.input << ") v(" << arc.output << ")\n"
              << "destroy all\n";
    }

    auto deck = csm::arc_deck("direct_tran.sp", setup, arc,
                              {{"output", arc.output},
                               {"load", csm::spice_number(points.front().load)},
                               {"sources", sources.str()},
                               {"points", lines.str()}},
                              2 * points.size(), 3, input_rising ? " rise" : " fall");
    deck.rows_at_least = true;
    return deck;
}

std::vector<timing::Point> direct_points(const spice::Result& result, const std::vector<DirectPoint>& points,
                                         bool input_rising, bool output_rising, double vdd,
                                         const kit::Header& header)
{
    // a point's rows begin where the time falls back to zero
    std::vector<std::size_t> starts;
    for (std::size_t i = 0; i < result.rows.size(); ++i) {
        const auto& row = result.rows[i];
        if (row.size() != 3)
            throw Error("direct session " + result.folder.string() + ": row " + std::to_string(i + 1) + " has " +
                        std::to_string(row.size()) + " columns");
        if (i == 0 || row[0] < result.rows[i - 1][0]) {
            if (row[0] != 0)
                throw Error("direct session " + result.folder.string() + ": a point starts at " +
                            figure(row[0] * 1e12) + " ps");
            starts.push_back(i);
        }
    }
    if (starts.size() != points.size())
        throw Error("direct session " + result.folder.string() + ": " + std::to_string(starts.size()) +
                    " runs for " + std::to_string(points.size()) + " points");
    starts.push_back(result.rows.size());

    std::vector<timing::Point> timed;
    for (std::size_t k = 0; k < points.size(); ++k) {
        std::vector<double> time, input, output;
        for (std::size_t i = starts[k]; i < starts[k + 1]; ++i) {
            time.push_back(result.rows[i][0]);
            input.push_back(result.rows[i][1]);
            output.push_back(result.rows[i][2]);
        }
        try {
            timed.push_back(edge_point(time, input, output, input_rising, output_rising, vdd, header));
        } catch (const Error& error) {
            throw Error("direct session " + result.folder.string() + " at " + where(points[k]) + ": " + error.what());
        }
    }
    return timed;
}

}  // namespace isocsm::verify
