// =============================================================================
// kit.cpp  ASAP7 kit files, cell netlists and the flattened net view
// =============================================================================
#include "kit/kit.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <numeric>
#include <sstream>

#include "base/error.hpp"
#include "base/files.hpp"

namespace isocsm::kit {

namespace {

std::string lower(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::filesystem::path existing(const std::filesystem::path& path, const char* variable)
{
    if (!std::filesystem::exists(path))
        throw Error(std::string("kit file missing: ") + path.string() + " (from $" + variable + ")");
    return path;
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> words;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// -----------------------------------------------------------------------------
// Subcircuit blocks
// -----------------------------------------------------------------------------

struct Block {
    std::string name;
    std::vector<std::string> lines;    // as in the file, continuations kept
    std::vector<std::string> logical;  // continuations joined
};

bool starts_with_nocase(const std::string& line, const std::string& head)
{
    return line.size() >= head.size() && lower(line.substr(0, head.size())) == head;
}

// Every .subckt ... .ends block of a SPICE text, keyed by name
std::vector<Block> read_blocks(const std::string& text, const std::string& source)
{
    std::vector<Block> blocks;
    std::istringstream stream(text);
    std::string line;
    Block* open = nullptr;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (starts_with_nocase(line, ".subckt")) {
            if (open)
                throw Error(source + ":" + std::to_string(number) + ": .subckt inside " + open->name);
            auto words = split(line);
            if (words.size() < 2)
                throw Error(source + ":" + std::to_string(number) + ": .subckt without a name");
            blocks.push_back(Block{words[1], {}, {}});
            open = &blocks.back();
        }
        if (!open)
            continue;
        open->lines.push_back(line);
        if (!line.empty() && line[0] == '+') {
            if (open->logical.empty())
                throw Error(source + ":" + std::to_string(number) + ": continuation without a line");
            open->logical.back() += " " + line.substr(1);
        } else {
            open->logical.push_back(line);
        }
        if (starts_with_nocase(line, ".ends"))
            open = nullptr;
    }
    if (open)
        throw Error(source + ": .subckt " + open->name + " has no .ends");
    return blocks;
}

const Block* find_block(const std::vector<Block>& blocks, const std::string& name)
{
    for (const auto& block : blocks)
        if (lower(block.name) == lower(name))
            return &block;
    return nullptr;
}

// Subcircuit name of an X instance line
std::string instance_target(const std::string& line)
{
    std::string target;
    for (const auto& word : split(line)) {
        if (word.find('=') != std::string::npos)
            break;
        target = word;
    }
    return target;
}

// Every W= parameter removed, other text kept as it is
std::string drop_width(const std::string& line)
{
    std::string edited;
    std::size_t at = 0;
    while (at < line.size()) {
        auto start = line.find_first_not_of(" \t", at);
        edited += line.substr(at, start == std::string::npos ? std::string::npos : start - at);
        if (start == std::string::npos)
            break;
        auto end = line.find_first_of(" \t", start);
        auto word = line.substr(start, end == std::string::npos ? std::string::npos : end - start);
        if (lower(word).rfind("w=", 0) == 0) {
            // the space before the parameter goes with it
            auto kept = edited.find_last_not_of(" \t");
            edited.erase(kept == std::string::npos ? 0 : kept + 1);
        } else {
            edited += word;
        }
        at = end == std::string::npos ? line.size() : end;
    }
    return edited;
}

bool is_device(const std::string& line)
{
    return !line.empty() && (line[0] == 'M' || line[0] == 'm');
}

bool is_comment(const std::string& line)
{
    return line.empty() || line[0] == '*';
}

}  // namespace

// -----------------------------------------------------------------------------
// Kit locations
// -----------------------------------------------------------------------------

KitPaths KitPaths::from_environment()
{
    KitPaths paths;
    for (const char* variable : {"PDK_ROOT", "FLOW_HOME"}) {
        const char* value = std::getenv(variable);
        if (!value || !*value)
            throw Error(std::string("$") + variable + " is not set, so the ASAP7 kit cannot be found");
        if (std::string(variable) == "PDK_ROOT")
            paths.pdk_root = value;
        else
            paths.flow_home = value;
    }
    existing(paths.pdk_root / "asap7", "PDK_ROOT");
    existing(paths.flow_home / "platforms" / "asap7", "FLOW_HOME");
    return paths;
}

std::filesystem::path KitPaths::netlist(const std::string& flavour) const
{
    return existing(pdk_root / "asap7" / "netlist" / ("asap7sc7p5t_28_" + flavour + ".sp"), "PDK_ROOT");
}

std::filesystem::path KitPaths::model_card(const std::string& process) const
{
    std::string upper;
    for (char c : process)
        upper += static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return existing(pdk_root / "asap7" / "models" / "ngspice" / ("7nm_" + upper + ".pm"), "PDK_ROOT");
}

std::filesystem::path KitPaths::osdi() const
{
    return existing(pdk_root / "asap7" / "models" / "osdi" / "bsimcmg.osdi", "PDK_ROOT");
}

std::filesystem::path KitPaths::nldm_folder() const
{
    return existing(flow_home / "platforms" / "asap7" / "lib" / "NLDM", "FLOW_HOME");
}

std::filesystem::path KitPaths::lef(const std::string& flavour) const
{
    auto folder = existing(flow_home / "platforms" / "asap7" / "lef", "FLOW_HOME");
    auto prefix = "asap7sc7p5t_28_" + flavour + "_1x_";
    std::vector<std::filesystem::path> matches;
    for (const auto& entry : std::filesystem::directory_iterator(folder)) {
        auto name = entry.path().filename().string();
        if (name.rfind(prefix, 0) == 0 && entry.path().extension() == ".lef")
            matches.push_back(entry.path());
    }
    if (matches.empty())
        throw Error("kit file missing: " + (folder / (prefix + "*.lef")).string() + " (from $FLOW_HOME)");
    std::sort(matches.begin(), matches.end());
    return matches.front();
}

std::string flavour_of(const std::string& cell)
{
    auto at = cell.rfind('_');
    auto flavour = at == std::string::npos ? std::string() : cell.substr(at + 1);
    if (flavour != "R" && flavour != "L" && flavour != "SL")
        throw Error("cell " + cell + " has no R, L or SL flavour suffix");
    return flavour;
}

std::string threshold_token(const std::string& flavour)
{
    if (flavour == "R")  return "RVT";
    if (flavour == "L")  return "LVT";
    if (flavour == "SL") return "SLVT";
    throw Error("unknown flavour '" + flavour + "' (expected R, L or SL)");
}

// -----------------------------------------------------------------------------
// Netlists
// -----------------------------------------------------------------------------

std::string cell_netlist(const KitPaths& kit, const std::string& cell)
{
    auto path = kit.netlist(flavour_of(cell));
    auto blocks = read_blocks(read_text(path), path.string());

    const auto* top = find_block(blocks, cell);
    if (!top) {
        std::string cells;
        for (const auto& block : blocks)
            if (block.name.rfind("PM_", 0) != 0)
                cells += " " + block.name;
        throw Error("cell " + cell + " not found in " + path.string() + ", which holds:" + cells);
    }

    // parasitic subcircuits in order of first use
    std::vector<const Block*> parasitics;
    for (const auto& line : top->logical) {
        if (line.empty() || std::tolower(static_cast<unsigned char>(line[0])) != 'x')
            continue;
        auto target = instance_target(line);
        if (target.rfind("PM_", 0) != 0)
            continue;
        const auto* block = find_block(blocks, target);
        if (!block)
            throw Error(path.string() + ": " + cell + " instantiates " + target + ", which is not defined");
        if (std::find(parasitics.begin(), parasitics.end(), block) == parasitics.end())
            parasitics.push_back(block);
    }

    std::string text;
    for (const auto* block : parasitics) {
        for (const auto& line : block->lines)
            text += line + "\n";
        text += "\n";
    }
    bool device = false;
    for (const auto& line : top->lines) {
        bool continued = !line.empty() && line[0] == '+';
        device = is_device(line) || (device && continued);
        if (is_device(line))
            text += "N" + drop_width(line) + "\n";
        else if (device)
            text += drop_width(line) + "\n";
        else
            text += line + "\n";
    }
    return text;
}

NetView flatten(const std::string& netlist_text, const std::string& cell)
{
    auto blocks = read_blocks(netlist_text, cell + " netlist");
    const auto* top = find_block(blocks, cell);
    if (!top)
        throw Error("cell " + cell + " not found in its netlist text");

    NetView view;
    view.cell = cell;
    auto header = split(top->logical.front());
    view.ports.assign(header.begin() + 2, header.end());

    // node spelling and union-find, keyed case-insensitively as ngspice does
    std::map<std::string, std::string> spelling;
    std::map<std::string, std::string> parent;
    for (const auto& port : view.ports)
        spelling[lower(port)] = port;
    auto add = [&](const std::string& node) {
        auto key = lower(node);
        spelling.emplace(key, node);
        parent.emplace(key, key);
        return key;
    };
    std::function<std::string(const std::string&)> root = [&](const std::string& key) {
        auto& up = parent.at(key);
        if (up != key)
            up = root(up);
        return up;
    };
    auto join = [&](const std::string& a, const std::string& b) {
        auto ra = root(add(a));
        auto rb = root(add(b));
        if (ra != rb)
            parent[ra] = rb;
    };

    struct Raw {
        Device device;
        std::string drain, gate, source, bulk;
    };
    std::vector<Raw> raws;

    // expand one subcircuit; the top level keeps its own node names
    std::function<void(const Block&, const std::map<std::string, std::string>&, const std::string&)> expand;
    expand = [&](const Block& block, const std::map<std::string, std::string>& binding, const std::string& prefix) {
        auto resolve = [&](const std::string& node) {
            if (node == "0")
                return std::string("0");
            auto found = binding.find(lower(node));
            return found != binding.end() ? found->second : prefix + node;
        };
        for (std::size_t i = 1; i < block.logical.size(); ++i) {
            const auto& line = block.logical[i];
            if (is_comment(line) || line[0] == '.' || line[0] == '$')
                continue;
            auto words = split(line);
            char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(line[0])));
            auto where = block.name + ": '" + line.substr(0, 60) + "'";
            if (kind == 'r') {
                if (words.size() < 4)
                    throw Error(where + ": resistor needs two nodes and a value");
                join(resolve(words[1]), resolve(words[2]));
            } else if (kind == 'c') {
                if (words.size() < 4)
                    throw Error(where + ": capacitor needs two nodes and a value");
                add(resolve(words[1]));
                add(resolve(words[2]));
            } else if (kind == 'm' || kind == 'n') {
                if (words.size() < 6)
                    throw Error(where + ": device needs four nodes and a model");
                Raw raw;
                raw.device.name = words[0];
                raw.device.model = words[5];
                auto model = lower(words[5]);
                if (model.rfind("nmos", 0) == 0)
                    raw.device.type = 'n';
                else if (model.rfind("pmos", 0) == 0)
                    raw.device.type = 'p';
                else
                    throw Error(where + ": model " + words[5] + " is neither nmos nor pmos");
                for (std::size_t w = 6; w < words.size(); ++w)
                    if (lower(words[w]).rfind("nfin=", 0) == 0)
                        raw.device.nfin = std::stoi(words[w].substr(5));
                if (raw.device.nfin <= 0)
                    throw Error(where + ": device has no nfin");
                raw.drain = resolve(words[1]);
                raw.gate = resolve(words[2]);
                raw.source = resolve(words[3]);
                raw.bulk = resolve(words[4]);
                for (const auto* node : {&raw.drain, &raw.gate, &raw.source, &raw.bulk})
                    add(*node);
                if (prefix.empty()) {
                    view.device_drain_node[raw.device.name] = words[1];
                    view.device_source_node[raw.device.name] = words[3];
                }
                raws.push_back(raw);
            } else if (kind == 'x') {
                std::vector<std::string> nodes;
                for (std::size_t w = 1; w < words.size() && words[w].find('=') == std::string::npos; ++w)
                    nodes.push_back(words[w]);
                if (nodes.empty())
                    throw Error(where + ": instance without a subcircuit");
                auto target = nodes.back();
                nodes.pop_back();
                const auto* child = find_block(blocks, target);
                if (!child)
                    throw Error(where + ": subcircuit " + target + " is not in the netlist");
                auto formal = split(child->logical.front());
                if (formal.size() - 2 != nodes.size())
                    throw Error(where + ": " + std::to_string(nodes.size()) + " nodes for " + target + " with " +
                                std::to_string(formal.size() - 2) + " ports");
                std::map<std::string, std::string> inner;
                for (std::size_t p = 0; p < nodes.size(); ++p)
                    inner[lower(formal[p + 2])] = resolve(nodes[p]);
                expand(*child, inner, prefix + words[0] + ".");
            } else {
                throw Error(where + ": element type '" + std::string(1, line[0]) + "' cannot be flattened");
            }
        }
    };
    std::map<std::string, std::string> top_binding;
    for (const auto& port : view.ports) {
        add(port);
        top_binding[lower(port)] = port;
    }
    expand(*top, top_binding, "");

    // net names: a port wins, else the first raw name in order
    std::map<std::string, std::vector<std::string>> groups;
    for (const auto& [key, unused] : parent)
        groups[root(key)].push_back(spelling.at(key));
    std::map<std::string, std::string> name_of_root;
    for (auto& [key, members] : groups) {
        std::sort(members.begin(), members.end());
        std::string name;
        for (const auto& port : view.ports)
            if (name.empty() && root(lower(port)) == key)
                name = port;
        if (name.empty())
            name = members.front();
        name_of_root[key] = name;
        view.members[name] = members;
        for (const auto& member : members)
            view.net_of[member] = name;
    }

    for (auto& raw : raws) {
        auto net = [&](const std::string& node) { return name_of_root.at(root(lower(node))); };
        raw.device.drain = net(raw.drain);
        raw.device.gate = net(raw.gate);
        raw.device.source = net(raw.source);
        raw.device.bulk = net(raw.bulk);
        view.devices.push_back(raw.device);
    }
    return view;
}

// -----------------------------------------------------------------------------
// Layout
// -----------------------------------------------------------------------------

double cell_area(const KitPaths& kit, const std::string& cell)
{
    auto path = kit.lef(flavour_of(cell));
    std::ifstream in(path);
    if (!in)
        throw Error("cannot read " + path.string());
    std::string line;
    bool inside = false;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto words = split(line);
        if (words.size() >= 2 && words[0] == "MACRO")
            inside = words[1] == cell;
        if (inside && words.size() >= 4 && words[0] == "SIZE" && words[2] == "BY") {
            try {
                return std::stod(words[1]) * std::stod(words[3]);
            } catch (const std::exception&) {
                throw Error(path.string() + ":" + std::to_string(number) + ": SIZE is not numeric");
            }
        }
    }
    throw Error(path.string() + ": no MACRO " + cell + " with a SIZE");
}

}  // namespace isocsm::kit
