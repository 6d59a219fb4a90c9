// The declared edge chosen by rule over the family of real drivers: src/wudel/edge/EdgeRule.h,
// DeclaredEdge.h, and the held-out member's choice (src/wudel/verify/HeldOutMember.h).
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>

#include "TestPaths.h"
#include "wudel/char/DriverWaveform.h"
#include "wudel/config/Config.h"
#include "wudel/edge/DeclaredEdge.h"
#include "wudel/edge/EdgeRule.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LibertyDriverWaveform.h"
#include "wudel/util/Error.h"
#include "wudel/verify/HeldOutMember.h"

using namespace wudel;

namespace {

// A made-up edge: level l at time (l^p) * T, increasing for p > 0; its 20-80 % time is
// (0.8^p - 0.2^p) T.
std::vector<double> powerEdge(double p, double T) {
  std::vector<double> t;
  for (double l : driverLevelsMeasured()) t.push_back(std::pow(l, p) * T);
  return t;
}

double slewOf(const std::vector<double>& t) { return edgeShape(t).slewS; }

}  // namespace

// The family the rule chooses among: inv_1, nand2_1 and nor2_1 at fanouts 1, 2, 4, 8 (inv_4 and
// buf_1 left out, as the header says why).
TEST(EdgeRule, FamilyIsInvNandNorAtFourFanouts) {
  std::set<std::string> names;
  for (auto& m : ruleFamily()) names.insert(m.name());
  EXPECT_EQ(names.size(), 12u);
  for (const char* c : {"inv_1", "nand2_1", "nor2_1"})
    for (int f : {1, 2, 4, 8}) EXPECT_TRUE(names.count(std::string(c) + "_fo" + std::to_string(f))) << c << f;
  for (auto& n : names) EXPECT_TRUE(n.rfind("inv_4", 0) != 0 && n.rfind("buf_1", 0) != 0) << n;
}

// Every fourth point, the first and the last among them.
TEST(EdgeRule, RuleSlewsEveryFourthWithTheEnds) {
  std::vector<double> s15, s13, s2;
  for (int i = 0; i < 15; ++i) s15.push_back(i + 1);
  for (int i = 0; i < 13; ++i) s13.push_back(i + 1);
  EXPECT_EQ(ruleSlews(s15), (std::vector<double>{1, 5, 9, 13, 15}));
  EXPECT_EQ(ruleSlews(s13), (std::vector<double>{1, 5, 9, 13}));
  EXPECT_EQ(ruleSlews({3, 7}), (std::vector<double>{3, 7}));
  EXPECT_THROW(ruleSlews({}), Error);
  EXPECT_EQ(ruleSampleLoads({1, 2, 3, 4, 5}), (std::vector<double>{1, 3}));
}

// The least worst |error| wins, in either order of the candidates; the worst is the largest
// |error| of either sign (a min taken for the max would choose the other one); a tie keeps the first.
TEST(EdgeRule, MinimaxChoosesTheLeastWorstInBothOrders) {
  std::vector<double> a = {0.01, -0.08, 0.02};   // worst 0.08
  std::vector<double> b = {0.05, 0.06, -0.05};   // worst 0.06, but larger least and mean |error|
  EXPECT_EQ(minimaxCandidate({a, b}), 1u);
  EXPECT_EQ(minimaxCandidate({b, a}), 0u);
  std::vector<double> c = {0.06, 0.0};
  EXPECT_EQ(minimaxCandidate({b, c}), 0u);
  EXPECT_EQ(minimaxCandidate({c, b}), 0u);
  EXPECT_THROW(minimaxCandidate({}), Error);
  EXPECT_THROW(minimaxCandidate({a, {}}), Error);
}

// A scaled edge keeps its shape, starts at 0 and has the target's 20-80 % time; the median of three
// is the middle one's shape, of two the mean of both, scaled to the target.
TEST(EdgeRule, ScaledAndMedianEdges) {
  auto e = powerEdge(1.5, 3e-9);
  auto s = scaledEdge(e, 1e-9);
  EXPECT_DOUBLE_EQ(s.front(), 0);
  EXPECT_NEAR(slewOf(s), 1e-9, 1e-21);
  EXPECT_NEAR(edgeShape(s).tail, edgeShape(e).tail, 1e-12);
  auto lo = powerEdge(1, 1e-9), mid = powerEdge(1.5, 5e-9), hi = powerEdge(2.5, 2e-9);
  auto m3 = medianEdge({hi, lo, mid}, 2e-9);
  auto want = scaledEdge(mid, 2e-9);
  // per level the median of three increasing edges of one family is the middle one where they do not cross
  EXPECT_NEAR(slewOf(m3), 2e-9, 1e-20);
  auto m1 = medianEdge({mid}, 2e-9);
  for (size_t l = 0; l < want.size(); ++l) EXPECT_NEAR(m1[l], want[l], 1e-20) << l;
  auto m2 = medianEdge({lo, lo}, 1e-9);
  auto w2 = scaledEdge(lo, 1e-9);
  for (size_t l = 0; l < w2.size(); ++l) EXPECT_NEAR(m2[l], w2[l], 1e-20) << l;
  auto flat = lo;
  flat[5] = flat[4];
  EXPECT_THROW(scaledEdge(flat, 1e-9), Error);
  EXPECT_THROW(medianEdge({}, 1e-9), Error);
}

// Between two rule slews the edge is linear in slew (its 20-80 % time is the slew's), at a rule
// slew the chosen edge itself, beyond the ends the end's edge scaled in time; off grid in the last
// interval too, on rule edges whose shapes all differ.
TEST(EdgeRule, DeclaredTimesLinearBetweenRuleSlewsScaledBeyond) {
  const std::vector<double> at = {1, 4, 10};
  std::vector<std::vector<double>> chosen = {scaledEdge(powerEdge(1, 1), 1e-9), scaledEdge(powerEdge(2, 1), 4e-9),
                                             scaledEdge(powerEdge(1.3, 1), 10e-9)};
  auto t = declaredTimes(at, chosen, {0.5, 1, 2.5, 4, 7, 9.4, 10, 20});
  ASSERT_EQ(t.size(), 8u);
  for (size_t l = 0; l < chosen[0].size(); ++l) {
    EXPECT_NEAR(t[0][l], chosen[0][l] * 0.5, 1e-20);
    EXPECT_NEAR(t[1][l], chosen[0][l], 1e-20);
    EXPECT_NEAR(t[2][l], (chosen[0][l] + chosen[1][l]) / 2, 1e-20);
    EXPECT_NEAR(t[3][l], chosen[1][l], 1e-20);
    EXPECT_NEAR(t[5][l], chosen[1][l] + 0.9 * (chosen[2][l] - chosen[1][l]), 1e-20);
    EXPECT_NEAR(t[7][l], chosen[2][l] * 2, 1e-20);
  }
  for (double s : {0.5, 1.0, 2.5, 4.0, 7.0, 9.4, 10.0, 20.0}) {
    size_t k = 0;
    while (std::vector<double>{0.5, 1, 2.5, 4, 7, 9.4, 10, 20}[k] != s) ++k;
    EXPECT_NEAR(slewOf(t[k]), s * 1e-9, 1e-9 * s * 1e-9) << s;
  }
  EXPECT_THROW(declaredTimes({}, {}, {1}), Error);
  EXPECT_THROW(declaredTimes({4, 1}, {chosen[0], chosen[1]}, {2}), Error);
}

// The library's declared edges read back as OpenSTA reads them: the committed 0.35 V inv_1 sample
// (index rows exactly, an off-grid slew linear between its rows); a library without the groups is
// flagged, never given an edge.
TEST(EdgeRule, LibraryInputEdgesReadTheDeclaredRows) {
  const std::string lib = std::string(WUDEL_SOURCE_DIR) + "/samples/sky130_fd_sc_hd__inv_1__tt_025C_0v35.lib";
  LibertyHeader h;
  h.timeScale = 1e-9;
  auto tables = readDriverWaveforms(lib);
  const DriverWaveformTable* rise = nullptr;
  for (auto& t : tables)
    if (t.name == driverWaveformName(true)) rise = &t;
  ASSERT_NE(rise, nullptr);
  const double s0 = rise->slews[2], s1 = rise->slews[3], mid = (s0 + s1) / 2;
  auto e = libraryInputEdges(lib, {s0, mid}, h);
  ASSERT_TRUE(e.flag.empty()) << e.flag;
  ASSERT_EQ(e.rise.size(), 2u);
  for (size_t l = 0; l < rise->levels.size(); ++l) {
    EXPECT_NEAR(e.rise[0][l], rise->times[2][l] * 1e-9, 1e-12 * rise->times[2].back() * 1e-9);
    EXPECT_NEAR(e.rise[1][l], (rise->times[2][l] + rise->times[3][l]) / 2 * 1e-9, 1e-9 * rise->times[3].back() * 1e-9);
  }
  auto none = libraryInputEdges(std::string(WUDEL_SOURCE_DIR) + "/tests/cases/no_such.lib", {s0}, h);
  EXPECT_FALSE(none.flag.empty());
}

// The held-out member: of the members the rule never chose at the corner, the largest worst; other
// corners' rows, the median and the chain are not members; no member row fails.
TEST(EdgeRule, HeldOutMemberIsTheFarthestUnchosen) {
  auto dir = test::freshDir("edge-rule-member");
  auto write = [&](const std::string& name, const std::string& text) {
    std::ofstream(dir + "/" + name) << text;
    return dir + "/" + name;
  };
  const std::string head = "corner,vdd,slew_ns,edge,members,candidate,worst_abs_delay_error,chosen\n";
  auto a = write("a.csv", head +
                              "tt_025C_0v35,0.35,1,rise,3,inv_1_fo1,0.02,1\n"
                              "tt_025C_0v35,0.35,1,rise,3,nor2_1_fo1,0.09,0\n"
                              "tt_025C_0v35,0.35,1,rise,3,inv_1_fo8,0.07,0\n"
                              "tt_025C_0v35,0.35,1,rise,3,median,0.50,0\n"
                              "tt_025C_0v35,0.35,1,rise,3,inv_1_chain,0.90,0\n"
                              "tt_025C_1v80,1.8,1,rise,3,inv_1_fo8,0.95,0\n");
  EXPECT_EQ(heldOutMemberName(a, "tt_025C_0v35"), "nor2_1_fo1");
  auto b = write("b.csv", head +
                              "tt_025C_0v35,0.35,1,rise,3,inv_1_fo1,0.02,1\n"
                              "tt_025C_0v35,0.35,1,rise,3,inv_1_fo8,0.09,0\n"
                              "tt_025C_0v35,0.35,1,rise,3,nor2_1_fo1,0.07,0\n");
  EXPECT_EQ(heldOutMemberName(b, "tt_025C_0v35"), "inv_1_fo8");
  // chosen at one slew, not a candidate for the check at any
  auto c = write("c.csv", head +
                              "tt_025C_0v35,0.35,1,rise,3,inv_1_fo8,0.02,1\n"
                              "tt_025C_0v35,0.35,2,rise,3,inv_1_fo8,0.30,0\n"
                              "tt_025C_0v35,0.35,2,rise,3,nor2_1_fo1,0.07,0\n");
  EXPECT_EQ(heldOutMemberName(c, "tt_025C_0v35"), "nor2_1_fo1");
  EXPECT_THROW(heldOutMemberName(a, "tt_025C_0v45"), Error);
  EXPECT_THROW(heldOutMemberName(dir + "/missing.csv", "tt_025C_0v35"), Error);
  EXPECT_THROW(heldOutMemberName(write("d.csv", "garbled\n1,2\n"), "tt_025C_0v35"), Error);
  EXPECT_THROW(heldOutMemberName(write("e.csv", head + "tt_025C_0v35,0.35,1,rise,3,inv_1_fo8,0.0x9,0\n"), "tt_025C_0v35"),
               Error);
  EXPECT_EQ(ruleFamilyMember("nor2_1_fo4").name(), "nor2_1_fo4");
  EXPECT_THROW(ruleFamilyMember("buf_1_fo1"), Error);
  std::filesystem::remove_all(dir);
}

// declared_edge: chain by default (the rule's edges make the path gates miss, UNMET.md), rule on
// request, anything else rejected by name.
TEST(EdgeRule, ConfigDeclaredEdgeChainByDefaultRuleOnRequest) {
  const std::string base = "cells: [inv_1]\nprocesses: [tt]\nvdd: [1.8]\ntemperatures: [25]\nslews: [0.01, 0.1]\n"
                           "loads: [0.001, 0.01]\n";
  EXPECT_EQ(parseConfig(base, "t").declaredEdge, "chain");
  EXPECT_EQ(parseConfig(base + "declared_edge: rule\n", "t").declaredEdge, "rule");
  EXPECT_EQ(parseConfig(base + "declared_edge: chain\n", "t").declaredEdge, "chain");
  try {
    parseConfig(base + "declared_edge: median\n", "t");
    FAIL() << "median accepted";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("declared_edge"), std::string::npos) << e.what();
  }
  EXPECT_STREQ(chainHeldOutMember(), "inv_1_fo4");
  EXPECT_EQ(ruleFamilyMember(chainHeldOutMember()).fanout, 4);
}
