// =============================================================================
// extract.cpp  CSM current and capacitance tables from ngspice
// =============================================================================
#include "csm/extract.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>

#include "base/error.hpp"

namespace isocsm::csm {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double held_share = 0.05;  // of VDD, off the rail where a two-sided sweep holds a stack node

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
    if (stage.components.empty())
        throw Error(arc.label() + ": the stage has no component");
    std::size_t count = 0;
    for (const auto& component : stage.components) {
        if (component.controls.empty() || component.nodes.empty())
            throw Error(arc.label() + ": a component without controls or nodes");
        count += component.nodes.size();
    }
    if (count != stage.nodes.size())
        throw Error(arc.label() + ": the components hold " + std::to_string(count) + " of "
                    + std::to_string(stage.nodes.size()) + " CSM nodes");
    if (stage.nodes.size() > 3)
        throw Error(arc.label() + ": " + std::to_string(stage.nodes.size())
                    + " CSM nodes; capacitance tables of more than four axes are not built");
}

// The stop lies half a step past the last point, because ngspice drops the
// last point of a sweep whose rounded steps overshoot its stop
std::string sweep_command(const std::string& source, const std::vector<double>& axis, double step)
{
    return source + " " + spice_number(axis.front()) + " " + spice_number(axis.back() + 0.5 * step) + " "
        + spice_number(step);
}

// Axis values must be reproduced by the scale column of a DC sweep
void check_scale(const spice::Result& result, std::size_t first, std::size_t count, const std::vector<double>& inner,
                 const std::string& title)
{
    for (std::size_t row = first; row < first + count; ++row) {
        double expected = inner[(row - first) % inner.size()];
        if (std::fabs(result.rows[row][0] - expected) > 1e-6)
            throw Error(title + ": sweep row " + std::to_string(row) + " at " + std::to_string(result.rows[row][0])
                        + " V, expected " + std::to_string(expected) + " V (" + result.folder.string() + ")");
    }
}

// Axis that ngspice steps at each nesting level, fastest first
std::vector<std::size_t> nesting(std::size_t count, std::size_t order)
{
    static const std::vector<std::vector<std::size_t>> two{{0, 1}, {1, 0}};
    static const std::vector<std::vector<std::size_t>> three{{0, 1, 2}, {0, 2, 1}, {1, 0, 2},
                                                             {1, 2, 0}, {2, 0, 1}, {2, 1, 0}};
    if (order >= current_orders)
        throw Error("sweep order " + std::to_string(order) + " of " + std::to_string(current_orders));
    if (count == 2)
        return two[order % two.size()];
    if (count == 3)
        return three[order];
    throw Error("a sweep of " + std::to_string(count) + " axes");
}

}  // namespace

std::string ArcState::label() const
{
    std::string text = input;
    for (const auto& [pin, level] : side)
        text += "_" + pin + std::to_string(level);
    return text;
}

AxisKind axis_kind(const ArcState& arc, const Stage& stage, const std::string& name)
{
    if (name == arc.input)
        return AxisKind::input;
    if (name == arc.output)
        return AxisKind::output;
    if (std::find(stage.nodes.begin(), stage.nodes.end(), name) == stage.nodes.end())
        throw Error(arc.label() + ": " + name + " is neither the input nor a CSM node");
    return stage.side.count(name) ? AxisKind::stack : AxisKind::stage;
}

std::string kind_name(AxisKind kind)
{
    switch (kind) {
    case AxisKind::input: return "input";
    case AxisKind::output: return "output";
    case AxisKind::stage: return "stage";
    case AxisKind::stack: return "stack";
    }
    throw Error("unknown axis kind");
}

Span span_of(AxisKind kind)
{
    switch (kind) {
    case AxisKind::input: return {-7.5, 37.5};
    case AxisKind::output: return {-8.5, 38.5};
    case AxisKind::stage: return {-8.5, 38.5};
    case AxisKind::stack: return {-12.5, 39.5};
    }
    throw Error("unknown axis kind");
}

std::vector<double> current_axis(double vdd, AxisKind kind, int steps)
{
    if (steps < 2)
        throw Error("a current axis needs at least two steps a VDD");
    auto span = span_of(kind);
    auto count = static_cast<int>(std::ceil((span.high - span.low) * steps / steps_per_vdd - 1e-9)) + 1;
    std::vector<double> axis;
    for (int k = 0; k < count; ++k)
        axis.push_back(vdd * (span.low / steps_per_vdd + double(k) / steps));
    return axis;
}

std::vector<double> capacitance_axis(double vdd, AxisKind kind, std::size_t dimensions, const CapacitanceGrid& grid)
{
    auto span = span_of(kind);
    double low = vdd * span.low / steps_per_vdd, high = vdd * span.high / steps_per_vdd;
    auto points = grid.points(dimensions);
    if (dimensions == 4)
        return Table::uniform(low, high, points);
    auto axis = Table::uniform(-0.25 * vdd, 1.25 * vdd, points);
    if (low < axis.front() - 1e-12 * vdd)
        axis.insert(axis.begin(), low);
    if (high > axis.back() + 1e-12 * vdd)
        axis.push_back(high);
    return axis;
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

std::vector<Sweep> sweeps_of(const ArcState& arc, const Stage& stage, double vdd)
{
    check_stage(arc, stage);
    std::vector<Sweep> sweeps;
    for (std::size_t c = 0; c < stage.components.size(); ++c) {
        const auto& component = stage.components[c];
        auto is = [&](const std::string& node, char side) {
            auto found = stage.side.find(node);
            return found != stage.side.end() && found->second == side;
        };
        bool pull_down = false, pull_up = false;
        for (const auto& node : component.nodes) {
            pull_down = pull_down || is(node, 'n');
            pull_up = pull_up || is(node, 'p');
        }

        auto sweep = [&](std::vector<std::string> swept, std::map<std::string, double> held) {
            Sweep entry;
            entry.component = c;
            entry.axes = component.controls;
            entry.axes.insert(entry.axes.end(), swept.begin(), swept.end());
            entry.held = std::move(held);
            if (entry.axes.size() > 3)
                throw Error(arc.label() + ": a current table over " + std::to_string(entry.axes.size())
                            + " axes; tables of more than three axes are not built");
            sweeps.push_back(std::move(entry));
        };
        if (!(pull_down && pull_up)) {
            sweep(component.nodes, {});
            continue;
        }

        // Pull-up and pull-down share only the output and the gates, so the
        // output current is S_n + S_p - S_0 exactly at DC for any held
        // voltages. A stack node held exactly at a rail left an off
        // transistor between it and that rail at zero bias, where ngspice
        // warned of a singular matrix, so each is held 5% of VDD inside.
        if (component.nodes.size() != 3 || !is(component.nodes[0], 'n') || !is(component.nodes[1], 'p'))
            throw Error(arc.label() + ": a two-sided component must hold XN, XP and its output");
        const auto& down = component.nodes[0];
        const auto& up = component.nodes[1];
        const auto& out = component.nodes[2];
        const double low = held_share * vdd, high = (1 - held_share) * vdd;
        sweep({down, out}, {{up, high}});
        sweep({up, out}, {{down, low}});
        sweep({out}, {{down, low}, {up, high}});
    }
    return sweeps;
}

spice::Deck current_deck(const Setup& setup, const ArcState& arc, const Stage& stage, int steps, std::size_t order,
                         const std::string& options)
{
    auto sweeps = sweeps_of(arc, stage, setup.vdd);
    auto axis_of = [&](const std::string& name) { return current_axis(setup.vdd, axis_kind(arc, stage, name), steps); };

    std::vector<std::string> names{arc.input};
    names.insert(names.end(), stage.nodes.begin(), stage.nodes.end());
    auto source_of = [&](const std::string& name) { return name == arc.input ? input_source() : node_source(name); };

    std::string currents;
    for (const auto& node : stage.nodes)
        currents += " i(" + node_source(node) + ")";

    // Every source off the axes is set before each sweep. ngspice steps the
    // nesting's first axis fastest and the second above it, and the third
    // loops over alter. Order 0 steps the first axis, a gate, fastest: a
    // forced node stepped back by 1.5 VDD at the end of an inner sweep sent
    // Newton into singular matrices far more often than a gate did.
    std::ostringstream text;
    std::size_t rows = 0;
    for (const auto& sweep : sweeps) {
        for (const auto& name : names)
            if (std::find(sweep.axes.begin(), sweep.axes.end(), name) == sweep.axes.end()) {
                auto held = sweep.held.find(name);
                text << "alter " << source_of(name) << " dc = "
                     << spice_number(held == sweep.held.end() ? 0.0 : held->second) << "\n";
            }
        std::size_t count = sweep.axes.size();
        auto nested = nesting(count, order);
        const auto& inner_name = sweep.axes[nested[0]];
        const auto& middle_name = sweep.axes[nested[1]];
        double step = setup.vdd / steps;
        std::string dc = "dc " + sweep_command(source_of(inner_name), axis_of(inner_name), step) + " " +
                         sweep_command(source_of(middle_name), axis_of(middle_name), step) + "\n";
        if (count == 2) {
            text << dc << "wrdata result.txt" << currents << "\ndestroy all\n";
        } else {
            for (double outer : axis_of(sweep.axes[nested[2]])) {
                text << "alter " << source_of(sweep.axes[nested[2]]) << " dc = " << spice_number(outer) << "\n";
                text << dc << "wrdata result.txt" << currents << "\ndestroy all\n";
            }
        }
        std::size_t size = 1;
        for (const auto& name : sweep.axes)
            size *= axis_of(name).size();
        rows += size;
    }

    return arc_deck("dc_sweep.sp", setup, arc,
                    {{"sources", source_lines(setup, arc, stage, 0.0, std::vector<double>(stage.nodes.size(), 0.0), false)},
                     {"sweep", text.str()},
                     {"options", options.empty() ? "* none" : options}},
                    rows, 1 + stage.nodes.size(), order ? " order " + std::to_string(order) : "");
}

// -----------------------------------------------------------------------------
// Capacitance tables
// -----------------------------------------------------------------------------

spice::Deck capacitance_deck(const Setup& setup, const ArcState& arc, const Stage& stage)
{
    check_stage(arc, stage);
    std::size_t dimensions = stage.nodes.size() + 1;
    std::vector<std::vector<double>> axes{capacitance_axis(setup.vdd, AxisKind::input, dimensions, setup.capacitance)};
    for (const auto& node : stage.nodes)
        axes.push_back(capacitance_axis(setup.vdd, axis_kind(arc, stage, node), dimensions, setup.capacitance));

    std::vector<std::string> sources{input_source()};
    for (const auto& node : stage.nodes)
        sources.push_back(node_source(node));
    std::string currents;
    for (const auto& source : sources)
        currents += " imag(i(" + source + "))";

    // bias points in table order, last axis fastest; only changed sources are altered
    std::ostringstream sweep;
    std::size_t points = 1;
    for (const auto& axis : axes)
        points *= axis.size();
    std::vector<long> previous(dimensions, -1);
    for (std::size_t point = 0; point < points; ++point) {
        std::size_t rest = point;
        std::vector<long> index(dimensions);
        for (std::size_t k = dimensions; k-- > 0;) {
            index[k] = static_cast<long>(rest % axes[k].size());
            rest /= axes[k].size();
        }
        for (std::size_t k = 0; k < dimensions; ++k)
            if (index[k] != previous[k])
                sweep << "alter " << sources[k] << " dc = " << spice_number(axes[k][index[k]]) << "\n";
        previous = index;

        for (std::size_t j = 0; j < dimensions; ++j) {
            sweep << "alter " << sources[j] << " ac = 1\n";
            sweep << "ac lin 1 " << spice_number(ac_frequency) << " " << spice_number(ac_frequency) << "\n";
            sweep << "wrdata result.txt" << currents << "\n";
            sweep << "destroy all\n";
            sweep << "alter " << sources[j] << " ac = 0\n";
        }
    }

    auto deck = arc_deck("ac_caps.sp", setup, arc,
                         {{"sources", source_lines(setup, arc, stage, 0.0, std::vector<double>(stage.nodes.size(), 0.0), true)},
                          {"sweep", sweep.str()}},
                         points * dimensions, 1 + dimensions);
    deck.retry_options = capacitance_retry;
    return deck;
}

// -----------------------------------------------------------------------------
// Model
// -----------------------------------------------------------------------------

Model assemble(const Setup& setup, const ArcState& arc, const Stage& stage,
               const spice::Result& currents, const spice::Result& capacitances, int steps,
               std::size_t order)
{
    check_stage(arc, stage);
    std::size_t dimensions = stage.nodes.size() + 1;

    Model model;
    model.cell = setup.cell;
    model.corner = setup.corner;
    model.vdd = setup.vdd;
    model.input = arc.input;
    model.output = arc.output;
    model.side_state = arc.side;
    model.nodes = stage.nodes;
    model.runs = {currents.folder.filename().string(), capacitances.folder.filename().string()};

    // current tables, sweep by sweep in the order of the deck
    std::string title = setup.cell + " " + setup.corner + " " + arc.label();
    std::size_t row = 0;
    for (const auto& sweep : sweeps_of(arc, stage, setup.vdd)) {
        std::vector<std::vector<double>> axes;
        std::size_t size = 1;
        for (const auto& name : sweep.axes) {
            axes.push_back(current_axis(setup.vdd, axis_kind(arc, stage, name), steps));
            size *= axes.back().size();
        }
        if (row + size > currents.rows.size())
            throw Error(title + ": the current result ends inside a sweep (" + currents.folder.string() + ")");
        const auto nested = nesting(sweep.axes.size(), order);
        check_scale(currents, row, size, axes[nested[0]], title);

        // a two-sided sweep gives the stack node it moves and its share of the output
        const auto& component = stage.components[sweep.component];
        const auto& out = component.nodes.back();
        std::vector<std::pair<std::string, double>> terms;
        bool split = sweep.axes.size() < component.controls.size() + component.nodes.size();
        for (const auto& node : component.nodes) {
            bool swept = std::find(sweep.axes.begin(), sweep.axes.end(), node) != sweep.axes.end();
            if (!split)
                terms.emplace_back(node, 1.0);
            else if (node == out)
                terms.emplace_back(node, sweep.held.size() == 2 ? -1.0 : 1.0);
            else if (swept)
                terms.emplace_back(node, 1.0);
        }
        // rows run in the nesting's order, tables last axis fastest
        auto entry_of = [&](std::size_t r) {
            std::vector<std::size_t> index(sweep.axes.size());
            for (auto axis_index : nested) {
                index[axis_index] = r % axes[axis_index].size();
                r /= axes[axis_index].size();
            }
            std::size_t entry = 0;
            for (std::size_t k = 0; k < index.size(); ++k)
                entry = entry * axes[k].size() + index[k];
            return entry;
        };
        for (const auto& [node, weight] : terms) {
            std::size_t column = 1 + static_cast<std::size_t>(
                std::find(stage.nodes.begin(), stage.nodes.end(), node) - stage.nodes.begin());
            std::vector<double> values(size);
            for (std::size_t r = 0; r < size; ++r)
                values[entry_of(r)] = currents.rows[row + r][column];
            Model::Term term;
            term.current.node = node;
            term.current.controls = sweep.axes;
            term.current.table = Table(axes, std::move(values));
            term.weight = weight;
            model.currents.push_back(std::move(term));
        }
        row += size;
    }
    if (row != currents.rows.size())
        throw Error(title + ": the current result holds " + std::to_string(currents.rows.size()) + " rows, the sweeps "
                    + std::to_string(row) + " (" + currents.folder.string() + ")");
    std::vector<std::string> controls{arc.input};
    for (const auto& node : stage.nodes)
        controls.push_back(node);

    // capacitance matrix: row (point, j) holds -Im(I_k)/omega for every k
    std::vector<std::vector<double>> cap_axes;
    for (const auto& name : controls)
        cap_axes.push_back(capacitance_axis(setup.vdd, axis_kind(arc, stage, name), dimensions, setup.capacitance));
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
                Table(cap_axes, std::move(entries[k][j]));
    return model;
}

std::vector<CurrentAttempt> current_attempts()
{
    // gshunt puts 1e-10 S on every diagonal of the matrix while ngspice
    // steps gmin, which it does at the sweep points that Newton alone does
    // not solve (a 1 V source behind 1e12 ohm read 1.000 V with gshunt and
    // 9.9 mV with noopiter added), for the internal device nodes (thermal
    // node t, internal drain di) that drew singular-matrix warnings without
    // it. There it draws up to 63 pA a node, which moves a node held only by
    // leakage: the held level of the stack node of NAND3xp33_ASAP7_75t_R C
    // at ss_0p63v_m40c was 0.10 VDD from the transistor netlist's with it and
    // 0.001 VDD without. Without it the sessions took longer than the CI
    // budget holds (doc/ranges.rst), so every attempt keeps it and the held
    // levels are reported. pivrel=1 is no attempt: with the study's spans it
    // drew warnings in XOR2xp5_ASAP7_75t_R A at B = 1 at ss_0p63v_m40c as
    // orders 0 and 1 did, and order 2 served.
    const std::string shunt = ".options gshunt=1e-10";
    std::vector<CurrentAttempt> attempts{{0, shunt, ""}};
    for (std::size_t order = 1; order < current_orders; ++order)
        attempts.push_back({order, shunt, "order " + std::to_string(order)});
    return attempts;
}

Currents run_currents(const Setup& setup, const ArcState& arc, const Stage& stage,
                      const std::function<void(const std::string&)>& log)
{
    std::set<std::string> tried;
    std::string failure;
    for (const auto& attempt : current_attempts()) {
        auto deck = current_deck(setup, arc, stage, steps_per_vdd, attempt.order, attempt.options);

        // a model of two-axis sweeps has two orders only
        if (!tried.insert(deck.text).second)
            continue;
        try {
            auto result = spice::run(deck, setup.run);
            if (log && !attempt.label.empty())
                log(setup.cell + " " + setup.corner + " " + arc.label() + ": current session served by " +
                    attempt.label);
            return {std::move(result), attempt.order, attempt.label};
        } catch (const Error& error) {
            failure = error.what();
            std::string folded = failure;
            for (auto& c : folded)
                c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
            bool numerical = folded.find("singular matrix") != std::string::npos ||
                             folded.find("transient op") != std::string::npos;
            if (!numerical)
                throw;
            if (log)
                log(setup.cell + " " + setup.corner + " " + arc.label() + ": current session " +
                    (attempt.label.empty() ? std::string("order 0") : attempt.label) + " failed: " + failure);
        }
    }
    throw Error(failure + "; every attempt of the current session failed");
}

Model extract(const Setup& setup, const ArcState& arc, const Stage& stage)
{
    auto currents = run_currents(setup, arc, stage, {});
    auto capacitances = spice::run(capacitance_deck(setup, arc, stage), setup.run);
    return assemble(setup, arc, stage, currents.result, capacitances, steps_per_vdd, currents.order);
}

}  // namespace isocsm::csm
