// =============================================================================
// extract.cpp  CSM current and capacitance tables from ngspice
// =============================================================================
#include "csm/extract.hpp"

#include <cmath>
#include <sstream>

#include "base/error.hpp"

namespace isocsm::csm {

namespace {

constexpr double pi = 3.14159265358979323846;

// Forcing point of a CSM node: the output at its port, an internal node at
// the raw node where the stage drives it
std::string forcing_node(const ArcState& arc, const Stage& stage, const std::string& node)
{
    if (node == arc.output)
        return node;
    auto found = stage.forced_at.find(node);
    if (found == stage.forced_at.end())
        throw Error("CSM node " + node + " has no forcing point");
    return "xdut." + found->second;
}

void check_stage(const ArcState& arc, const Stage& stage)
{
    if (stage.nodes.empty() || stage.nodes.back() != arc.output)
        throw Error(arc.label() + ": the last CSM node must be the output " + arc.output);
    if (stage.nodes.size() > 2)
        throw Error(arc.label() + ": " + std::to_string(stage.nodes.size())
                    + " CSM nodes; tables of more than three axes are not built");
}

// The stop lies half a step past the last point, because ngspice drops the
// last point of a sweep whose rounded steps overshoot its stop
std::string sweep_command(const std::string& source, const std::vector<double>& axis, double step)
{
    return source + " " + spice_number(axis.front()) + " " + spice_number(axis.back() + 0.5 * step) + " "
        + spice_number(step);
}

// Axis values must be reproduced by the scale column of a DC sweep
void check_scale(const spice::Result& result, const std::vector<double>& inner, const std::string& title)
{
    for (std::size_t row = 0; row < result.rows.size(); ++row) {
        double expected = inner[row % inner.size()];
        if (std::fabs(result.rows[row][0] - expected) > 1e-6)
            throw Error(title + ": sweep row " + std::to_string(row) + " at " + std::to_string(result.rows[row][0])
                        + " V, expected " + std::to_string(expected) + " V (" + result.folder.string() + ")");
    }
}

}  // namespace

std::string ArcState::label() const
{
    std::string text = input;
    for (const auto& [pin, level] : side)
        text += "_" + pin + std::to_string(level);
    return text;
}

std::vector<double> current_axis(double vdd, std::size_t points)
{
    return Table::uniform(-0.25 * vdd, 1.25 * vdd, points);
}

std::size_t capacitance_points(std::size_t dimensions)
{
    if (dimensions == 2)
        return 16;
    if (dimensions == 3)
        return 13;
    throw Error("no capacitance grid for " + std::to_string(dimensions) + " axes");
}

std::vector<double> capacitance_axis(double vdd, std::size_t dimensions)
{
    return Table::uniform(-0.25 * vdd, 1.25 * vdd, capacitance_points(dimensions));
}

spice::Deck arc_deck(const std::string& template_name, const Setup& setup, const ArcState& arc,
                     const std::map<std::string, std::string>& values, std::size_t rows, std::size_t columns,
                     const std::string& suffix)
{
    auto all = deck_values(setup);
    all["arc"] = arc.label();
    for (const auto& [name, value] : values)
        all[name] = value;

    spice::Deck deck;
    deck.title = template_name.substr(0, template_name.find('.')) + " " + setup.cell + " " + setup.corner + " "
        + arc.label() + suffix;
    deck.text = spice::render_file(template_name, all);
    deck.links = deck_links(setup);
    deck.result_file = "result.txt";
    deck.rows = rows;
    deck.columns = columns;
    return deck;
}

std::string input_source()
{
    return "vin";
}

std::string node_source(const std::string& node)
{
    return "vn_" + node;
}

std::string side_lines(const Setup& setup, const ArcState& arc)
{
    std::ostringstream text;
    for (const auto& [pin, level] : arc.side)
        text << "vs_" << pin << " " << pin << " 0 dc " << spice_number(level ? setup.vdd : 0.0) << "\n";
    return text.str();
}

std::string source_lines(const Setup& setup, const ArcState& arc, const Stage& stage,
                         double in_volts, const std::vector<double>& node_volts, bool ac)
{
    std::string suffix = ac ? " ac 0" : "";
    std::ostringstream text;
    text << input_source() << " " << arc.input << " 0 dc " << spice_number(in_volts) << suffix << "\n";
    text << side_lines(setup, arc);
    for (std::size_t k = 0; k < stage.nodes.size(); ++k)
        text << node_source(stage.nodes[k]) << " " << forcing_node(arc, stage, stage.nodes[k]) << " 0 dc "
             << spice_number(node_volts.at(k)) << suffix << "\n";
    return text.str();
}

// -----------------------------------------------------------------------------
// Current tables
// -----------------------------------------------------------------------------

spice::Deck current_deck(const Setup& setup, const ArcState& arc, const Stage& stage, std::size_t points)
{
    check_stage(arc, stage);
    auto axis = current_axis(setup.vdd, points);
    double step = axis[1] - axis[0];
    std::size_t count = stage.nodes.size();

    std::string currents;
    for (const auto& node : stage.nodes)
        currents += " i(" + node_source(node) + ")";

    std::ostringstream sweep;
    std::string output = node_source(arc.output);
    if (count == 1) {
        sweep << "dc " << sweep_command(output, axis, step) << " " << sweep_command(input_source(), axis, step) << "\n";
        sweep << "wrdata result.txt" << currents << "\n";
    } else {
        std::string internal = node_source(stage.nodes[0]);
        for (double in : axis) {
            sweep << "alter " << input_source() << " dc = " << spice_number(in) << "\n";
            sweep << "dc " << sweep_command(output, axis, step) << " " << sweep_command(internal, axis, step) << "\n";
            sweep << "wrdata result.txt" << currents << "\n";
            sweep << "destroy all\n";
        }
    }

    std::size_t rows = 1;
    for (std::size_t k = 0; k <= count; ++k)
        rows *= axis.size();
    return arc_deck("dc_sweep.sp", setup, arc,
                    {{"sources", source_lines(setup, arc, stage, 0.0, std::vector<double>(count, 0.0), false)},
                     {"sweep", sweep.str()}},
                    rows, 1 + count);
}

// -----------------------------------------------------------------------------
// Capacitance tables
// -----------------------------------------------------------------------------

spice::Deck capacitance_deck(const Setup& setup, const ArcState& arc, const Stage& stage)
{
    check_stage(arc, stage);
    std::size_t dimensions = stage.nodes.size() + 1;
    auto axis = capacitance_axis(setup.vdd, dimensions);

    std::vector<std::string> sources{input_source()};
    for (const auto& node : stage.nodes)
        sources.push_back(node_source(node));
    std::string currents;
    for (const auto& source : sources)
        currents += " imag(i(" + source + "))";

    // bias points in table order, last axis fastest; only changed sources are altered
    std::ostringstream sweep;
    std::size_t points = 1;
    for (std::size_t k = 0; k < dimensions; ++k)
        points *= axis.size();
    std::vector<long> previous(dimensions, -1);
    for (std::size_t point = 0; point < points; ++point) {
        std::size_t rest = point;
        std::vector<long> index(dimensions);
        for (std::size_t k = dimensions; k-- > 0;) {
            index[k] = static_cast<long>(rest % axis.size());
            rest /= axis.size();
        }
        for (std::size_t k = 0; k < dimensions; ++k)
            if (index[k] != previous[k])
                sweep << "alter " << sources[k] << " dc = " << spice_number(axis[index[k]]) << "\n";
        previous = index;

        for (std::size_t j = 0; j < dimensions; ++j) {
            sweep << "alter " << sources[j] << " ac = 1\n";
            sweep << "ac lin 1 " << spice_number(ac_frequency) << " " << spice_number(ac_frequency) << "\n";
            sweep << "wrdata result.txt" << currents << "\n";
            sweep << "destroy all\n";
            sweep << "alter " << sources[j] << " ac = 0\n";
        }
    }

    return arc_deck("ac_caps.sp", setup, arc,
                    {{"sources", source_lines(setup, arc, stage, 0.0, std::vector<double>(stage.nodes.size(), 0.0), true)},
                     {"sweep", sweep.str()}},
                    points * dimensions, 1 + dimensions);
}

// -----------------------------------------------------------------------------
// Model
// -----------------------------------------------------------------------------

Model assemble(const Setup& setup, const ArcState& arc, const Stage& stage,
               const spice::Result& currents, const spice::Result& capacitances, std::size_t points)
{
    check_stage(arc, stage);
    std::size_t count = stage.nodes.size();
    std::size_t dimensions = count + 1;

    Model model;
    model.cell = setup.cell;
    model.corner = setup.corner;
    model.vdd = setup.vdd;
    model.input = arc.input;
    model.output = arc.output;
    model.side_state = arc.side;
    model.nodes = stage.nodes;
    model.runs = {currents.folder.filename().string(), capacitances.folder.filename().string()};

    // current tables over (input, nodes...)
    auto axis = current_axis(setup.vdd, points);
    std::string title = setup.cell + " " + setup.corner + " " + arc.label();
    check_scale(currents, axis, title);
    std::vector<std::string> controls{arc.input};
    for (const auto& node : stage.nodes)
        controls.push_back(node);
    for (std::size_t k = 0; k < count; ++k) {
        std::vector<double> values;
        values.reserve(currents.rows.size());
        for (const auto& row : currents.rows)
            values.push_back(row[1 + k]);
        Model::Term term;
        term.current.node = stage.nodes[k];
        term.current.controls = controls;
        term.current.table = Table(std::vector<std::vector<double>>(dimensions, axis), std::move(values));
        model.currents.push_back(std::move(term));
    }

    // capacitance matrix: row (point, j) holds -Im(I_k)/omega for every k
    auto cap_axis = capacitance_axis(setup.vdd, dimensions);
    double omega = 2 * pi * ac_frequency;
    model.cap_axes = controls;
    std::vector<std::vector<std::vector<double>>> entries(
        dimensions, std::vector<std::vector<double>>(dimensions));
    for (std::size_t row = 0; row < capacitances.rows.size(); ++row) {
        std::size_t j = row % dimensions;
        if (std::fabs(capacitances.rows[row][0] - ac_frequency) > 1)
            throw Error(title + ": AC row " + std::to_string(row) + " is not at " + spice_number(ac_frequency) + " Hz");
        for (std::size_t k = 0; k < dimensions; ++k)
            entries[k][j].push_back(-capacitances.rows[row][1 + k] / omega);
    }
    model.capacitance.assign(dimensions, std::vector<Table>(dimensions));
    for (std::size_t k = 0; k < dimensions; ++k)
        for (std::size_t j = 0; j < dimensions; ++j)
            model.capacitance[k][j] =
                Table(std::vector<std::vector<double>>(dimensions, cap_axis), std::move(entries[k][j]));
    return model;
}

Model extract(const Setup& setup, const ArcState& arc, const Stage& stage)
{
    auto currents = spice::run(current_deck(setup, arc, stage), setup.run);
    auto capacitances = spice::run(capacitance_deck(setup, arc, stage), setup.run);
    return assemble(setup, arc, stage, currents, capacitances);
}

}  // namespace isocsm::csm
