// =============================================================================
// netlist.cpp  SPICE subset reader for the solver
// =============================================================================
#include "ita/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <set>
#include <sstream>
#include <utility>

#include "base/error.hpp"
#include "base/files.hpp"
#include "base/text.hpp"
#include "ita/level1.hpp"

namespace isocsm::ita {

namespace {

using Waveform = Circuit<double>::Waveform;

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool is_digit(char c)
{
    return std::isdigit(static_cast<unsigned char>(c)) != 0;
}

bool is_separator(const std::string& field)
{
    return field == "(" || field == ")" || field == "=";
}

// -----------------------------------------------------------------------------
// Numbers
// -----------------------------------------------------------------------------

// The scale suffix is folded into the decimal exponent, so that 200u reads
// as the double nearest to 200e-6 and not as 200 times 1e-6. Letters after
// the suffix are refused, although SPICE ignores them (10fF), so that a slip
// such as 1.8x cannot pass as 1.8.
std::optional<double> parse_value(const std::string& text)
{
    const std::size_t size = text.size();
    std::size_t at = 0;
    std::string mantissa;
    if (at < size && (text[at] == '+' || text[at] == '-')) {
        if (text[at] == '-')
            mantissa += '-';
        ++at;
    }

    // mantissa, written out as digits.digits for from_chars
    std::string whole, fraction;
    while (at < size && is_digit(text[at]))
        whole += text[at++];
    if (at < size && text[at] == '.') {
        ++at;
        while (at < size && is_digit(text[at]))
            fraction += text[at++];
    }
    if (whole.empty() && fraction.empty())
        return std::nullopt;
    mantissa += (whole.empty() ? "0" : whole) + (fraction.empty() ? "" : "." + fraction);

    // exponent
    long exponent = 0;
    if (at < size && (text[at] == 'e' || text[at] == 'E')) {
        std::size_t end = at + 1;
        if (end < size && (text[end] == '+' || text[end] == '-'))
            ++end;
        if (end < size && is_digit(text[end])) {
            const bool negative = text[at + 1] == '-';
            const std::size_t first = end;
            while (end < size && is_digit(text[end]))
                ++end;
            if (end - first > 4)
                return std::nullopt;
            exponent = std::stol(text.substr(first, end - first));
            if (negative)
                exponent = -exponent;
            at = end;
        }
    }

    // scale suffix
    const std::string rest = lower(text.substr(at));
    static const std::pair<const char*, int> scales[] = {
        {"meg", 6}, {"t", 12}, {"g", 9}, {"k", 3}, {"m", -3}, {"u", -6}, {"n", -9}, {"p", -12}, {"f", -15},
    };
    std::size_t used = 0;
    for (const auto& [suffix, power] : scales)
        if (rest.rfind(suffix, 0) == 0) {
            exponent += power;
            used = std::char_traits<char>::length(suffix);
            break;
        }
    if (used != rest.size())
        return std::nullopt;

    const std::string decimal = mantissa + "e" + std::to_string(exponent);
    double value = 0;
    const auto [end, error] = std::from_chars(decimal.data(), decimal.data() + decimal.size(), value);
    if (error != std::errc() || end != decimal.data() + decimal.size() || !std::isfinite(value))
        return std::nullopt;
    return value;
}

// -----------------------------------------------------------------------------
// Cards
// -----------------------------------------------------------------------------

// One statement with its continuation lines joined, in lower case. Brackets
// and equals signs are fields of their own.
struct Card {
    const std::string* source = nullptr;
    int line = 0;
    std::vector<std::string> fields;

    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error(*source + ":" + std::to_string(line) + ": " + message);
    }

    const std::string& name() const { return fields[0]; }

    const std::string& field(std::size_t k, const std::string& what) const
    {
        if (k >= fields.size())
            fail(name() + ": missing " + what);
        return fields[k];
    }

    double number(std::size_t k, const std::string& what) const
    {
        const auto value = parse_value(field(k, what));
        if (!value)
            fail(name() + ": " + what + " '" + fields[k] + "' is not a number");
        return *value;
    }

    std::string node(std::size_t k, const std::string& what) const
    {
        const std::string& text = field(k, what);
        if (is_separator(text))
            fail(name() + ": missing " + what);
        return text == "gnd" ? "0" : text;
    }

    void no_more(std::size_t count) const
    {
        if (fields.size() > count)
            fail(name() + ": unexpected field '" + fields[count] + "'");
    }

    // Numbers from field k to the end, in optional brackets
    std::vector<double> arguments(std::size_t k, const std::string& what) const
    {
        std::size_t end = fields.size();
        if (k < end && fields[k] == "(") {
            if (fields.back() != ")")
                fail(name() + ": " + what + " has no closing bracket");
            ++k;
            --end;
        }
        std::vector<double> values;
        for (; k < end; ++k)
            values.push_back(number(k, what + " value"));
        return values;
    }

    // name = value pairs from field k to end, each name once
    std::map<std::string, double> settings(std::size_t k, std::size_t end) const
    {
        std::map<std::string, double> values;
        for (; k < end; k += 3) {
            const std::string& key = fields[k];
            if (is_separator(key))
                fail(name() + ": unexpected '" + key + "'");
            if (k + 1 >= end || fields[k + 1] != "=")
                fail(name() + ": " + key + " has no value");
            if (k + 2 >= end)
                fail(name() + ": missing value of " + key);
            if (!values.emplace(key, number(k + 2, key)).second)
                fail(name() + ": " + key + " given twice");
        }
        return values;
    }
};

std::vector<std::string> split(const std::string& text)
{
    std::vector<std::string> fields;
    std::string field;
    auto flush = [&] {
        if (!field.empty())
            fields.push_back(std::move(field));
        field.clear();
    };
    for (char c : text) {
        if (std::isspace(static_cast<unsigned char>(c))) {
            flush();
        } else if (c == '(' || c == ')' || c == '=') {
            flush();
            fields.emplace_back(1, c);
        } else {
            field += c;
        }
    }
    flush();
    return fields;
}

// -----------------------------------------------------------------------------
// Source waveforms
// -----------------------------------------------------------------------------

Waveform pwl_waveform(const Card& card, const std::vector<double>& arguments)
{
    if (arguments.empty() || arguments.size() % 2 != 0)
        card.fail(card.name() + ": pwl needs pairs of time and value");
    std::vector<double> times, values;
    for (std::size_t k = 0; k < arguments.size(); k += 2) {
        if (!times.empty() && !(arguments[k] > times.back()))
            card.fail(card.name() + ": pwl times must increase, " + figure(arguments[k]) + " follows " +
                      figure(times.back()));
        times.push_back(arguments[k]);
        values.push_back(arguments[k + 1]);
    }

    // linear between points, held at the first value before and the last after
    return [times, values](const double& time) {
        if (time <= times.front())
            return values.front();
        if (time >= times.back())
            return values.back();
        const auto k = std::size_t(std::upper_bound(times.begin(), times.end(), time) - times.begin());
        return values[k - 1] + (values[k] - values[k - 1]) * (time - times[k - 1]) / (times[k] - times[k - 1]);
    };
}

// ngspice replaces a zero delay or time constant by the time step, so every
// one must be given and positive to avoid reading a different waveform here.
Waveform exp_waveform(const Card& card, const std::vector<double>& arguments)
{
    if (arguments.size() != 6)
        card.fail(card.name() + ": exp needs v1 v2 td1 tau1 td2 tau2");
    const double v1 = arguments[0], v2 = arguments[1];
    const double rise_delay = arguments[2], rise_tau = arguments[3];
    const double fall_delay = arguments[4], fall_tau = arguments[5];
    if (!(rise_delay > 0 && rise_tau > 0 && fall_tau > 0 && fall_delay > rise_delay))
        card.fail(card.name() + ": exp needs 0 < td1 < td2 and positive time constants");

    // v1 until td1, then toward v2 with tau1, and from td2 back toward v1 with tau2
    return [=](const double& time) {
        if (time <= rise_delay)
            return v1;
        double value = v1 + (v2 - v1) * (1 - std::exp(-(time - rise_delay) / rise_tau));
        if (time > fall_delay)
            value += (v1 - v2) * (1 - std::exp(-(time - fall_delay) / fall_tau));
        return value;
    };
}

Waveform pulse_waveform(const Card& card, const std::vector<double>& arguments)
{
    if (arguments.size() != 7)
        card.fail(card.name() + ": pulse needs v1 v2 td tr tf pw per");
    const double v1 = arguments[0], v2 = arguments[1], delay = arguments[2];
    const double rise = arguments[3], fall = arguments[4], width = arguments[5], period = arguments[6];
    if (!(rise > 0 && fall > 0 && width > 0 && period > 0))
        card.fail(card.name() + ": pulse needs positive tr, tf, pw and per");

    // from td on, every per: ramp to v2 in tr, hold pw, ramp to v1 in tf
    return [=](const double& time) {
        double t = time - delay;
        if (t > period)
            t -= period * std::floor(t / period);
        if (t <= 0 || t >= rise + width + fall)
            return v1;
        if (t < rise)
            return v1 + (v2 - v1) * t / rise;
        if (t <= rise + width)
            return v2;
        return v2 + (v1 - v2) * (t - rise - width) / fall;
    };
}

Waveform source_waveform(const Card& card)
{
    const std::string& form = card.field(3, "value");
    if (parse_value(form)) {
        card.no_more(4);
        const double volts = *parse_value(form);
        return [volts](const double&) { return volts; };
    }
    if (form == "dc") {
        const double volts = card.number(4, "dc value");
        card.no_more(5);
        return [volts](const double&) { return volts; };
    }
    if (form == "pwl")
        return pwl_waveform(card, card.arguments(4, "pwl"));
    if (form == "exp")
        return exp_waveform(card, card.arguments(4, "exp"));
    if (form == "pulse")
        return pulse_waveform(card, card.arguments(4, "pulse"));
    card.fail(card.name() + ": '" + form + "' is not a number or a dc, pwl, exp or pulse source");
}

// -----------------------------------------------------------------------------
// Statements
// -----------------------------------------------------------------------------

struct Model {
    Channel channel = Channel::n;
    double kp = 0;
    double vto = 0;
    double lambda = 0;
};

// An element or a source. Nodes are in the order of the card, the bulk left out.
struct Part {
    const Card* card = nullptr;
    char kind = 0;
    std::vector<std::string> nodes;
    double value = 0;
    std::string model;
    double width = 0;
    double length = 0;
    Waveform waveform;
};

struct Initial {
    const Card* card = nullptr;
    std::string node;
    double volts = 0;
};

Model read_model(const Card& card)
{
    const std::string& type = card.field(2, "type");
    Model model;
    if (type == "nmos")
        model.channel = Channel::n;
    else if (type == "pmos")
        model.channel = Channel::p;
    else
        card.fail(".model " + card.field(1, "name") + ": type " + type + " is not nmos or pmos");

    std::size_t first = 3, end = card.fields.size();
    if (first < end && card.fields[first] == "(") {
        if (card.fields.back() != ")")
            card.fail(".model " + card.fields[1] + ": no closing bracket");
        ++first;
        --end;
    }
    const auto settings = card.settings(first, end);
    for (const auto& [key, value] : settings)
        if (key != "level" && key != "kp" && key != "vto" && key != "lambda")
            card.fail(".model " + card.fields[1] + ": parameter " + key + " is not supported");
    for (const char* key : {"level", "kp", "vto", "lambda"})
        if (!settings.count(key))
            card.fail(".model " + card.fields[1] + ": missing " + key);

    if (settings.at("level") != 1)
        card.fail(".model " + card.fields[1] + ": level " + figure(settings.at("level")) + " is not supported");
    model.kp = settings.at("kp");
    model.vto = settings.at("vto");
    model.lambda = settings.at("lambda");
    if (!(model.kp > 0) || model.lambda < 0)
        card.fail(".model " + card.fields[1] + ": kp must be positive and lambda not negative");
    return model;
}

Part read_part(const Card& card)
{
    Part part;
    part.card = &card;
    part.kind = card.name()[0];
    switch (part.kind) {
    case 'r':
    case 'c':
        part.nodes = {card.node(1, "node a"), card.node(2, "node b")};
        part.value = card.number(3, "value");
        card.no_more(4);
        if (part.kind == 'r' && !(part.value > 0))
            card.fail(card.name() + ": resistance " + card.fields[3] + " must be positive");
        break;

    case 'g':
        part.nodes = {card.node(1, "node p"), card.node(2, "node q"), card.node(3, "node c"),
                      card.node(4, "node d")};
        part.value = card.number(5, "value");
        card.no_more(6);
        break;

    case 'm': {
        part.nodes = {card.node(1, "drain"), card.node(2, "gate"), card.node(3, "source")};
        // The bulk is required for ngspice but left unconnected, because the
        // model here has no body effect.
        card.node(4, "bulk");
        part.model = card.field(5, "model");
        if (is_separator(part.model))
            card.fail(card.name() + ": missing model");
        if (part.nodes[0] == part.nodes[2])
            card.fail(card.name() + ": drain and source are both " + part.nodes[0]);
        const auto settings = card.settings(6, card.fields.size());
        for (const auto& [key, value] : settings)
            if (key != "w" && key != "l")
                card.fail(card.name() + ": parameter " + key + " is not supported");
        if (!settings.count("w") || !settings.count("l"))
            card.fail(card.name() + ": missing w or l");
        part.width = settings.at("w");
        part.length = settings.at("l");
        if (!(part.width > 0 && part.length > 0))
            card.fail(card.name() + ": w and l must be positive");
        break;
    }

    case 'v':
        part.nodes = {card.node(1, "node n+")};
        if (card.node(2, "node n-") != "0")
            card.fail(card.name() + ": node n- must be ground, not " + card.fields[2]);
        part.waveform = source_waveform(card);
        break;

    default:
        card.fail(card.name() + ": element letter " + std::string(1, part.kind) + " is not supported");
    }
    return part;
}

std::vector<Initial> read_initial(const Card& card)
{
    std::vector<Initial> initial;
    const auto& fields = card.fields;
    for (std::size_t k = 1; k < fields.size(); k += 6) {
        if (!(k + 5 < fields.size() && fields[k] == "v" && fields[k + 1] == "(" && !is_separator(fields[k + 2]) &&
              fields[k + 3] == ")" && fields[k + 4] == "="))
            card.fail(".ic: expected v(node)=volts at '" + fields[k] + "'");
        const std::string node = fields[k + 2] == "gnd" ? "0" : fields[k + 2];
        initial.push_back({&card, node, card.number(k + 5, "volts of " + node)});
    }
    if (initial.empty())
        card.fail(".ic: no v(node)=volts");
    return initial;
}

}  // namespace

// -----------------------------------------------------------------------------
// Reader
// -----------------------------------------------------------------------------

int Netlist::node(const std::string& name) const
{
    std::string key = lower(name);
    if (key == "gnd")
        key = "0";
    const auto found = nodes.find(key);
    if (found == nodes.end())
        throw Error("netlist " + title + " has no node " + name);
    return found->second;
}

Netlist parse_netlist(const std::string& text, const std::string& source)
{
    Netlist netlist;

    // cards, continuations joined
    std::vector<Card> cards;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (number == 1) {
            netlist.title = line.substr(0, line.find_last_not_of(" \t") + 1);
            continue;
        }
        const std::size_t start = line.find_first_not_of(" \t");
        if (start == std::string::npos || line[start] == '*')
            continue;
        if (line[start] == '+') {
            if (cards.empty())
                throw Error(source + ":" + std::to_string(number) + ": continuation line without a card");
            const auto more = split(lower(line.substr(start + 1)));
            cards.back().fields.insert(cards.back().fields.end(), more.begin(), more.end());
            continue;
        }
        Card card{&source, number, split(lower(line))};
        if (card.name() == ".end") {
            card.no_more(1);
            break;
        }
        cards.push_back(std::move(card));
    }
    if (number == 0)
        throw Error(source + ":1: no title line");

    // statements
    std::vector<Part> parts;
    std::map<std::string, Model> models;
    std::vector<Initial> initial;
    std::set<std::string> names;
    for (const Card& card : cards) {
        const std::string& name = card.name();
        if (name[0] != '.') {
            if (!names.insert(name).second)
                card.fail(name + " defined twice");
            parts.push_back(read_part(card));
        } else if (name == ".model") {
            const std::string& model = card.field(1, "name");
            if (!models.emplace(model, read_model(card)).second)
                card.fail(".model " + model + " defined twice");
        } else if (name == ".ic") {
            const auto more = read_initial(card);
            initial.insert(initial.end(), more.begin(), more.end());
        } else if (name == ".tran") {
            if (netlist.tran_step)
                card.fail("second .tran");
            netlist.tran_step = card.number(1, "tstep");
            netlist.tran_stop = card.number(2, "tstop");
            for (std::size_t k = 3; k < std::min<std::size_t>(card.fields.size(), 5); ++k)
                card.number(k, k == 3 ? "tstart" : "tmax");
            card.no_more(5);
            if (!(*netlist.tran_step > 0 && *netlist.tran_stop > 0))
                card.fail(".tran: tstep and tstop must be positive");
        } else {
            card.fail("card " + name + " is not supported");
        }
    }

    // fixed nodes
    std::map<std::string, Part*> drivers;
    for (Part& part : parts)
        if (part.kind == 'v') {
            const std::string& node = part.nodes[0];
            if (node == "0")
                part.card->fail(part.card->name() + " drives ground");
            const auto [driver, added] = drivers.emplace(node, &part);
            if (!added)
                part.card->fail(part.card->name() + ": node " + node + " is already driven by " +
                                driver->second->card->name() + " on line " +
                                std::to_string(driver->second->card->line));
        }

    // nodes by first appearance
    Circuit<double>& circuit = netlist.circuit;
    netlist.nodes["0"] = circuit.add_fixed("0", [](const double&) { return 0.0; });
    for (const Part& part : parts)
        for (const std::string& node : part.nodes) {
            if (netlist.nodes.count(node))
                continue;
            const auto driver = drivers.find(node);
            netlist.nodes[node] = driver == drivers.end() ? circuit.add_node(node)
                                                          : circuit.add_fixed(node, driver->second->waveform);
        }

    // elements
    for (const Part& part : parts) {
        std::vector<int> at;
        for (const std::string& node : part.nodes)
            at.push_back(netlist.nodes.at(node));
        switch (part.kind) {
        case 'r':
            circuit.emplace<Conductance<double>>(at[0], at[1], 1 / part.value);
            break;
        case 'c':
            circuit.emplace<Capacitor<double>>(at[0], at[1], part.value);
            break;
        case 'g':
            circuit.emplace<Vccs<double>>(at[0], at[1], at[2], at[3], part.value);
            break;
        case 'm': {
            const auto found = models.find(part.model);
            if (found == models.end())
                part.card->fail(part.card->name() + ": model " + part.model + " is not defined");
            const Model& model = found->second;

            // ngspice takes the threshold as the type (+1 n, -1 p) times vto
            const Level1<double> level1{model.kp * part.width / part.length,
                                        model.channel == Channel::n ? model.vto : -model.vto, model.lambda};
            circuit.emplace<Mosfet<double>>(model.channel, at[0], at[1], at[2], level1);
            break;
        }
        default:
            break;
        }
    }

    // initial voltages
    for (const Initial& entry : initial) {
        const auto found = netlist.nodes.find(entry.node);
        if (found == netlist.nodes.end())
            entry.card->fail(".ic: unknown node " + entry.node);
        if (!netlist.initial.emplace(found->second, entry.volts).second)
            entry.card->fail(".ic: node " + entry.node + " given twice");
    }

    circuit.build();
    return netlist;
}

Netlist read_netlist(const std::filesystem::path& file)
{
    return parse_netlist(read_text(file), file.string());
}

}  // namespace isocsm::ita
