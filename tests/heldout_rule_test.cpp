// The off-grid check's points by rule (HeldOutRule.h) and their way through the check: the paired
// request that measures them and the comparison that reads them back. No test here runs a deck.
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <set>
#include <utility>

#include "wudel/char/NldmCharacteriser.h"
#include "wudel/config/Config.h"
#include "wudel/util/Error.h"
#include "wudel/verify/HeldOut.h"
#include "wudel/verify/GateRows.h"
#include "wudel/verify/HeldOutRule.h"

using namespace wudel;

namespace {

// The test's own midpoint: halfway in log between x[i] and x[i + 1].
double logMid(const std::vector<double>& x, size_t i) { return std::exp(0.5 * (std::log(x[i]) + std::log(x[i + 1]))); }

std::vector<std::pair<size_t, size_t>> cellsOf(const std::vector<HeldOutRulePoint>& p) {
  std::vector<std::pair<size_t, size_t>> out;
  for (auto& x : p) out.push_back({x.slewInterval, x.loadInterval});
  return out;
}

void expectPointsAt(const std::vector<HeldOutRulePoint>& got, const std::vector<std::pair<size_t, size_t>>& cells,
                    const std::vector<double>& slews, const std::vector<double>& loads) {
  ASSERT_EQ(cellsOf(got), cells);
  for (size_t k = 0; k < got.size(); ++k) {
    EXPECT_NEAR(got[k].slew, logMid(slews, cells[k].first), 1e-12 * got[k].slew) << k;
    EXPECT_NEAR(got[k].load, logMid(loads, cells[k].second), 1e-12 * got[k].load) << k;
  }
}

Arc inv1() {
  Arc a;
  a.cell = "sky130_fd_sc_hd__inv_1";
  a.relatedPin = "A";
  a.pin = "Y";
  a.timingSense = "negative_unate";
  return a;
}

NldmTable table(std::vector<double> i1, std::vector<double> i2, const std::vector<std::vector<double>>& v) {
  NldmTable t;
  t.index1 = std::move(i1);
  t.index2 = std::move(i2);
  for (auto& row : v) {
    t.values.emplace_back();
    for (double x : row) t.values.back().push_back(TablePoint{x, ""});
  }
  return t;
}

}  // namespace

// 4 slews and 6 loads: 3 slew intervals, 5 load intervals, n = 5. For k = 0 .. 4 the slew interval
// is floor(3k/5) = 0 0 1 1 2, the diagonal's load interval k, the anti-diagonal's 4 - k; (1, 2) is
// on both and is kept once. Written out here, ordered by slew interval then load interval.
TEST(HeldOutRule, PointsOfAGridWithMoreLoadIntervalsFollowTheTestsOwnListing) {
  const std::vector<double> slews = {0.01, 0.03, 0.2, 1.5}, loads = {0.0005, 0.001, 0.004, 0.01, 0.05, 0.18};
  expectPointsAt(heldOutRulePoints(slews, loads), {{0, 0}, {0, 1}, {0, 3}, {0, 4}, {1, 1}, {1, 2}, {1, 3}, {2, 0}, {2, 4}},
                 slews, loads);
}

// 7 slews and 4 loads: 6 slew intervals, 3 load intervals, n = 6; load interval floor(3k/6) =
// 0 0 1 1 2 2 on the diagonal, 2 2 1 1 0 0 on the other; the slew axis steps one interval a point.
TEST(HeldOutRule, PointsOfAGridWithMoreSlewIntervalsFollowTheTestsOwnListing) {
  const std::vector<double> slews = {0.01, 0.02, 0.05, 0.1, 0.3, 0.7, 1.5}, loads = {0.001, 0.01, 0.03, 0.2};
  expectPointsAt(heldOutRulePoints(slews, loads),
                 {{0, 0}, {0, 2}, {1, 0}, {1, 2}, {2, 1}, {3, 1}, {4, 0}, {4, 2}, {5, 0}, {5, 2}}, slews, loads);
}

// The CI set's grid (configs/ci.yaml, 15 slews x 17 loads): 32 points, every interval of each axis
// visited twice, the last interval of each axis with the first and the last of the other, and
// every point strictly between its grid points at their geometric midpoint.
TEST(HeldOutRule, OnTheCiGridEveryIntervalTwiceAndTheLastIntervalOfEachAxis) {
  Config cfg = loadConfig(std::string(WUDEL_SOURCE_DIR) + "/configs/ci.yaml");
  const auto& s = cfg.slews;
  const auto& l = cfg.loads;
  ASSERT_EQ(s.size(), 15u);
  ASSERT_EQ(l.size(), 17u);
  auto p = heldOutRulePoints(s, l);
  ASSERT_EQ(p.size(), 32u);
  std::vector<int> perSlew(s.size() - 1), perLoad(l.size() - 1);
  std::set<std::pair<size_t, size_t>> cells;
  for (auto& x : p) {
    ++perSlew.at(x.slewInterval);
    ++perLoad.at(x.loadInterval);
    cells.insert({x.slewInterval, x.loadInterval});
    EXPECT_GT(x.slew, s[x.slewInterval]);
    EXPECT_LT(x.slew, s[x.slewInterval + 1]);
    EXPECT_GT(x.load, l[x.loadInterval]);
    EXPECT_LT(x.load, l[x.loadInterval + 1]);
    EXPECT_NEAR(std::log(x.slew / s[x.slewInterval]), std::log(s[x.slewInterval + 1] / x.slew), 1e-12);
    EXPECT_NEAR(std::log(x.load / l[x.loadInterval]), std::log(l[x.loadInterval + 1] / x.load), 1e-12);
  }
  EXPECT_EQ(cells.size(), p.size()) << "a point twice";
  for (size_t i = 0; i < perSlew.size(); ++i) EXPECT_GE(perSlew[i], 2) << "slew interval " << i;
  for (size_t j = 0; j < perLoad.size(); ++j) EXPECT_EQ(perLoad[j], 2) << "load interval " << j;
  const size_t ls = s.size() - 2, ll = l.size() - 2;
  for (auto c : {std::pair<size_t, size_t>{ls, 0}, {ls, ll}, {0, ll}, {0, 0}})
    EXPECT_TRUE(cells.count(c)) << "no point in slew interval " << c.first << ", load interval " << c.second;
  // The last slew interval's points: the largest slews, 1.2175 ns (sqrt(0.9879849 x 1.5)).
  EXPECT_NEAR(p.back().slew, std::sqrt(0.9879849 * 1.5), 1e-9);
  EXPECT_NEAR(p.back().load, std::sqrt(0.1418139 * 0.1812843), 1e-12);
}

// A grid with no interval, or a point that is not a positive number in ascending order, has no
// points to give: an error, never an empty list.
TEST(HeldOutRule, GarbledGridThrows) {
  const std::vector<double> ok = {0.01, 0.1, 1.0};
  const double nan = std::numeric_limits<double>::quiet_NaN(), inf = std::numeric_limits<double>::infinity();
  for (const std::vector<double>& bad : std::vector<std::vector<double>>{
           {}, {0.1}, {0.1, 0.1}, {0.1, 0.05, 1.0}, {0.0, 0.1}, {-0.1, 0.1}, {0.01, nan, 1.0}, {0.01, inf}}) {
    EXPECT_THROW(heldOutRulePoints(bad, ok), Error) << "slews of " << bad.size();
    EXPECT_THROW(heldOutRulePoints(ok, bad), Error) << "loads of " << bad.size();
  }
  EXPECT_EQ(heldOutRulePoints(ok, ok).size(), 4u);
}

// The request of an arc carries the rule's points in its library index as pairs, slews ascending.
TEST(HeldOut, RequestIsPairedOnTheRulesPointsOfTheLibrarysIndex) {
  const std::vector<double> slews = {0.01, 0.03, 0.2, 1.5}, loads = {0.0005, 0.001, 0.004, 0.01, 0.05, 0.18};
  NldmTable index = table(slews, loads, std::vector<std::vector<double>>(4, std::vector<double>(6, 1.0)));
  auto r = heldOutRequest(inv1(), Corner{"tt", 25, 0.35}, index);
  auto p = heldOutRulePoints(slews, loads);
  EXPECT_TRUE(r.paired);
  ASSERT_EQ(r.slews.size(), p.size());
  ASSERT_EQ(r.loads.size(), p.size());
  for (size_t k = 0; k < p.size(); ++k) {
    EXPECT_EQ(r.slews[k], p[k].slew);
    EXPECT_EQ(r.loads[k], p[k].load);
    if (k) {
      EXPECT_LE(r.slews[k - 1], r.slews[k]);
    }
  }
  NldmTable garbled = index;
  garbled.index2.resize(1);  // one load: no interval
  EXPECT_THROW(heldOutRequest(inv1(), Corner{"tt", 25, 0.35}, garbled), Error);
}

// Point k of a paired direct table sits at [k][k]: the comparison reads the diagonal (the other
// entries here hold numbers that would give 50 % and more) against the library's bilinear lookup,
// whose value the test works out itself: on the 2 x 2 table v(s, c) = 1 + 2 s + 30 c + 40 s c,
// exact under bilinear interpolation. A transition's error is a share of its direct value; a
// delay's of the larger of |delay| and the same edge's direct output transition (point 1 here: a
// delay of 0.05 ns beside a 0.8 ns transition).
TEST(HeldOut, ComparisonReadsEachPairedPointFromTheDiagonal) {
  auto v = [](double s, double c) { return 1 + 2 * s + 30 * c + 40 * s * c; };
  auto w = [](double s, double c) { return 0.2 + 0.5 * s + 8 * c; };  // the transition, bilinear too
  const std::vector<double> li1 = {0.1, 1.0}, li2 = {0.01, 0.1};
  ArcTables lib;
  lib.arc = inv1();
  lib.tables["cell_fall"] = table(li1, li2, {{v(0.1, 0.01), v(0.1, 0.1)}, {v(1.0, 0.01), v(1.0, 0.1)}});
  lib.tables["fall_transition"] = table(li1, li2, {{w(0.1, 0.01), w(0.1, 0.1)}, {w(1.0, 0.01), w(1.0, 0.1)}});
  const std::vector<double> ds = {0.2, 0.7}, dc = {0.08, 0.02};  // paired: (0.2, 0.08), (0.7, 0.02)
  ArcTables direct;
  direct.arc = inv1();
  const double d0 = v(0.2, 0.08) * 1.03, d1 = 0.05, t0 = 0.5, t1 = 0.8;
  direct.tables["cell_fall"] = table(ds, dc, {{d0, 3 * d0}, {3 * d1, d1}});
  direct.tables["fall_transition"] = table(ds, dc, {{t0, 9.0}, {9.0, t1}});
  auto pts = compareHeldOut({direct}, {lib}, Corner{"tt", 25, 0.35});
  ASSERT_EQ(pts.size(), 4u);
  const HeldOutPoint *c0 = nullptr, *c1 = nullptr, *f0 = nullptr, *f1 = nullptr;
  for (auto& p : pts) (p.table == "cell_fall" ? (p.slewNs == 0.2 ? c0 : c1) : (p.slewNs == 0.2 ? f0 : f1)) = &p;
  ASSERT_TRUE(c0 && c1 && f0 && f1);
  EXPECT_EQ(c0->loadPf, 0.08);
  EXPECT_EQ(c1->loadPf, 0.02);
  for (auto* p : {c0, c1, f0, f1}) ASSERT_TRUE(p->measured) << p->table << " " << p->flag;
  EXPECT_NEAR(c0->relError(), (v(0.2, 0.08) - d0) / d0, 1e-12) << "a delay larger than its transition: of the delay";
  EXPECT_NEAR(c1->relError(), (v(0.7, 0.02) - d1) / t1, 1e-12) << "a delay below its transition: of the transition";
  EXPECT_NEAR(f0->relError(), (w(0.2, 0.08) - t0) / t0, 1e-12);
  EXPECT_NEAR(f1->relError(), (w(0.7, 0.02) - t1) / t1, 1e-12);

  // A delay whose transition was not measured has nothing to be judged against: flagged, no figure.
  ArcTables noTransition = direct;
  noTransition.tables["fall_transition"].values[1][1] = TablePoint{std::nullopt, "not settled"};
  auto flagged = compareHeldOut({noTransition}, {lib}, Corner{"tt", 25, 0.35});
  size_t measured = 0;
  for (auto& p : flagged) {
    measured += p.measured;
    if (p.table == "cell_fall" && p.slewNs == 0.7) {
      EXPECT_FALSE(p.measured);
    }
  }
  EXPECT_EQ(measured, 2u) << "the delay and the transition of the unsettled point both go";

  // A direct table that is not square is not paired points: an error, not a partial read.
  ArcTables product = direct;
  product.tables["cell_fall"] = table(ds, {0.02, 0.05, 0.08}, {{1, 2, 3}, {4, 5, 6}});
  EXPECT_THROW(compareHeldOut({product}, {lib}, Corner{"tt", 25, 0.35}), Error);
}

// The reference of an error, either order of delay and transition; a delay without a positive
// transition cannot be judged.
TEST(HeldOut, ADelayIsJudgedAgainstTheLargerOfItAndItsTransition) {
  EXPECT_EQ(heldOutReference("cell_fall", -0.0048, 0.1), 0.1);
  EXPECT_EQ(heldOutReference("cell_rise", 0.5, 0.1), 0.5);
  EXPECT_EQ(heldOutReference("cell_rise", -0.5, 0.1), 0.5);
  EXPECT_EQ(heldOutReference("fall_transition", 0.3, std::nullopt), 0.3);
  EXPECT_EQ(heldOutReference("rise_transition", 0.3, 9.0), 0.3) << "a transition is its own reference";
  EXPECT_THROW(heldOutReference("cell_rise", 0.2, std::nullopt), Error);
  EXPECT_THROW(heldOutReference("cell_fall", 0.2, 0.0), Error);
  // Just past the bound either way on the reference: 5.01 % of a 0.8 ns transition beside a
  // 0.05 ns delay fails the cell's row, 4.99 % passes (the delay's own ratio would be 80 %).
  HeldOutPoint p;
  p.table = "cell_fall";
  p.directNs = 0.05;
  p.referenceNs = heldOutReference(p.table, p.directNs, 0.8);
  for (double e : {0.0499, 0.0501, -0.0499, -0.0501}) {
    p.tableNs = p.directNs + e * 0.8;
    EXPECT_EQ(heldOutRow("heldout_tt_025C_1v80_nand2_1", {p.relError()}).pass, std::fabs(e) < 0.05) << e;
  }
}
