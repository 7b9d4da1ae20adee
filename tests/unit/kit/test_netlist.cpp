// =============================================================================
// test_netlist.cpp  Cell netlists, flattening and LEF areas
// =============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "base/files.hpp"
#include "kit/kit.hpp"

using namespace isocsm;
using namespace isocsm::kit;

namespace {

const std::string nand3 = "NAND3xp33_ASAP7_75t_R";

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        lines.push_back(line);
    return lines;
}

// Lines of every .subckt block of the kit file whose name passes the filter
std::vector<std::string> kit_blocks(const std::filesystem::path& path, const std::string& cell)
{
    std::vector<std::string> kept;
    bool inside = false;
    for (const auto& line : lines_of(read_text(path))) {
        if (line.rfind(".subckt ", 0) == 0) {
            std::istringstream words(line);
            std::string keyword, name;
            words >> keyword >> name;
            inside = name == cell || name.rfind("PM_" + cell + "%", 0) == 0;
        }
        if (inside)
            kept.push_back(line);
        if (line.rfind(".ends", 0) == 0)
            inside = false;
    }
    return kept;
}

std::string without_width(const std::string& line)
{
    std::istringstream words(line);
    std::string word, result;
    while (words >> word)
        if (word.rfind("W=", 0) != 0)
            result += (result.empty() ? "" : " ") + word;
    return result;
}

const Device& gated_by(const NetView& view, char type, const std::string& gate)
{
    for (const auto& device : view.devices)
        if (device.type == type && device.gate == gate)
            return device;
    throw Error("no device gated by " + gate);
}

// The terminal of the device that is not the given net
std::string other_end(const Device& device, const std::string& net)
{
    if (device.drain == net)
        return device.source;
    if (device.source == net)
        return device.drain;
    return "";
}

std::string case_text(const std::string& name)
{
    return read_text(std::filesystem::path(ISOCSM_CASES_DIR) / "kit" / name);
}

}  // namespace

// -----------------------------------------------------------------------------
// Cell netlist
// -----------------------------------------------------------------------------

TEST(KitNetlist, Nand3Text)
{
    auto kit = KitPaths::from_environment();
    auto text = cell_netlist(kit, nand3);
    auto kit_lines = kit_blocks(kit.netlist("R"), nand3);
    ASSERT_FALSE(kit_lines.empty());

    // every kit line once, devices edited, nothing else changed
    std::multiset<std::string> expected;
    int devices = 0;
    for (const auto& line : kit_lines) {
        if (!line.empty() && line[0] == 'M') {
            expected.insert("N" + without_width(line));
            ++devices;
        } else {
            expected.insert(line);
        }
    }
    std::multiset<std::string> produced;
    int edited = 0;
    for (const auto& line : lines_of(text)) {
        if (!line.empty() && line[0] == 'N') {
            EXPECT_EQ(line.rfind("NM", 0), 0u) << line;
            EXPECT_EQ(line.find("W="), std::string::npos) << line;
            EXPECT_EQ(line, "N" + without_width(line.substr(1))) << "spacing changed: " << line;
            ++edited;
        }
        if (!line.empty())
            produced.insert(line);
    }
    for (auto at = expected.begin(); at != expected.end();)
        at = at->empty() ? expected.erase(at) : std::next(at);
    EXPECT_EQ(devices, 6);
    EXPECT_EQ(edited, 6);
    EXPECT_EQ(produced, expected);

    // six parasitic subcircuits, each instantiated by the cell
    int parasitics = 0;
    for (const auto& line : lines_of(text))
        if (line.rfind(".subckt PM_" + nand3 + "%", 0) == 0) {
            auto name = line.substr(8, line.find(' ', 8) - 8);
            EXPECT_NE(text.find(" " + name + "\n"), std::string::npos) << name << " is not instantiated";
            ++parasitics;
        }
    EXPECT_EQ(parasitics, 6);
    EXPECT_NE(text.find(".subckt " + nand3 + " VSS VDD A B C Y"), std::string::npos);
}

TEST(KitNetlist, UnknownCellNamesFlavourFile)
{
    auto kit = KitPaths::from_environment();
    std::string message;
    try {
        cell_netlist(kit, "NOCELLxp33_ASAP7_75t_L");
    } catch (const Error& error) {
        message = error.what();
    }
    EXPECT_NE(message.find(kit.netlist("L").string()), std::string::npos) << message.substr(0, 300);
    EXPECT_NE(message.find("NAND3xp33_ASAP7_75t_L"), std::string::npos) << message.substr(0, 300);
    EXPECT_THROW(cell_netlist(kit, "NAND3xp33"), Error);
}

// -----------------------------------------------------------------------------
// Flattening
// -----------------------------------------------------------------------------

TEST(KitFlatten, Nand3Stack)
{
    auto kit = KitPaths::from_environment();
    auto view = flatten(cell_netlist(kit, nand3), nand3);
    EXPECT_EQ(view.ports, (std::vector<std::string>{"VSS", "VDD", "A", "B", "C", "Y"}));
    ASSERT_EQ(view.devices.size(), 6u);

    // resistor-joined nodes
    EXPECT_EQ(view.net_of.at("N_M0_s"), "Y");
    EXPECT_EQ(view.net_of.at("N_M3_s"), "Y");
    EXPECT_EQ(view.net_of.at("N_M0_g"), "A");
    EXPECT_EQ(view.net_of.at("N_M1_d"), view.net_of.at("N_M2_s"));
    EXPECT_EQ(view.net_of.at("N_M0_d"), view.net_of.at("N_M1_s"));

    // pull-down stack Y - NM0(A) - net - NM1(B) - net - NM2(C) - VSS
    const auto& top = gated_by(view, 'n', "A");
    const auto& middle = gated_by(view, 'n', "B");
    const auto& bottom = gated_by(view, 'n', "C");
    EXPECT_EQ(top.name, "NM0");
    EXPECT_EQ(middle.name, "NM1");
    EXPECT_EQ(bottom.name, "NM2");
    auto upper_net = other_end(top, "Y");
    auto lower_net = other_end(middle, upper_net);
    ASSERT_FALSE(upper_net.empty());
    ASSERT_FALSE(lower_net.empty());
    EXPECT_NE(upper_net, lower_net);
    EXPECT_EQ(other_end(bottom, lower_net), "VSS");
    for (const auto& net : {upper_net, lower_net})
        EXPECT_EQ(std::count(view.ports.begin(), view.ports.end(), net), 0) << net;
    EXPECT_EQ(top.nfin, 3);

    // pull-up: three parallel devices from VDD to Y
    for (const auto& gate : {"A", "B", "C"}) {
        const auto& device = gated_by(view, 'p', gate);
        EXPECT_EQ(other_end(device, "VDD"), "Y") << device.name;
        EXPECT_EQ(device.bulk, "VDD");
    }
}

TEST(KitFlatten, CaseNetlist)
{
    auto view = flatten(case_text("two_stack.sp"), "TWO");
    EXPECT_EQ(view.net_of.at("N_M0_d"), "Y");
    EXPECT_EQ(view.net_of.at("N_Y_1"), "Y");
    EXPECT_EQ(view.net_of.at("N_M1_d"), "N_M0_s");
    EXPECT_EQ(view.members.at("Y"), (std::vector<std::string>{"N_M0_d", "N_Y_1", "Y"}));
    const auto& top = gated_by(view, 'n', "A");
    EXPECT_EQ(top.drain, "Y");
    EXPECT_EQ(top.source, "N_M0_s");
    EXPECT_EQ(gated_by(view, 'n', "B").drain, "N_M0_s");
    EXPECT_EQ(view.device_source_node.at("NM0"), "N_M0_s");
    EXPECT_EQ(view.device_drain_node.at("NM1"), "N_M1_d");

    EXPECT_THROW(flatten(case_text("no_nfin.sp"), "TWO"), Error);
    EXPECT_THROW(flatten(case_text("inductor.sp"), "TWO"), Error);
    EXPECT_THROW(flatten(case_text("two_stack.sp"), "THREE"), Error);
}

// -----------------------------------------------------------------------------
// Area
// -----------------------------------------------------------------------------

TEST(KitLayout, Nand3Area)
{
    auto kit = KitPaths::from_environment();

    // SIZE 0.27 BY 0.27 in the R and L LEF files
    EXPECT_DOUBLE_EQ(cell_area(kit, nand3), 0.27 * 0.27);
    EXPECT_DOUBLE_EQ(cell_area(kit, "NAND3xp33_ASAP7_75t_L"), 0.27 * 0.27);
    EXPECT_THROW(cell_area(kit, "NOCELLxp33_ASAP7_75t_R"), Error);
}
