// =============================================================================
// setup.cpp  Cell, corner and kit files shared by every deck
// =============================================================================
#include "csm/setup.hpp"

#include <cstdio>

#include "base/error.hpp"
#include "base/files.hpp"

namespace isocsm::csm {

// -----------------------------------------------------------------------------
// Capacitance grid
// -----------------------------------------------------------------------------

std::size_t CapacitanceGrid::points(std::size_t dimensions) const
{
    if (dimensions == 2)
        return two;
    if (dimensions == 3)
        return three;
    if (dimensions == 4)
        return four;
    throw Error("no capacitance grid for " + std::to_string(dimensions) + " axes");
}

CapacitanceGrid parse_capacitance_grid(const std::string& text)
{
    std::vector<std::size_t> counts;
    std::size_t start = 0;
    while (start <= text.size()) {
        auto end = text.find(',', start);
        if (end == std::string::npos)
            end = text.size();
        auto field = text.substr(start, end - start);
        if (field.empty() || field.find_first_not_of("0123456789") != std::string::npos || field.size() > 3)
            throw Error("capacitance grid '" + text + "': '" + field + "' is not a point count");
        counts.push_back(std::stoul(field));
        start = end + 1;
    }
    if (counts.size() != 3)
        throw Error("capacitance grid '" + text + "' needs three counts, for two, three and four axes");
    for (auto count : counts)
        if (count < 2)
            throw Error("capacitance grid '" + text + "': an axis needs at least two points");
    return {counts[0], counts[1], counts[2]};
}

std::string capacitance_grid_text(const CapacitanceGrid& grid)
{
    return std::to_string(grid.two) + "," + std::to_string(grid.three) + "," + std::to_string(grid.four);
}

// -----------------------------------------------------------------------------
// Setup
// -----------------------------------------------------------------------------

Setup make_setup(const kit::KitPaths& kit, const std::string& cell, const std::string& corner,
                 const std::string& process, double vdd, double temp,
                 const std::filesystem::path& build_root, const spice::RunOptions& run)
{
    Setup setup;
    setup.kit = kit;
    setup.cell = cell;
    setup.corner = corner;
    setup.process = process;
    setup.vdd = vdd;
    setup.temp = temp;
    setup.run = run;

    std::string netlist = kit::cell_netlist(kit, cell);
    setup.ports = kit::flatten(netlist, cell).ports;
    setup.netlist_file = build_root / "netlists" / (cell + ".sp");
    std::filesystem::create_directories(setup.netlist_file.parent_path());
    if (!std::filesystem::exists(setup.netlist_file) || read_text(setup.netlist_file) != netlist)
        write_text(setup.netlist_file, netlist);
    return setup;
}

std::map<std::string, std::string> deck_values(const Setup& setup)
{
    std::string ports;
    for (const auto& port : setup.ports)
        ports += (ports.empty() ? "" : " ") + port;
    return {
        {"cell", setup.cell},
        {"corner", setup.corner},
        {"temp", spice_number(setup.temp)},
        {"vdd", spice_number(setup.vdd)},
        {"ports", ports},
    };
}

std::vector<spice::Link> deck_links(const Setup& setup)
{
    return {
        {"model.pm", setup.kit.model_card(setup.process)},
        {"cell.sp", setup.netlist_file},
        {"bsimcmg.osdi", setup.kit.osdi()},
    };
}

std::string spice_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

}  // namespace isocsm::csm
