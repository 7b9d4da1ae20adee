// =============================================================================
// logic.cpp  Truth table, function, unateness and side states from ngspice
// =============================================================================
#include "csm/logic.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <sstream>

#include "base/error.hpp"

namespace isocsm::csm {

namespace {

// -----------------------------------------------------------------------------
// Sum of products
// -----------------------------------------------------------------------------

// A product term: bits where care is set must equal value
struct Implicant {
    std::uint32_t value = 0;
    std::uint32_t care = 0;

    bool covers(std::uint32_t vector) const { return (vector & care) == value; }
    bool operator==(const Implicant& other) const { return value == other.value && care == other.care; }
    bool operator<(const Implicant& other) const
    {
        return care != other.care ? care < other.care : value < other.value;
    }
};

int popcount(std::uint32_t bits)
{
    int count = 0;
    for (; bits; bits &= bits - 1)
        ++count;
    return count;
}

std::vector<Implicant> prime_implicants(const std::vector<int>& truth, std::size_t inputs)
{
    std::uint32_t all = inputs == 0 ? 0 : (std::uint32_t(1) << inputs) - 1;
    std::vector<Implicant> current;
    for (std::uint32_t vector = 0; vector < truth.size(); ++vector)
        if (truth[vector])
            current.push_back({vector, all});

    std::vector<Implicant> primes;
    while (!current.empty()) {
        std::vector<bool> merged(current.size(), false);
        std::vector<Implicant> next;
        for (std::size_t i = 0; i < current.size(); ++i) {
            for (std::size_t j = i + 1; j < current.size(); ++j) {
                if (current[i].care != current[j].care)
                    continue;
                std::uint32_t difference = current[i].value ^ current[j].value;
                if (popcount(difference) != 1)
                    continue;
                merged[i] = merged[j] = true;
                Implicant joined{current[i].value & ~difference, current[i].care & ~difference};
                if (std::find(next.begin(), next.end(), joined) == next.end())
                    next.push_back(joined);
            }
        }
        for (std::size_t i = 0; i < current.size(); ++i)
            if (!merged[i] && std::find(primes.begin(), primes.end(), current[i]) == primes.end())
                primes.push_back(current[i]);
        current = std::move(next);
    }
    std::sort(primes.begin(), primes.end());
    return primes;
}

// Smallest set of primes that covers every true vector, fewest literals on a tie
std::vector<Implicant> minimal_cover(const std::vector<Implicant>& primes, const std::vector<int>& truth)
{
    std::vector<std::uint32_t> minterms;
    for (std::uint32_t vector = 0; vector < truth.size(); ++vector)
        if (truth[vector])
            minterms.push_back(vector);

    auto covers_all = [&](const std::vector<std::size_t>& chosen) {
        for (auto minterm : minterms) {
            bool covered = false;
            for (auto index : chosen)
                covered = covered || primes[index].covers(minterm);
            if (!covered)
                return false;
        }
        return true;
    };
    auto literals = [&](const std::vector<std::size_t>& chosen) {
        int count = 0;
        for (auto index : chosen)
            count += popcount(primes[index].care);
        return count;
    };

    // Exhaustive over subsets of growing size; cells have few primes
    if (primes.size() <= 20) {
        for (std::size_t size = 1; size <= primes.size(); ++size) {
            std::vector<std::size_t> best;
            std::vector<bool> pick(primes.size(), false);
            std::fill(pick.begin(), pick.begin() + size, true);
            do {
                std::vector<std::size_t> chosen;
                for (std::size_t i = 0; i < pick.size(); ++i)
                    if (pick[i])
                        chosen.push_back(i);
                if (covers_all(chosen) && (best.empty() || literals(chosen) < literals(best)))
                    best = chosen;
            } while (std::prev_permutation(pick.begin(), pick.end()));
            if (!best.empty()) {
                std::vector<Implicant> cover;
                for (auto index : best)
                    cover.push_back(primes[index]);
                return cover;
            }
        }
        throw Error("no cover of the truth table by its prime implicants");
    }

    // Greedy beyond that: most uncovered minterms first
    std::vector<Implicant> cover;
    std::vector<std::uint32_t> open = minterms;
    while (!open.empty()) {
        std::size_t best = 0, best_count = 0;
        for (std::size_t i = 0; i < primes.size(); ++i) {
            std::size_t count = std::count_if(open.begin(), open.end(),
                                              [&](std::uint32_t minterm) { return primes[i].covers(minterm); });
            if (count > best_count)
                best = i, best_count = count;
        }
        cover.push_back(primes[best]);
        open.erase(std::remove_if(open.begin(), open.end(),
                                  [&](std::uint32_t minterm) { return primes[best].covers(minterm); }),
                   open.end());
    }
    return cover;
}

std::string sum_of_products(const std::vector<std::string>& inputs, const std::vector<int>& truth)
{
    std::size_t n = inputs.size();
    if (std::none_of(truth.begin(), truth.end(), [](int level) { return level != 0; }))
        return "0";
    if (std::all_of(truth.begin(), truth.end(), [](int level) { return level != 0; }))
        return "1";

    auto cover = minimal_cover(prime_implicants(truth, n), truth);

    // Products in input order, a true literal ahead of its complement ahead of none
    auto ranks = [&](const Implicant& term) {
        std::vector<int> rank;
        for (std::size_t i = 0; i < n; ++i) {
            std::uint32_t bit = std::uint32_t(1) << (n - 1 - i);
            rank.push_back(!(term.care & bit) ? 2 : (term.value & bit) ? 0 : 1);
        }
        return rank;
    };
    std::sort(cover.begin(), cover.end(),
              [&](const Implicant& a, const Implicant& b) { return ranks(a) < ranks(b); });

    std::vector<std::string> products;
    for (const auto& term : cover) {
        std::string product;
        for (std::size_t i = 0; i < n; ++i) {
            std::uint32_t bit = std::uint32_t(1) << (n - 1 - i);
            if (!(term.care & bit))
                continue;
            product += (product.empty() ? "" : " * ") + std::string(term.value & bit ? "" : "!") + inputs[i];
        }
        products.push_back(product);
    }

    if (products.size() == 1 && popcount(cover.front().care) == 1)
        return products.front();
    std::string function;
    for (const auto& product : products)
        function += (function.empty() ? "(" : " + (") + product + ")";
    return function;
}

// -----------------------------------------------------------------------------
// Liberty expressions
// -----------------------------------------------------------------------------

// Precedence from tight to loose: ! and ', ^, AND (& * space), OR (+ |)
class ExpressionParser {
public:
    ExpressionParser(const std::string& text, const std::map<std::string, int>& levels)
        : text_(text), levels_(levels)
    {
    }

    bool parse()
    {
        skip();
        if (at_end())
            fail("empty expression");
        bool value = parse_or();
        skip();
        if (!at_end())
            fail(std::string("unexpected '") + text_[position_] + "'");
        return value;
    }

private:
    bool parse_or()
    {
        bool value = parse_and();
        while (true) {
            skip();
            if (at_end() || (peek() != '+' && peek() != '|'))
                return value;
            ++position_;
            bool right = parse_and();
            value = value || right;
        }
    }

    bool parse_and()
    {
        bool value = parse_xor();
        while (true) {
            skip();
            if (at_end())
                return value;
            char c = peek();
            if (c == '&' || c == '*')
                ++position_;
            else if (!starts_operand(c))
                return value;
            bool right = parse_xor();
            value = value && right;
        }
    }

    bool parse_xor()
    {
        bool value = parse_unary();
        while (true) {
            skip();
            if (at_end() || peek() != '^')
                return value;
            ++position_;
            bool right = parse_unary();
            value = value != right;
        }
    }

    bool parse_unary()
    {
        skip();
        if (at_end())
            fail("operand missing at the end");
        if (peek() == '!') {
            ++position_;
            return !parse_unary();
        }
        bool value = parse_primary();
        while (true) {
            skip();
            if (at_end() || peek() != '\'')
                return value;
            ++position_;
            value = !value;
        }
    }

    bool parse_primary()
    {
        char c = peek();
        if (c == '(') {
            ++position_;
            bool value = parse_or();
            skip();
            if (at_end() || peek() != ')')
                fail("')' missing");
            ++position_;
            return value;
        }
        if (!is_name_char(c))
            fail(std::string("operand expected, found '") + c + "'");

        std::size_t start = position_;
        while (!at_end() && is_name_char(peek()))
            ++position_;
        std::string name = text_.substr(start, position_ - start);
        if (name == "0" || name == "1")
            return name == "1";
        if (std::isdigit(static_cast<unsigned char>(name.front())))
            fail("'" + name + "' is neither a pin nor 0 or 1");
        auto level = levels_.find(name);
        if (level == levels_.end())
            fail("no level for pin '" + name + "'");
        if (level->second != 0 && level->second != 1)
            fail("level of '" + name + "' is " + std::to_string(level->second) + ", not 0 or 1");
        return level->second == 1;
    }

    static bool is_name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }
    static bool starts_operand(char c) { return c == '!' || c == '(' || is_name_char(c); }

    void skip()
    {
        while (!at_end() && std::isspace(static_cast<unsigned char>(peek())))
            ++position_;
    }
    bool at_end() const { return position_ >= text_.size(); }
    char peek() const { return text_[position_]; }

    [[noreturn]] void fail(const std::string& reason) const
    {
        throw Error("Liberty function \"" + text_ + "\": " + reason + " at column " + std::to_string(position_ + 1));
    }

    const std::string& text_;
    const std::map<std::string, int>& levels_;
    std::size_t position_ = 0;
};

// -----------------------------------------------------------------------------
// Deck text
// -----------------------------------------------------------------------------

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string vector_text(const std::vector<std::string>& inputs, std::size_t vector)
{
    std::string text;
    std::size_t n = inputs.size();
    for (std::size_t i = 0; i < n; ++i)
        text += (text.empty() ? "" : " ") + inputs[i] + "=" + std::to_string((vector >> (n - 1 - i)) & 1);
    return text;
}

// Power-up transient of the truth table
constexpr double logic_slot     = 500e-12;  // s a vector
constexpr double logic_ramp     = 20e-12;   // s, supply and input edges
constexpr double logic_max_step = 1e-12;    // s
constexpr double logic_settle   = 0.01;     // of VDD over the second half of a slot

std::string volts(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f V", value);
    return text;
}

}  // namespace

// -----------------------------------------------------------------------------
// Truth tables
// -----------------------------------------------------------------------------

Logic logic_from_truth(const std::vector<std::string>& inputs, const std::string& output,
                       const std::vector<int>& truth)
{
    std::size_t n = inputs.size();
    if (output.empty())
        throw Error("truth table without an output name");
    if (n > 16)
        throw Error("truth table of " + output + " has " + std::to_string(n) + " inputs, more than 16");
    for (std::size_t i = 0; i < n; ++i) {
        if (inputs[i].empty() || inputs[i] == output)
            throw Error("truth table of " + output + ": input name '" + inputs[i] + "' is empty or the output");
        if (std::find(inputs.begin(), inputs.begin() + i, inputs[i]) != inputs.begin() + i)
            throw Error("truth table of " + output + ": input " + inputs[i] + " given twice");
    }
    std::size_t count = std::size_t(1) << n;
    if (truth.size() != count)
        throw Error("truth table of " + output + " has " + std::to_string(truth.size()) + " entries, expected "
                    + std::to_string(count));
    for (std::size_t vector = 0; vector < count; ++vector)
        if (truth[vector] != 0 && truth[vector] != 1)
            throw Error("truth table of " + output + ": level " + std::to_string(truth[vector]) + " at "
                        + vector_text(inputs, vector));

    Logic logic;
    logic.inputs = inputs;
    logic.output = output;
    logic.truth = truth;
    logic.function = sum_of_products(inputs, truth);

    // arcs and side states
    for (std::size_t i = 0; i < n; ++i) {
        Arc arc;
        arc.input = inputs[i];
        std::size_t bit = std::size_t(1) << (n - 1 - i);
        bool rises = false, falls = false;
        for (std::size_t low = 0; low < count; ++low) {
            if (low & bit)
                continue;
            std::size_t high = low | bit;
            if (truth[low] == truth[high])
                continue;
            SideState state;
            for (std::size_t j = 0; j < n; ++j)
                if (j != i)
                    state.levels[inputs[j]] = static_cast<int>((low >> (n - 1 - j)) & 1);
            state.positive = truth[high] == 1;
            (state.positive ? rises : falls) = true;
            arc.states.push_back(state);
        }
        if (arc.states.empty())
            throw Error("output " + output + " never changes with input " + inputs[i]);
        std::sort(arc.states.begin(), arc.states.end(),
                  [](const SideState& a, const SideState& b) { return a.levels < b.levels; });
        arc.sense = rises && falls ? "non_unate" : rises ? "positive_unate" : "negative_unate";
        logic.arcs.push_back(arc);
    }
    return logic;
}

std::string when_of(const SideState& state)
{
    std::string text;
    for (const auto& [name, level] : state.levels)
        text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + name;
    return text;
}

std::string sdf_cond_of(const SideState& state)
{
    std::string text;
    for (const auto& [name, level] : state.levels)
        text += (text.empty() ? "" : " && ") + name + (level ? " == 1'b1" : " == 1'b0");
    return text;
}

int rail_level(double voltage, double vdd)
{
    double margin = 0.1 * vdd;
    if (!std::isfinite(voltage) || !(vdd > 0))
        return -1;
    if (std::fabs(voltage) <= margin)
        return 0;
    if (std::fabs(voltage - vdd) <= margin)
        return 1;
    return -1;
}

bool evaluate_function(const std::string& liberty_function, const std::map<std::string, int>& levels)
{
    return ExpressionParser(liberty_function, levels).parse();
}

// -----------------------------------------------------------------------------
// ngspice
// -----------------------------------------------------------------------------

Logic derive_logic(const Setup& setup, const std::string& output)
{
    std::string where = setup.cell + " at " + setup.corner;
    auto has_port = [&](const std::string& name) {
        return std::find(setup.ports.begin(), setup.ports.end(), name) != setup.ports.end();
    };
    for (const std::string& port : {std::string("VDD"), std::string("VSS"), output})
        if (!has_port(port))
            throw Error(where + ": no port " + port);
    if (!(setup.vdd > 0))
        throw Error(where + ": supply " + spice_number(setup.vdd) + " V is not positive");

    std::vector<std::string> inputs;
    for (const auto& port : setup.ports)
        if (port != "VDD" && port != "VSS" && port != output)
            inputs.push_back(port);
    std::size_t n = inputs.size();
    if (n == 0 || n > 10)
        throw Error(where + ": " + std::to_string(n) + " inputs, expected 1 to 10");
    std::size_t count = std::size_t(1) << n;

    // one slot a vector: ramp to its levels, then hold
    std::string sources, probes = "v(" + output + ")";
    for (std::size_t i = 0; i < n; ++i) {
        std::string wave = "0 0";
        for (std::size_t vector = 0; vector < count; ++vector) {
            double level = ((vector >> (n - 1 - i)) & 1) ? setup.vdd : 0.0;
            double start = vector * logic_slot;
            wave += " " + spice_number(start + logic_ramp) + " " + spice_number(level);
            wave += " " + spice_number(start + logic_slot) + " " + spice_number(level);
        }
        sources += "vin_" + lower(inputs[i]) + " " + inputs[i] + " 0 pwl(" + wave + ")\n";
        probes += " v(" + inputs[i] + ")";
    }
    sources.pop_back();
    auto values = deck_values(setup);
    values["sources"] = sources;
    values["ramp"] = spice_number(logic_ramp);
    values["sample"] = spice_number(logic_slot / 2);
    values["stop"] = spice_number(count * logic_slot);
    values["max_step"] = spice_number(logic_max_step);
    values["probes"] = probes;

    spice::Deck deck;
    deck.title = "logic_tran " + setup.cell + " " + setup.corner;
    deck.text = spice::render_file("logic_tran.sp", values);
    deck.links = deck_links(setup);
    deck.result_file = "result.txt";
    deck.rows = 2 * count + 1;
    deck.columns = n + 2;
    auto result = spice::run(deck, setup.run);
    std::string log = result.log.string();

    // a vector is read at the end of its slot and must have settled since its middle
    std::vector<int> truth(count);
    for (std::size_t row = 0; row < result.rows.size(); ++row)
        if (std::fabs(result.rows[row][0] - row * logic_slot / 2) > 1e-3 * logic_slot)
            throw Error(where + ": row " + std::to_string(row) + " of " + log + " is at "
                        + spice_number(result.rows[row][0]) + " s");
    for (std::size_t vector = 0; vector < count; ++vector) {
        const auto& middle = result.rows[2 * vector + 1];
        const auto& end = result.rows[2 * vector + 2];
        for (std::size_t i = 0; i < n; ++i) {
            double expected = ((vector >> (n - 1 - i)) & 1) ? setup.vdd : 0.0;
            double applied = end[2 + i];
            if (std::fabs(applied - expected) > 1e-6)
                throw Error(where + ": input " + inputs[i] + " at " + volts(applied) + " for "
                            + vector_text(inputs, vector) + ", log " + log);
        }
        if (std::fabs(end[1] - middle[1]) > logic_settle * setup.vdd)
            throw Error(where + ": output " + output + " moved from " + volts(middle[1]) + " to " + volts(end[1])
                        + " over the second half of the slot of " + vector_text(inputs, vector) + ", log " + log);
        truth[vector] = rail_level(end[1], setup.vdd);
        if (truth[vector] < 0)
            throw Error(where + ": output " + output + " at " + volts(end[1]) + " for " + vector_text(inputs, vector)
                        + " is not within 10% of VDD of a rail, log " + log);
    }
    return logic_from_truth(inputs, output, truth);
}

}  // namespace isocsm::csm
