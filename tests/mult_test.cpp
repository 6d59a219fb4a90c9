// wudel mult: our multipliers are correct after Yosys maps them onto a library
// we wrote; the Yosys + OpenSTA flow runs with no warning; the 4x4 deck has the mapped netlist's
// instances; the vector search sensitises the path OpenSTA reports.
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <random>
#include <regex>
#include <sstream>

#include "TestPaths.h"
#include "wudel/char/CellData.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LibertyWriter.h"
#include "wudel/mult/GateNetlist.h"
#include "wudel/mult/MultFlow.h"
#include "wudel/mult/MultPathCheck.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

const Corner kCorner{"tt", 25.0, 1.80};
const std::vector<double> kSlews{0.01, 0.05, 0.2};
const std::vector<double> kLoads{0.0005, 0.004, 0.03};

NldmTable table(double base, double perSlew, double perLoad) {
  NldmTable t;
  t.index1 = kSlews;
  t.index2 = kLoads;
  for (double s : kSlews) {
    std::vector<TablePoint> row;
    for (double c : kLoads) row.push_back({base + perSlew * s + perLoad * c, ""});
    t.values.push_back(row);
  }
  return t;
}

ArcTables arc(const std::string& cell, const std::string& from, const std::string& to, const std::string& sense,
              const std::string& when, double base) {
  ArcTables a;
  a.arc.cell = cell;
  a.arc.relatedPin = from;
  a.arc.pin = to;
  a.arc.timingSense = sense;
  a.arc.when = when;
  a.tables["cell_rise"] = table(base * 1.3, 0.2, 5.0);
  a.tables["cell_fall"] = table(base, 0.15, 4.0);
  a.tables["rise_transition"] = table(base * 1.5, 0.1, 8.0);
  a.tables["fall_transition"] = table(base * 1.2, 0.08, 6.0);
  a.power["rise_power"] = table(1e-3 * base, 1e-4, 0.5);
  a.power["fall_power"] = table(1e-3 * base, 1e-4, -0.5);
  return a;
}

CellData cell(const std::string& name, const std::vector<std::string>& inputs, const std::string& out,
              const std::string& function, double area) {
  CellData c;
  c.cell = "sky130_fd_sc_hd__" + name;
  c.corner = kCorner;
  c.functions = {{c.cell, out, function}};
  for (size_t i = 0; i < inputs.size(); ++i) c.pinCaps.push_back({inputs[i], 0.0017, 0.0016, ""});
  c.leakage.push_back({"", 0.0021, ""});
  c.cellLeakage = 0.0021;
  c.area = area;
  return c;
}

// The CI set's cells (inv_1, nand2_1, nand3_2, xor2_1, a21oi_2, buf_8) with made-up tables.
std::string writeTestLibrary(const std::string& dir) {
  std::vector<CellData> cells;
  auto inv = cell("inv_1", {"A"}, "Y", "!A", 3.75);
  inv.arcs.push_back(arc(inv.cell, "A", "Y", "negative_unate", "", 0.03));
  cells.push_back(inv);
  auto nand2 = cell("nand2_1", {"A", "B"}, "Y", "(!A) | (!B)", 3.75);
  for (std::string p : {"A", "B"}) nand2.arcs.push_back(arc(nand2.cell, p, "Y", "negative_unate", "", 0.04));
  cells.push_back(nand2);
  auto nand3 = cell("nand3_2", {"A", "B", "C"}, "Y", "(!A) | (!B) | (!C)", 10.0);
  for (std::string p : {"A", "B", "C"}) nand3.arcs.push_back(arc(nand3.cell, p, "Y", "negative_unate", "", 0.05));
  cells.push_back(nand3);
  auto xor2 = cell("xor2_1", {"A", "B"}, "X", "(A&!B) | (!A&B)", 8.76);
  xor2.arcs.push_back(arc(xor2.cell, "A", "X", "positive_unate", "!B", 0.08));
  xor2.arcs.push_back(arc(xor2.cell, "A", "X", "negative_unate", "B", 0.09));
  xor2.arcs.push_back(arc(xor2.cell, "B", "X", "positive_unate", "!A", 0.08));
  xor2.arcs.push_back(arc(xor2.cell, "B", "X", "negative_unate", "A", 0.09));
  cells.push_back(xor2);
  auto a21oi = cell("a21oi_2", {"A1", "A2", "B1"}, "Y", "(!A1&!B1) | (!A2&!B1)", 8.76);
  for (std::string p : {"A1", "A2", "B1"}) a21oi.arcs.push_back(arc(a21oi.cell, p, "Y", "negative_unate", "", 0.06));
  cells.push_back(a21oi);
  // abc's mapper fails (status B) on a library without a buffer.
  auto buf8 = cell("buf_8", {"A"}, "X", "(A)", 15.0);
  buf8.arcs.push_back(arc(buf8.cell, "A", "X", "positive_unate", "", 0.05));
  cells.push_back(buf8);
  fs::create_directories(dir);
  std::string path = dir + "/six.lib";
  writeFileAtomic(path, writeLibrary(readLibertyHeader(test::kit().shippedLiberty("tt_025C_1v80")), kCorner, cells, "six"));
  return path;
}

// Yosys runs once for the whole file: ~1 s per design.
struct Mapped {
  std::string dir, lib, net4, net16;
  MultMapResult map4, map16;
};
const Mapped& mapped() {
  static Mapped m = [] {
    Mapped x;
    x.dir = (fs::temp_directory_path() / ("wudel-mult-" + std::to_string(::getpid()))).string();
    x.lib = writeTestLibrary(x.dir);
    x.net4 = x.dir + "/mult4.v";
    x.net16 = x.dir + "/mult16.v";
    x.map4 = yosysMapMult(x.lib, "mult4", x.net4, x.dir + "/work");
    x.map16 = yosysMapMult(x.lib, "mult16", x.net16, x.dir + "/work");
    return x;
  }();
  return m;
}

std::map<std::string, bool> operands(const GateNetlist& n, unsigned long a, unsigned long b, int bits) {
  std::map<std::string, bool> in;
  for (int i = 0; i < bits; ++i) {
    in["a[" + std::to_string(i) + "]"] = (a >> i) & 1;
    in["b[" + std::to_string(i) + "]"] = (b >> i) & 1;
  }
  EXPECT_EQ(in.size(), n.inputs.size());
  return in;
}

unsigned long product(const std::map<std::string, bool>& v, int bits) {
  unsigned long p = 0;
  for (int i = 0; i < 2 * bits; ++i) p |= static_cast<unsigned long>(v.at("p[" + std::to_string(i) + "]")) << i;
  return p;
}

}  // namespace

TEST(Mult, YosysMapsBothMultipliersWithNoWarning) {
  auto& m = mapped();
  EXPECT_TRUE(m.map4.mapped) << m.map4.output;
  EXPECT_TRUE(m.map16.mapped) << m.map16.output;
  EXPECT_TRUE(m.map4.problems.empty());
  EXPECT_GT(m.map16.cellCount, 10 * m.map4.cellCount);   // N^2 growth: 16x as many partial products
}

TEST(Mult, Mapped4x4IsCorrectOnEveryInput) {
  auto& m = mapped();
  ASSERT_TRUE(m.map4.mapped);
  auto nl = GateNetlist::readFile(m.net4);
  auto fn = CellFunctions::fromLiberty(m.lib);
  GateEvaluator ev(nl, fn);
  EXPECT_EQ(nl.instances.size(), static_cast<size_t>(m.map4.cellCount));
  for (unsigned a = 0; a < 16; ++a)
    for (unsigned b = 0; b < 16; ++b) ASSERT_EQ(product(ev.eval(operands(nl, a, b, 4)), 4), a * b) << a << " x " << b;
}

TEST(Mult, Mapped16x16IsCorrectOnRandomInputs) {
  auto& m = mapped();
  ASSERT_TRUE(m.map16.mapped);
  auto nl = GateNetlist::readFile(m.net16);
  auto fn = CellFunctions::fromLiberty(m.lib);
  GateEvaluator ev(nl, fn);
  std::mt19937 rng(7);
  std::vector<std::pair<unsigned long, unsigned long>> cases = {{0xffff, 0xffff}, {0, 0xffff}, {0x8000, 0x8000}};
  for (int i = 0; i < 200; ++i) cases.push_back({rng() & 0xffff, rng() & 0xffff});
  for (auto [a, b] : cases) ASSERT_EQ(product(ev.eval(operands(nl, a, b, 16)), 16), a * b) << a << " x " << b;
}

TEST(Mult, OpenStaTimesAndEstimatesTheMultiplierWithNoWarning) {
  auto& m = mapped();
  ASSERT_TRUE(m.map16.mapped);
  auto r = staMult(m.lib, m.net16, "mult16", 0.05, 0.004, 1.25, 0.1, m.dir + "/work");
  EXPECT_TRUE(r.clean()) << r.output;
  ASSERT_TRUE(r.critical && r.period && r.total && r.leakage && r.internal && r.switching);
  EXPECT_GT(*r.critical, 0);
  EXPECT_NEAR(*r.period, 1.25 * *r.critical, 1e-6 * *r.critical);
  EXPECT_GT(*r.internal, 0);
  EXPECT_GT(*r.switching, 0);
  EXPECT_GT(*r.leakage, 0);
  ASSERT_GE(r.path.size(), 4u);
  EXPECT_TRUE(std::regex_match(r.path.front().pin, std::regex("[ab]\\[[0-9]+\\]"))) << r.path.front().pin;
  EXPECT_TRUE(std::regex_match(r.path.back().pin, std::regex("p\\[[0-9]+\\]"))) << r.path.back().pin;
  EXPECT_DOUBLE_EQ(r.path.back().arrival, *r.critical);
  // Arrivals never decrease along the path.
  for (size_t i = 1; i < r.path.size(); ++i) EXPECT_GE(r.path[i].arrival, r.path[i - 1].arrival);
}

TEST(Mult, VectorSensitisesTheStaPathAndStaTimesItsEdges) {
  auto& m = mapped();
  ASSERT_TRUE(m.map4.mapped);
  auto nl = GateNetlist::readFile(m.net4);
  auto fn = CellFunctions::fromLiberty(m.lib);
  GateEvaluator ev(nl, fn);
  auto sta = staMult(m.lib, m.net4, "mult4", 0.05, 0.004, 1.0, 0.1, m.dir + "/work", 50);
  ASSERT_TRUE(sta.clean()) << sta.output;
  ASSERT_GT(sta.paths.size(), 1u);
  EXPECT_EQ(sta.path.size(), sta.paths.front().size());
  // Worst first.
  for (size_t k = 1; k < sta.paths.size(); ++k) EXPECT_LE(sta.paths[k].back().arrival, sta.paths[k - 1].back().arrival);
  auto sp = sensitiseWorst(nl, ev, sta.paths);
  ASSERT_TRUE(sp.found) << sp.reason;
  auto& chosen = sta.paths.at(sp.rank - 1);
  // Re-simulate the chosen vector: the output follows the input edge as onRise says.
  auto in = sp.side;
  in[sp.input] = false;
  auto v0 = ev.eval(in);
  in[sp.input] = true;
  auto v1 = ev.eval(in);
  EXPECT_NE(v0.at(sp.output), v1.at(sp.output));
  EXPECT_EQ(v1.at(sp.output), sp.onRise.back().rise);
  EXPECT_EQ(sp.onRise.size(), chosen.size() / 2 + 1);
  // OpenSTA times exactly that path with those edges; it is no later than the worst path.
  double a = staPathArrival(m.lib, m.net4, "mult4", 0.05, 0.004, sp.onRise, m.dir + "/work");
  EXPECT_GT(a, 0);
  EXPECT_LE(a, *sta.critical * (1 + 1e-9));
  // Path-based it is never later than graph-based, whose slews are the worst over every arc.
  auto t = staPathTiming(m.lib, m.net4, "mult4", 0.05, 0.004, sp.onRise, sp.stageInputs, m.dir + "/work");
  EXPECT_NEAR(t.graphBased, a, 1e-9);
  EXPECT_GT(t.pathBased, 0);
  EXPECT_LE(t.pathBased, t.graphBased + 1e-9);
}

TEST(Mult, SensitiseHoldsANandSideInputHigh) {
  // y = !(a & b) through one nand2: the edge at a passes only with b = 1.
  auto nl = GateNetlist::parse(
      "module t(a, b, y);\n input a;\n input b;\n output y;\n"
      " sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .B(b), .Y(y));\nendmodule\n", "t");
  auto fn = CellFunctions::fromLiberty(mapped().lib);
  GateEvaluator ev(nl, fn);
  auto sp = sensitise(nl, ev, {{true, "a", 0}, {true, "_1_/A", 0}, {false, "_1_/Y", 0}, {false, "y", 0}});
  ASSERT_TRUE(sp.found);
  EXPECT_TRUE(sp.side.at("b"));
  EXPECT_FALSE(sp.onRise.back().rise);
}

// s = nand(a, !a) is 1 in every steady state but glitches while a switches (a static-1 hazard): the
// path a -> _2_ -> y sensitises with s as side input in two-valued logic, but the ternary test
// refuses it; with a held input b in s's place the same path is found, b named as its side net.
TEST(Mult, SensitiseRefusesAVectorWithAHazardOnASideInput) {
  auto fn = CellFunctions::fromLiberty(mapped().lib);
  const std::vector<PathPoint> path = {{true, "a", 0}, {true, "_2_/A", 0}, {false, "_2_/Y", 0}, {false, "y", 0}};
  auto hazard = GateNetlist::parse(
      "module t(a, b, y);\n input a;\n input b;\n output y;\n wire ab;\n wire s;\n"
      " sky130_fd_sc_hd__inv_1 _0_ (.A(a), .Y(ab));\n"
      " sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .B(ab), .Y(s));\n"
      " sky130_fd_sc_hd__nand2_1 _2_ (.A(a), .B(s), .Y(y));\nendmodule\n", "t");
  GateEvaluator hev(hazard, fn);
  auto known = hev.evalTernary({{"b", false}});
  EXPECT_FALSE(known.count("s")) << "s is X while a is";
  EXPECT_TRUE(hev.evalTernary({{"a", true}, {"b", false}}).at("s"));
  auto refused = sensitise(hazard, hev, path);
  EXPECT_FALSE(refused.found);
  EXPECT_NE(refused.reason.find("hazard"), std::string::npos) << refused.reason;

  auto clean = GateNetlist::parse(
      "module t(a, b, y);\n input a;\n input b;\n output y;\n"
      " sky130_fd_sc_hd__nand2_1 _2_ (.A(a), .B(b), .Y(y));\nendmodule\n", "t");
  GateEvaluator cev(clean, fn);
  auto found = sensitise(clean, cev, path);
  ASSERT_TRUE(found.found) << found.reason;
  ASSERT_EQ(found.pathSideNets.size(), 1u);
  EXPECT_TRUE(found.pathSideNets.at("b"));
  EXPECT_EQ(found.stageInputs, std::vector<std::string>{"_2_/A"});
}

// Graph-based, OpenSTA gives _2_/Y the worse of its two arcs' slews, here the one from the held
// side input s (an xor2's slow output); path-based, the stage after it sees the slew of the path's own
// arc from _1_/Y, so it is faster. A path with no other arc into its pins times the same both ways.
TEST(Mult, PathBasedSlewsComeFromThePathsOwnArcs) {
  auto& m = mapped();
  const std::string dir = m.dir + "/pathbased";
  fs::create_directories(dir);
  writeFileAtomic(dir + "/t.v",
                  "module t(a, b, c, y, z);\n input a;\n input b;\n input c;\n output y;\n output z;\n"
                  " wire n1;\n wire s;\n wire n3;\n"
                  " sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(n1));\n"
                  " sky130_fd_sc_hd__xor2_1 _4_ (.A(b), .B(c), .X(s));\n"
                  " sky130_fd_sc_hd__nand2_1 _2_ (.A(n1), .B(s), .Y(n3));\n"
                  " sky130_fd_sc_hd__inv_1 _3_ (.A(n3), .Y(y));\n"
                  " sky130_fd_sc_hd__inv_1 _5_ (.A(a), .Y(z));\nendmodule\n");
  const std::vector<PathPoint> path = {{true, "a", 0}, {false, "_1_/Y", 0}, {true, "_2_/Y", 0}, {false, "_3_/Y", 0}, {false, "y", 0}};
  auto t = staPathTiming(m.lib, dir + "/t.v", "t", 0.05, 0.004, path, {"_1_/A", "_2_/A", "_3_/A"}, dir + "/work");
  EXPECT_GT(t.pathBased, 0);
  EXPECT_LT(t.pathBased, t.graphBased - 1e-4) << "graph " << t.graphBased << " path " << t.pathBased;
  auto direct = staPathTiming(m.lib, dir + "/t.v", "t", 0.05, 0.004, {{true, "a", 0}, {false, "_5_/Y", 0}, {false, "z", 0}},
                              {"_5_/A"}, dir + "/work");
  EXPECT_NEAR(direct.pathBased, direct.graphBased, 1e-9);
  EXPECT_THROW(staPathTiming(m.lib, dir + "/t.v", "t", 0.05, 0.004, path, {"_1_/A", "_2_/A"}, dir + "/work"), Error);
}

TEST(Mult, NetlistWithAnAssignIsRefused) {
  EXPECT_THROW(GateNetlist::parse("module t(a, y);\n input a;\n output y;\n assign y = a;\nendmodule\n", "t"), Error);
}

TEST(Mult, DeckHasTheMappedNetlistsInstances) {
  auto& m = mapped();
  ASSERT_TRUE(m.map4.mapped);
  auto nl = GateNetlist::readFile(m.net4);
  auto cells = CellNetlist::readFile(test::kit().cellNetlist());
  std::string text = multInstances(nl, cells);
  std::istringstream in(text);
  std::map<std::string, std::string> deckCells;   // instance -> subckt
  for (std::string line; std::getline(in, line);) {
    std::istringstream ls(line);
    std::vector<std::string> tok;
    for (std::string t; ls >> t;) tok.push_back(t);
    ASSERT_GE(tok.size(), 3u) << line;
    deckCells[tok.front()] = tok.back();
    // Ports in the subckt's order, nets named as spiceNode names them, supplies on the rails.
    auto& sub = cells.cell(tok.back());
    ASSERT_EQ(tok.size(), sub.ports.size() + 2) << line;
    auto& g = nl.instance(tok.front().substr(1));
    for (size_t k = 0; k < sub.ports.size(); ++k) {
      if (sub.isSupply(sub.ports[k])) continue;
      EXPECT_EQ(tok[k + 1], spiceNode(g.pins.at(sub.ports[k]))) << line;
    }
  }
  ASSERT_EQ(deckCells.size(), nl.instances.size());
  for (auto& g : nl.instances) EXPECT_EQ(deckCells.at("X" + g.name), g.cell);
}
