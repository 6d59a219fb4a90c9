// `when` on the internal_power groups of a pin that is non-unate in its cell's function: one group
// per sense, each holding in the states of its sense (the writer), and the independent check taking
// each run's power from the group whose `when` holds in the run's vector, with a failing count when
// a vector is held by no group or by two.
#include <gtest/gtest.h>

#include "TestPaths.h"
#include "wudel/char/CellArcs.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/liberty/LibertyCellWriter.h"
#include "wudel/logic/BoolExpr.h"
#include "wudel/verify/independent/Judge.h"

using namespace wudel;
using namespace wudel::independent;

namespace {

const CellNetlist& netlist() {
  static CellNetlist n = CellNetlist::readFile(test::kit().cellNetlist());
  return n;
}

}  // namespace

TEST(PowerWhen, EachSenseOfANonUnatePinHoldsInItsOwnStates) {
  for (const char* name : {"sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__mux2i_4", "sky130_fd_sc_hd__fa_1"}) {
    auto ca = cellArcs(netlist().cell(name));
    std::map<std::string, int> groups;  // related pin -> arcs with a powerWhen
    for (auto& a : ca.arcs) {
      std::string fn;
      for (auto& f : ca.functions)
        if (f.pin == a.pin) fn = f.function;
      const auto f = BoolExpr::parse(fn);
      if (a.powerWhen.empty()) continue;
      ++groups[a.relatedPin + a.pin];
      // The arc's own measured state is one of its `when`'s, and every state of the `when`
      // switches the output with the arc's sense.
      EXPECT_TRUE(BoolExpr::parse(a.powerWhen).eval(a.sideInputs)) << name << " " << a.relatedPin << " " << a.powerWhen;
      std::vector<std::string> others;
      for (auto& [p, v] : a.sideInputs) others.push_back(p);
      for (size_t s = 0; s < (size_t(1) << others.size()); ++s) {
        std::map<std::string, bool> st;
        for (size_t k = 0; k < others.size(); ++k) st[others[k]] = s >> k & 1;
        if (!BoolExpr::parse(a.powerWhen).eval(st)) continue;
        auto lo = st, hi = st;
        lo[a.relatedPin] = false, hi[a.relatedPin] = true;
        EXPECT_NE(f.eval(lo), f.eval(hi)) << name << " " << a.powerWhen;
        EXPECT_EQ(f.eval(hi), a.timingSense == "positive_unate") << name << " " << a.relatedPin << " " << a.powerWhen;
      }
    }
    EXPECT_FALSE(groups.empty()) << name << " has a non-unate pin";
    for (auto& [pin, n] : groups) EXPECT_EQ(n, 2) << name << " " << pin;
  }
  auto xor2 = cellArcs(netlist().cell("sky130_fd_sc_hd__xor2_1"));
  for (auto& a : xor2.arcs) {
    if (a.relatedPin != "A") continue;
    EXPECT_EQ(a.powerWhen, a.timingSense == "positive_unate" ? "!B" : "B");
  }
  for (auto& a : cellArcs(netlist().cell("sky130_fd_sc_hd__nand2_1")).arcs) EXPECT_TRUE(a.powerWhen.empty());
}

TEST(PowerWhen, TheWriterPutsItOnTheGroup) {
  auto ca = cellArcs(netlist().cell("sky130_fd_sc_hd__xor2_1"));
  CellData c;
  c.cell = "sky130_fd_sc_hd__xor2_1";
  c.corner = Corner{"tt", 25.0, 1.8};
  c.functions = ca.functions;
  for (auto& a : ca.arcs) {
    ArcTables t;
    t.arc = a;
    NldmTable p;
    p.index1 = {0.01, 1.5};
    p.index2 = {0.001, 0.1};
    p.values = {{{1.0, ""}, {2.0, ""}}, {{3.0, ""}, {4.0, ""}}};
    t.power["rise_power"] = t.power["fall_power"] = p;
    c.arcs.push_back(t);
  }
  auto lib = parseLiberty("library (x) {\n" + writeLibertyCell(c, nullptr) + "}\n", "cell");
  std::multiset<std::string> whens;
  for (auto* ip : lib->child("cell", c.cell)->child("pin", "X")->children("internal_power"))
    whens.insert(ip->value("related_pin") + ":" + ip->value("when"));
  EXPECT_EQ(whens, (std::multiset<std::string>{"A:!B", "A:B", "B:!A", "B:A"}));
}

namespace {

Table2 flat(double v) {
  Table2 t;
  t.index1 = {1e-11, 1e-9};
  t.index2 = {1e-15, 1e-13};
  t.values = {{v, v}, {v, v}};
  return t;
}

// An xor-like cell with A's two groups and one measured run per vector (energy = the right group's).
std::pair<LibraryCell, CellMeasurement> xorCell(const std::string& whenPositive, const std::string& whenNegative) {
  LibraryCell lib;
  lib.name = "x";
  lib.vdd = 1.8;
  lib.pins = {Pin{"A", "input", ""}, Pin{"B", "input", ""}, Pin{"X", "output", "A^B"}};
  InternalPower pos{"A", "X", whenPositive, flat(1e-14), flat(1e-14)}, neg{"A", "X", whenNegative, flat(3e-14), flat(3e-14)};
  lib.power = {pos, neg};
  CellMeasurement m;
  m.corner = "c", m.cell = "x";
  m.arcs = {independent::Arc{"A", "X", "positive_unate", {{{"B", false}}}}, independent::Arc{"A", "X", "negative_unate", {{{"B", true}}}}};
  for (auto& a : m.arcs) {
    ArcRun r;
    r.relatedPin = a.relatedPin, r.pin = a.pin, r.sense = a.sense, r.sides = a.sides.front();
    r.slew = 1e-10, r.load = 1e-14, r.measured = true;
    r.delay = 1e-10, r.transition = 1e-10;
    r.energy = a.sense == "positive_unate" ? 1e-14 : 3e-14;
    m.arcRuns.push_back(r);
    m.sta.push_back(StaValue{true, 1e-10, 1e-10});
  }
  return {lib, m};
}

const SummaryRow* row(const Judgement& j, const std::string& suffix) {
  for (auto& r : j.rows)
    if (r.name == "independent_c_x_" + suffix) return &r;
  ADD_FAILURE() << "no row " << suffix;
  static const SummaryRow none{"none", 1, 0, false};
  return &none;
}

}  // namespace

TEST(PowerWhen, TheIndependentCheckTakesTheGroupWhoseWhenHolds) {
  auto [lib, m] = xorCell("!B", "B");
  auto clean = judgeCell(lib, m);
  EXPECT_TRUE(row(clean, "internal_power_when_differences")->pass);
  EXPECT_TRUE(row(clean, "rise_power_worst_abs_rel_error")->pass);
  EXPECT_TRUE(row(clean, "fall_power_worst_abs_rel_error")->pass);
  // The two whens swapped: each run meets the other sense's power (3x apart).
  auto [swapped, ms] = xorCell("B", "!B");
  auto s = judgeCell(swapped, ms);
  EXPECT_TRUE(row(s, "internal_power_when_differences")->pass);
  EXPECT_FALSE(row(s, "rise_power_worst_abs_rel_error")->pass && row(s, "fall_power_worst_abs_rel_error")->pass);
  // No `when` on either (two groups claim every state), one missing, one state claimed twice.
  for (auto [p, n] : std::vector<std::pair<std::string, std::string>>{{"", ""}, {"!B", ""}, {"!B", "!B"}, {"!B", "B&!B"}}) {
    auto [bad, mb] = xorCell(p, n);
    EXPECT_FALSE(row(judgeCell(bad, mb), "internal_power_when_differences")->pass) << p << " / " << n;
  }
}
