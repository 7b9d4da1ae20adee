// =============================================================================
// test_netlist.cpp  SPICE subset reader of the solver
// =============================================================================
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include "base/error.hpp"
#include "ita/circuit.hpp"
#include "ita/level1.hpp"
#include "ita/netlist.hpp"

using namespace isocsm::ita;
using isocsm::Error;

namespace {

std::filesystem::path case_file(const std::string& name)
{
    return std::filesystem::path(ISOCSM_CASES_DIR) / "ita" / name;
}

// Message of the Error that reading the deck throws, empty when it throws none
std::string error_of(const std::string& text)
{
    try {
        parse_netlist(text, "deck.sp");
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

// Voltage of a fixed node at a time
double volts_at(const Netlist& netlist, const std::string& node, double time)
{
    std::vector<double> v(netlist.circuit.size(), 0.0);
    netlist.circuit.apply_fixed(v.data(), time);
    return v[netlist.node(node)];
}

// Row of one element at one node, every partial kept
Row<double> stamp(const Netlist& netlist, std::size_t element, int node, const std::vector<double>& v,
                  const std::vector<double>& vn, double h)
{
    Row<double> row;
    row.resize(netlist.circuit.size());
    row.start(node, true);
    netlist.circuit.elements().at(element)->stamp(row, v.data(), vn.data(), h);
    return row;
}

template <class Kind>
int count_of(const Netlist& netlist)
{
    int count = 0;
    for (const auto& element : netlist.circuit.elements())
        count += dynamic_cast<const Kind*>(element.get()) != nullptr;
    return count;
}

const std::string models = ".model nch nmos level=1 kp=200u vto=0.5 lambda=0.05\n"
                           ".model pch pmos (level=1 kp=100u vto=-0.4 lambda=0.1)\n";

}  // namespace

// -----------------------------------------------------------------------------
// Elements
// -----------------------------------------------------------------------------

TEST(Netlist, EveryElementKindStamps)
{
    const auto netlist = parse_netlist("small deck\n"
                                       "* comment\n"
                                       "\n"
                                       "R1 A b 2k\n"
                                       "C1 b GND 3p\n"
                                       "G1 a 0 b 0\n"
                                       "+ 4m\n"
                                       "M1 b a 0 0 nch W=2u L=0.5u\n"
                                       "V1 a 0 DC 1.2\n" +
                                           models + ".end\n" + "this line is never read\n",
                                       "deck.sp");
    EXPECT_EQ(netlist.title, "small deck");
    ASSERT_EQ(netlist.circuit.elements().size(), 4u);
    const int a = netlist.node("a"), b = netlist.node("B");
    EXPECT_EQ(netlist.node("gnd"), 0);
    EXPECT_EQ(a, 1);
    EXPECT_EQ(b, 2);
    EXPECT_TRUE(netlist.circuit.fixed(a));
    EXPECT_FALSE(netlist.circuit.fixed(b));
    EXPECT_EQ(netlist.circuit.unknown(), std::vector<int>{b});

    const std::vector<double> v{0.0, 1.2, 0.3};
    const std::vector<double> vn{0.0, 1.2, 0.1};
    const double h = 1e-12;

    // R: 1/2k from b to a
    auto row = stamp(netlist, 0, b, v, vn, h);
    EXPECT_DOUBLE_EQ(row.residual, (0.3 - 1.2) / 2e3);
    EXPECT_DOUBLE_EQ(row.partial(b), 1 / 2e3);
    EXPECT_DOUBLE_EQ(row.partial(a), -1 / 2e3);

    // C: 3p to ground
    row = stamp(netlist, 1, b, v, vn, h);
    EXPECT_DOUBLE_EQ(row.residual, 3e-12 * (0.3 - 0.1) / h);
    EXPECT_DOUBLE_EQ(row.diagonal, 3e-12 / h);

    // G: 4m v(b) leaves a and enters ground
    row = stamp(netlist, 2, a, v, vn, h);
    EXPECT_DOUBLE_EQ(row.residual, 4e-3 * 0.3);
    EXPECT_DOUBLE_EQ(row.partial(b), 4e-3);

    // M: n device in its linear region, k = 200u 2u / 0.5u
    row = stamp(netlist, 3, b, v, vn, h);
    const double k = 200e-6 * 2 / 0.5;
    const auto expected = level1_current(Channel::n, Level1<double>{k, 0.5, 0.05}, 0.3, 1.2, 0.0);
    EXPECT_DOUBLE_EQ(row.residual, expected.current);
    EXPECT_DOUBLE_EQ(row.partial(b), expected.gd);
    EXPECT_DOUBLE_EQ(row.partial(a), expected.gg);
}

TEST(Netlist, MosfetTakesKFromKpWidthAndLength)
{
    const auto netlist =
        parse_netlist("k\n" + models + "vg g 0 1.5\nvd d 0 1.0\nm1 d g s 0 nch w=3u l=0.25u\nrs s 0 1\n", "deck.sp");
    const int d = netlist.node("d"), g = netlist.node("g"), s = netlist.node("s");
    std::vector<double> v(netlist.circuit.size(), 0.0);
    v[d] = 1.0;
    v[g] = 1.5;
    const auto row = stamp(netlist, 0, s, v, v, 1e-12);

    // saturation, current into s is -k/2 (1.5 - 0.5)^2 (1 + 0.05)
    const double k = 200e-6 * 3 / 0.25;
    EXPECT_NEAR(row.residual, -k / 2 * 1.0 * 1.05, 1e-18);
}

TEST(Netlist, PmosThresholdIsMinusVto)
{
    // source at 1 V, gate at 0.5 V: vgs = -0.5 against a threshold of -0.4
    const auto netlist = parse_netlist("p\n" + models + "vs s 0 1\nvg g 0 0.5\nmp d g s s pch w=1u l=1u\nrd d 0 1\n",
                                       "deck.sp");
    const int d = netlist.node("d"), g = netlist.node("g"), s = netlist.node("s");
    std::vector<double> v(netlist.circuit.size(), 0.0);
    v[s] = 1.0;
    v[g] = 0.5;
    const auto row = stamp(netlist, 0, d, v, v, 1e-12);

    // saturation (|vds| 1 > overdrive 0.1), current leaves s and enters d
    EXPECT_NEAR(row.residual, -100e-6 / 2 * 0.1 * 0.1 * (1 + 0.1 * 1.0), 1e-18);
    const auto expected = level1_current(Channel::p, Level1<double>{100e-6, 0.4, 0.1}, 0.0, 0.5, 1.0);
    EXPECT_DOUBLE_EQ(row.residual, expected.current);

    // a p model with a positive vto conducts at vgs = 0, as in ngspice
    const auto depletion = parse_netlist(
        "p\n.model dep pmos level=1 kp=100u vto=0.3 lambda=0\nvs s 0 1\nmp d s s s dep w=1u l=1u\nrd d 0 1\n",
        "deck.sp");
    std::vector<double> w(depletion.circuit.size(), 0.0);
    w[depletion.node("s")] = 1.0;
    const auto on = stamp(depletion, 0, depletion.node("d"), w, w, 1e-12);
    EXPECT_NEAR(on.residual, -100e-6 / 2 * 0.3 * 0.3, 1e-18);
}

TEST(Netlist, ModelAfterUse)
{
    const auto netlist = parse_netlist("late model\n"
                                       "vd d 0 1\n"
                                       "m1 d d 0 0 late w=1u l=1u\n"
                                       ".model late nmos(level=1 kp=50u vto=0.2 lambda=0)\n",
                                       "deck.sp");
    EXPECT_EQ(count_of<Mosfet<double>>(netlist), 1);
}

// -----------------------------------------------------------------------------
// Numbers and sources
// -----------------------------------------------------------------------------

TEST(Netlist, ScaleSuffixes)
{
    const auto netlist = parse_netlist("suffixes\n"
                                       "v1 a 0 10f\n"
                                       "v2 b 0 2meg\n"
                                       "v3 c 0 2MEG\n"
                                       "v4 d 0 3m\n"
                                       "v5 e 0 1.5K\n"
                                       "v6 f 0 -4u\n"
                                       "v7 g 0 5n\n"
                                       "v8 h 0 6p\n"
                                       "v9 i 0 7g\n"
                                       "v10 j 0 8T\n"
                                       "v11 k 0 2.5e-3k\n"
                                       "v12 l 0 .5\n"
                                       "v13 m 0 +1E2\n"
                                       "v14 n 0 200u\n",
                                       "deck.sp");
    const std::pair<const char*, double> expected[] = {
        {"a", 10e-15}, {"b", 2e6},  {"c", 2e6},    {"d", 3e-3}, {"e", 1500}, {"f", -4e-6}, {"g", 5e-9},
        {"h", 6e-12},  {"i", 7e9},  {"j", 8e12},   {"k", 2.5},  {"l", 0.5},  {"m", 100},   {"n", 200e-6},
    };
    for (const auto& [node, value] : expected)
        EXPECT_EQ(volts_at(netlist, node, 0), value) << node;
}

TEST(Netlist, DcSourceForms)
{
    const auto netlist = parse_netlist("dc\nv1 a 0 dc 0.7\nV2 b 0 DC -1\nv3 c 0 0.25\n", "deck.sp");
    EXPECT_EQ(volts_at(netlist, "a", 1e-9), 0.7);
    EXPECT_EQ(volts_at(netlist, "b", 1e-9), -1.0);
    EXPECT_EQ(volts_at(netlist, "c", 1e-9), 0.25);
}

TEST(Netlist, PwlSource)
{
    const auto netlist = parse_netlist("pwl\nv1 a 0 PWL(10n 0 20n 1 40n 3)\nv2 b 0 pwl 0 1\n", "deck.sp");
    EXPECT_EQ(volts_at(netlist, "a", 0), 0.0);
    EXPECT_EQ(volts_at(netlist, "a", 5e-9), 0.0);
    EXPECT_NEAR(volts_at(netlist, "a", 15e-9), 0.5, 1e-12);
    EXPECT_NEAR(volts_at(netlist, "a", 20e-9), 1.0, 1e-12);
    EXPECT_NEAR(volts_at(netlist, "a", 30e-9), 2.0, 1e-12);
    EXPECT_EQ(volts_at(netlist, "a", 40e-9), 3.0);
    EXPECT_EQ(volts_at(netlist, "a", 50e-9), 3.0);
    EXPECT_EQ(volts_at(netlist, "b", 1.0), 1.0);
}

TEST(Netlist, ExpSource)
{
    const auto netlist = parse_netlist("exp\nv1 a 0 exp(0 1 10n 5n 30n 10n)\n", "deck.sp");
    EXPECT_EQ(volts_at(netlist, "a", 5e-9), 0.0);
    EXPECT_EQ(volts_at(netlist, "a", 10e-9), 0.0);

    // rising phase, two time constants after td1
    EXPECT_NEAR(volts_at(netlist, "a", 20e-9), 1 - std::exp(-2.0), 1e-12);

    // falling phase, 40n: six rise and one fall time constants
    EXPECT_NEAR(volts_at(netlist, "a", 40e-9), std::exp(-1.0) - std::exp(-6.0), 1e-12);
}

TEST(Netlist, PulseSource)
{
    // td 10n, tr 2n, tf 4n, pw 20n, per 50n
    const auto netlist = parse_netlist("pulse\nv1 a 0 pulse (0 1 10n 2n 4n 20n 50n)\n", "deck.sp");
    EXPECT_EQ(volts_at(netlist, "a", 5e-9), 0.0);
    EXPECT_NEAR(volts_at(netlist, "a", 11e-9), 0.5, 1e-12);
    EXPECT_NEAR(volts_at(netlist, "a", 20e-9), 1.0, 1e-12);
    EXPECT_NEAR(volts_at(netlist, "a", 33e-9), 0.75, 1e-12);
    EXPECT_NEAR(volts_at(netlist, "a", 40e-9), 0.0, 1e-12);

    // second period from 60n
    EXPECT_NEAR(volts_at(netlist, "a", 61e-9), 0.5, 1e-12);
    EXPECT_NEAR(volts_at(netlist, "a", 80e-9), 1.0, 1e-12);
    EXPECT_NEAR(volts_at(netlist, "a", 83e-9), 0.75, 1e-12);
    EXPECT_NEAR(volts_at(netlist, "a", 100e-9), 0.0, 1e-12);
}

TEST(Netlist, InitialAndTran)
{
    const auto netlist = parse_netlist("ic\nr1 a 0 1\nc1 b a 1p\n.ic v(a)=0.5 V(B) = -0.25\n.tran 1p 600p 0 2p\n",
                                       "deck.sp");
    EXPECT_EQ(netlist.initial.size(), 2u);
    EXPECT_EQ(netlist.initial.at(netlist.node("a")), 0.5);
    EXPECT_EQ(netlist.initial.at(netlist.node("b")), -0.25);
    EXPECT_EQ(netlist.tran_step, 1e-12);
    EXPECT_EQ(netlist.tran_stop, 600e-12);
    EXPECT_TRUE(netlist.circuit.built());
}

// -----------------------------------------------------------------------------
// Case files
// -----------------------------------------------------------------------------

TEST(Netlist, Chain4Case)
{
    const auto netlist = read_netlist(case_file("chain4.sp"));
    EXPECT_EQ(netlist.title.substr(0, 1), "*");
    const char* names[] = {"0", "vdd", "in", "out1", "out2", "out3", "out4"};
    ASSERT_EQ(netlist.nodes.size(), 7u);
    for (int k = 0; k < 7; ++k)
        EXPECT_EQ(netlist.node(names[k]), k) << names[k];
    EXPECT_EQ(netlist.circuit.fixed_nodes(), (std::vector<int>{0, 1, 2}));

    // n and p device, load and gate-drain capacitance a stage
    EXPECT_EQ(netlist.circuit.elements().size(), 16u);
    EXPECT_EQ(count_of<Mosfet<double>>(netlist), 8);
    EXPECT_EQ(count_of<Capacitor<double>>(netlist), 8);

    EXPECT_EQ(volts_at(netlist, "vdd", 0), 1.8);
    EXPECT_EQ(volts_at(netlist, "in", 100e-12), 0.0);
    EXPECT_NEAR(volts_at(netlist, "in", 125e-12), 0.9, 1e-12);
    EXPECT_EQ(volts_at(netlist, "in", 150e-12), 1.8);
    EXPECT_EQ(netlist.initial.at(netlist.node("out1")), 1.8);
    EXPECT_EQ(netlist.initial.at(netlist.node("out4")), 0.0);
}

TEST(Netlist, OtherCases)
{
    const auto chain8 = read_netlist(case_file("chain8.sp"));
    EXPECT_EQ(chain8.circuit.elements().size(), 32u);
    EXPECT_EQ(chain8.node("out8"), 10);

    const auto crosstalk = read_netlist(case_file("crosstalk.sp"));
    EXPECT_EQ(crosstalk.node("quiet"), 5);
    EXPECT_EQ(crosstalk.node("victim"), 6);
    EXPECT_TRUE(crosstalk.circuit.fixed(5));
    EXPECT_EQ(crosstalk.circuit.elements().size(), 12u);

    const auto gyrator = read_netlist(case_file("gyrator.sp"));
    EXPECT_EQ(gyrator.node("a"), 1);
    EXPECT_EQ(gyrator.node("b"), 2);
    EXPECT_EQ(count_of<Vccs<double>>(gyrator), 2);
    EXPECT_EQ(gyrator.initial, (std::map<int, double>{{1, 1.0}, {2, 0.0}}));

    // every node of a random network starts from its .ic
    std::vector<std::string> files{"rc_seed62.sp"};
    for (int k = 1; k <= 20; ++k)
        files.push_back("rc_seed63_" + std::string(k < 10 ? "0" : "") + std::to_string(k) + ".sp");
    for (const auto& name : files) {
        const auto rc = read_netlist(case_file(name));
        const std::size_t nodes = rc.circuit.unknown().size();
        EXPECT_EQ(rc.initial.size(), nodes) << name;
        EXPECT_EQ(rc.circuit.elements().size(), 6 * nodes) << name;
        EXPECT_EQ(rc.tran_step, rc.tran_stop) << name;
    }
    EXPECT_EQ(read_netlist(case_file("rc_seed62.sp")).tran_step, 0.3);
}

// -----------------------------------------------------------------------------
// Failures
// -----------------------------------------------------------------------------

// Each failing deck names the file and the line of the offending card

TEST(NetlistFailure, UnknownElementLetter)
{
    const auto message = error_of("t\nr1 a 0 1\nl1 a 0 1n\n");
    EXPECT_NE(message.find("deck.sp:3:"), std::string::npos) << message;
}

TEST(NetlistFailure, UnknownDotCard)
{
    const auto message = error_of("t\nr1 a 0 1\n\n.op\n");
    EXPECT_NE(message.find("deck.sp:4:"), std::string::npos) << message;
    EXPECT_NE(message.find(".op"), std::string::npos) << message;
}

TEST(NetlistFailure, MissingField)
{
    const auto message = error_of("t\n* comment\nr1 a 0\n");
    EXPECT_NE(message.find("deck.sp:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("missing"), std::string::npos) << message;
}

TEST(NetlistFailure, GarbledNumber)
{
    const auto message = error_of("t\nvdd vdd 0 1.8x\n");
    EXPECT_NE(message.find("deck.sp:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("1.8x"), std::string::npos) << message;
}

TEST(NetlistFailure, MissingModel)
{
    const auto message = error_of("t\n" + models + "vd d 0 1\nm1 d d 0 0 nfet w=1u l=1u\n");
    EXPECT_NE(message.find("deck.sp:5:"), std::string::npos) << message;
    EXPECT_NE(message.find("nfet"), std::string::npos) << message;
}

TEST(NetlistFailure, ModelParameterNotSupported)
{
    const auto message = error_of("t\n.model nch nmos level=1 kp=200u vto=0.5 lambda=0.05\n+ gamma=0.4\n");
    EXPECT_NE(message.find("deck.sp:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("gamma"), std::string::npos) << message;
}

TEST(NetlistFailure, LevelOtherThanOne)
{
    const auto message = error_of("t\n.model nch nmos level=3 kp=200u vto=0.5 lambda=0.05\n");
    EXPECT_NE(message.find("deck.sp:2:"), std::string::npos) << message;
    EXPECT_NE(message.find("level 3"), std::string::npos) << message;
}

TEST(NetlistFailure, MissingKp)
{
    const auto message = error_of("t\n\n.model nch nmos (level=1 vto=0.5 lambda=0.05)\n");
    EXPECT_NE(message.find("deck.sp:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("kp"), std::string::npos) << message;
}

TEST(NetlistFailure, SourceNotToGround)
{
    const auto message = error_of("t\nr1 a b 1\nv1 a b 1\n");
    EXPECT_NE(message.find("deck.sp:3:"), std::string::npos) << message;
}

TEST(NetlistFailure, TwoSourcesOnOneNode)
{
    const auto message = error_of("t\nv1 a 0 1\nr1 a 0 1\nv2 A 0 2\n");
    EXPECT_NE(message.find("deck.sp:4:"), std::string::npos) << message;
}

TEST(NetlistFailure, PwlTimesNotIncreasing)
{
    const auto message = error_of("t\nv1 a 0 pwl(0 0 2n 1\n+ 2n 0)\n");
    EXPECT_NE(message.find("deck.sp:2:"), std::string::npos) << message;
}

TEST(NetlistFailure, InitialOnUnknownNode)
{
    const auto message = error_of("t\nr1 a 0 1\n.ic v(a)=0 v(z)=1\n");
    EXPECT_NE(message.find("deck.sp:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("z"), std::string::npos) << message;
}

TEST(NetlistFailure, ZeroOhms)
{
    const auto message = error_of("t\nr1 a 0 0\n");
    EXPECT_NE(message.find("deck.sp:2:"), std::string::npos) << message;
}
