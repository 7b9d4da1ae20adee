// =============================================================================
// kit.hpp  ASAP7 kit files, cell netlists and the flattened net view
// =============================================================================
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace isocsm::kit {

// -----------------------------------------------------------------------------
// Kit locations
// -----------------------------------------------------------------------------

// A missing variable or file is an Error naming the variable and the path.
struct KitPaths {
    std::filesystem::path pdk_root;   // $PDK_ROOT
    std::filesystem::path flow_home;  // $FLOW_HOME

    static KitPaths from_environment();

    std::filesystem::path netlist(const std::string& flavour) const;  // asap7/netlist/asap7sc7p5t_28_R.sp
    std::filesystem::path model_card(const std::string& process) const;  // asap7/models/ngspice/7nm_TT.pm
    std::filesystem::path osdi() const;                                 // asap7/models/osdi/bsimcmg.osdi
    std::filesystem::path nldm_folder() const;                          // platforms/asap7/lib/NLDM
    std::filesystem::path lef(const std::string& flavour) const;        // platforms/asap7/lef/asap7sc7p5t_28_R_1x_*.lef
};

// "R", "L" or "SL" from a name such as NAND3xp33_ASAP7_75t_SL
std::string flavour_of(const std::string& cell);

// "RVT", "LVT" or "SLVT", the token of the kit's Liberty file names
std::string threshold_token(const std::string& flavour);

// -----------------------------------------------------------------------------
// Netlists
// -----------------------------------------------------------------------------

// The cell's .subckt with every PM_ subcircuit it instantiates, with the two
// edits that ngspice needs for BSIM-CMG through OSDI: device names gain a
// leading N and W= is dropped. No other line changes.
std::string cell_netlist(const KitPaths& kit, const std::string& cell);

struct Port {
    std::string name;
};

struct Device {
    std::string name;     // as edited, e.g. NM0
    char type = 'n';      // 'n' or 'p', from the model name
    std::string model;    // nmos_rvt
    std::string drain, gate, source, bulk;  // merged net names
    int nfin = 0;
};

// Flattened cell: every resistor-joined node merged into one net. A net whose
// merged set holds a port takes the port's name; other nets take the
// alphabetically first raw node name. Capacitors are dropped.
struct NetView {
    std::string cell;
    std::vector<std::string> ports;                  // in .subckt order
    std::vector<Device> devices;                     // in netlist order
    std::map<std::string, std::string> net_of;       // raw flattened node -> merged net
    std::map<std::string, std::vector<std::string>> members;  // merged net -> raw nodes, sorted

    // Raw node of the cell's own .subckt level (no instance prefix) that is
    // the drain or source terminal of the named device, for forcing sources.
    std::map<std::string, std::string> device_drain_node, device_source_node;
};

NetView flatten(const std::string& netlist_text, const std::string& cell);

// -----------------------------------------------------------------------------
// Layout
// -----------------------------------------------------------------------------

// SIZE width BY height of the cell's MACRO in the flavour's LEF, in um^2
double cell_area(const KitPaths& kit, const std::string& cell);

}  // namespace isocsm::kit
