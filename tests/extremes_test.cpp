// Worst, least and greatest values on unequal inputs, each in both orders: written with min where
// max belongs (or the reverse), every one of these picks a different item. The expected extremes
// are the fixtures' own, stated beside them.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "TestPaths.h"
#include "wudel/char/FunctionalFloor.h"
#include "wudel/char/ShippedCompare.h"
#include "wudel/char/TableChecks.h"
#include "wudel/compare/ErrorTables.h"
#include "wudel/config/Config.h"
#include "wudel/device/DeviceFits.h"
#include "wudel/energy/CellEnergy.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LibertyCellWriter.h"
#include "wudel/liberty/LibertyWriter.h"
#include "wudel/logic/Arcs.h"
#include "wudel/mc/McPlan.h"
#include "wudel/mult/MultMinimum.h"
#include "wudel/mc/Statistics.h"
#include "wudel/report/CsvTable.h"
#include "wudel/report/SummarySections.h"
#include "wudel/verify/Families.h"

using namespace wudel;

namespace {

const Corner kCorner{"tt", 25.0, 1.8};

NldmTable grid(const std::vector<double>& slews, const std::vector<double>& loads) {
  NldmTable t;
  t.index1 = slews;
  t.index2 = loads;
  for (double s : slews) {
    t.values.emplace_back();
    for (double c : loads) t.values.back().push_back({0.01 + s + 10 * c, ""});
  }
  return t;
}

ArcTables arc(const std::string& from, const std::string& to, const std::vector<double>& slews,
              const std::vector<double>& loads) {
  ArcTables a;
  a.arc.cell = "sky130_fd_sc_hd__x_1";
  a.arc.relatedPin = from;
  a.arc.pin = to;
  a.arc.timingSense = "negative_unate";
  for (const char* n : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) a.tables[n] = grid(slews, loads);
  return a;
}

// Two outputs; Y's arcs end at different slews and loads, X's loads end below both of Y's.
CellData twoGridCell(bool reversed) {
  CellData c;
  c.cell = "sky130_fd_sc_hd__x_1";
  c.corner = kCorner;
  c.functions = {{c.cell, "Y", "!A"}, {c.cell, "X", "A"}};
  c.arcs = {arc("A", "Y", {0.01, 0.5, 1.5}, {0.001, 0.08}), arc("B", "Y", {0.02, 3.0}, {0.002, 0.01, 0.05}),
            arc("A", "X", {0.01, 0.2}, {0.001, 0.03})};
  if (reversed) std::reverse(c.arcs.begin(), c.arcs.end());
  return c;
}

double attr(const LibertyGroup* g, const std::string& name) {
  std::string v = g ? g->value(name) : "";
  return v.empty() ? NAN : std::stod(v);
}

}  // namespace

TEST(Extremes, PinMaxTransitionIsTheLargestSlewOfTheCellsArcsInEitherOrder) {
  for (bool reversed : {false, true}) {
    auto lib = parseLiberty("library (x) {\n" + writeLibertyCell(twoGridCell(reversed), nullptr) + "}\n", "cell");
    auto* cell = lib->child("cell", "sky130_fd_sc_hd__x_1");
    ASSERT_NE(cell, nullptr);
    // Slews end at 1.5, 3.0 and 0.2: every pin, input or output, takes the largest. max_capacitance
    // is the search's (char/OutputLimits.h; its least-edge choice in both orders in
    // tests/output_limits_test.cpp), never a grid's last load: none was searched here.
    for (const char* p : {"A", "B", "Y", "X"}) EXPECT_DOUBLE_EQ(attr(cell->child("pin", p), "max_transition"), 3.0) << p << reversed;
    for (const char* p : {"Y", "X"}) EXPECT_TRUE(std::isnan(attr(cell->child("pin", p), "max_capacitance"))) << p << reversed;
  }
}

TEST(Extremes, DefaultMaxTransitionIsTheLibrarysLargestSlewInEitherOrder) {
  Kit kit = test::kit();
  LibertyHeader h = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  CellData small;
  small.cell = "sky130_fd_sc_hd__y_1";
  small.corner = kCorner;
  small.functions = {{small.cell, "Y", "!A"}};
  small.arcs = {arc("A", "Y", {0.01, 0.7}, {0.001, 0.02})};
  small.arcs[0].arc.cell = small.cell;
  for (bool reversed : {false, true}) {
    std::vector<CellData> cells = {twoGridCell(false), small};
    if (reversed) std::reverse(cells.begin(), cells.end());
    auto lib = parseLiberty(writeLibrary(h, kCorner, cells, "x"), "lib");
    EXPECT_DOUBLE_EQ(attr(lib.get(), "default_max_transition"), 3.0) << reversed;
  }
}

namespace {
std::vector<ErrorPoint> predictions(const std::vector<double>& predicted) {
  std::vector<ErrorPoint> pts;
  for (double p : predicted) {
    ErrorPoint e;
    e.model = "alpha";
    e.edge = "rise";
    e.region = "sub";
    e.measured = 1.0;
    e.predicted = p;
    pts.push_back(e);
  }
  return pts;
}
}  // namespace

// |error| = |p - 1| and factor max(p, 1/p) against a measured 1: the worst |error| and the worst
// factor come from different points (0.9 over, 0.4 under: factor 1.9 against 2.5).
TEST(Extremes, CompareSummaryWorstAndWorstFactorInEitherOrder) {
  for (auto order : {std::vector<double>{1.9, 0.4, 1.1}, std::vector<double>{1.1, 0.4, 1.9}}) {
    auto all = summarise(predictions(order));
    auto s = std::find_if(all.begin(), all.end(), [](const ErrorSummary& x) { return x.region == "sub"; });
    ASSERT_NE(s, all.end());
    EXPECT_NEAR(s->worst, 0.9, 1e-12);
    EXPECT_NEAR(s->worstFactor, 2.5, 1e-12);
  }
}

TEST(Extremes, HeldOutDigestNamesTheWorstPointInEitherOrder) {
  std::vector<std::string> h = {"corner", "cell", "related_pin", "pin", "when", "table", "slew_ns", "load_pf",
                                "direct_ns", "table_ns", "rel_error", "flag"};
  std::vector<std::vector<std::string>> rows = {
      {"c", "inv_1", "A", "Y", "", "cell_rise", "1", "0.01", "1", "1.03", "0.03", ""},
      {"c", "inv_1", "A", "Y", "", "cell_fall", "2", "0.02", "1", "0.88", "-0.12", ""},
      {"c", "inv_1", "A", "Y", "", "rise_transition", "3", "0.03", "1", "1.05", "0.05", ""}};
  for (bool reversed : {false, true}) {
    if (reversed) std::reverse(rows.begin(), rows.end());
    CsvTable t;
    t.header = h;
    t.rows = rows;
    auto md = heldOutDigest(t);
    // |e| = 3, 12, 5 %: median 5.0, worst 12.0 at cell_fall.
    EXPECT_NE(md.find("| c | inv_1 | 3 | 0 | 5.0 | 12.0 | A->Y cell_fall at 2 ns, 0.02 pF |"), std::string::npos) << md;
  }
}

namespace {
ShippedTable shippedOf(const ArcTables& a, const std::string& table) {
  ShippedTable s;
  s.relatedPin = a.arc.relatedPin;
  s.pin = a.arc.pin;
  s.table = table;
  s.timingSense = a.arc.timingSense;
  s.index1 = a.tables.at(table).index1;
  s.index2 = a.tables.at(table).index2;
  for (auto& row : a.tables.at(table).values) {
    s.values.emplace_back();
    for (auto& p : row) s.values.back().push_back(*p.value);
  }
  return s;
}
}  // namespace

// Ours: arc A 5 % above the kit at every point, arc B 20 % above: the gated median is B's 20 %.
TEST(Extremes, ShippedComparisonGatesOnTheWorstArcInEitherOrder) {
  std::vector<ArcTables> ours = {arc("A", "Y", {0.01, 0.1, 1.0}, {0.001, 0.01, 0.1}),
                                 arc("B", "Y", {0.01, 0.1, 1.0}, {0.001, 0.01, 0.1})};
  std::vector<ShippedTable> shipped;
  for (auto& a : ours) shipped.push_back(shippedOf(a, "cell_rise"));
  for (size_t k = 0; k < ours.size(); ++k)
    for (auto& row : ours[k].tables["cell_rise"].values)
      for (auto& p : row) p.value = *p.value * (k == 0 ? 1.05 : 1.20);
  for (bool reversed : {false, true}) {
    auto o = ours;
    if (reversed) std::reverse(o.begin(), o.end());
    int seen = 0;
    for (auto& c : compareWithShipped("sky130_fd_sc_hd__x", o, shipped, 0.25)) {
      if (c.table != "cell_rise") continue;
      ++seen;
      EXPECT_NEAR(c.medianRelError, 0.20, 1e-12) << reversed;
      EXPECT_EQ(c.worstArc, "B->Y") << reversed;
      EXPECT_TRUE(c.pass);
    }
    for (auto& c : compareWithShipped("sky130_fd_sc_hd__x", o, shipped, 0.19)) {
      if (c.table != "cell_rise") continue;
      ++seen;
      EXPECT_FALSE(c.pass) << "B's 20 % is past 19 %, whatever A's 5 %";
    }
    EXPECT_EQ(seen, 2);
  }
}

namespace {
// An inverter's transfer sampled at 0, 0.1, ..., 1.0 V (VDD 1): flat at `high`, three steps of
// 0.3 V (gain 3), one of 0.03 V (gain 0.3), then flat at `low`.
std::vector<double> transfer(double high, double low) {
  return {high, high, high, high, high - 0.3, high - 0.6, high - 0.9, low, low, low, low};
}
}  // namespace

// Unity gain lies a third of the way from midpoint 0.25 to 0.35 (gain 0 to 3) and 2/2.7 of the way
// from 0.55 to 0.65 (gain 3 to 0.3): VIL = 0.25 + 0.1/3, VIH = 0.55 + 0.1 x 2/2.7.
TEST(Extremes, TransferMarginIsTheSmallerOfTwoUnequalSides) {
  const double vil = 0.25 + 0.1 / 3, vih = 0.55 + 0.1 * 2 / 2.7;
  auto lowSmaller = transferMargins(transfer(0.95, 0.95 - 0.93), 1.0);
  ASSERT_TRUE(lowSmaller.valid);
  EXPECT_NEAR(lowSmaller.vol, 0.02, 1e-12);
  EXPECT_NEAR(lowSmaller.voh, 0.95, 1e-12);
  EXPECT_NEAR(lowSmaller.vil, vil, 1e-12);
  EXPECT_NEAR(lowSmaller.vih, vih, 1e-12);
  EXPECT_NEAR(lowSmaller.margin(), vil - 0.02, 1e-12);  // 0.263 against 0.326 high
  // The same transfer turned about its centre (v'(x) = 1 - v(1 - x)): the sides trade places, VIL
  // becomes 1 - VIH, VOH 1 - VOL, and the high side is now the smaller (0.263 against 0.326 low).
  auto y = transfer(0.95, 0.95 - 0.93);
  std::vector<double> turned(y.size());
  for (size_t k = 0; k < y.size(); ++k) turned[k] = 1 - y[y.size() - 1 - k];
  auto highSmaller = transferMargins(turned, 1.0);
  ASSERT_TRUE(highSmaller.valid);
  EXPECT_NEAR(highSmaller.vol, 0.05, 1e-12);
  EXPECT_NEAR(highSmaller.voh, 0.98, 1e-12);
  EXPECT_NEAR(highSmaller.vil, 1 - vih, 1e-12);
  EXPECT_NEAR(highSmaller.vih, 1 - vil, 1e-12);
  EXPECT_NEAR(highSmaller.margin(), 0.98 - (1 - vil), 1e-12);
}

namespace {
CellEnergy energyRow(double vdd, double perOp) {
  CellEnergy e;
  e.cell = "sky130_fd_sc_hd__inv_1";
  e.corner = Corner{"tt", 25, vdd};
  e.perOperationJ = perOp;
  return e;
}
}  // namespace

TEST(Extremes, MinimumEnergyVddInEitherOrderAndAtTheLowestVdd) {
  // fJ per operation: least at 0.4 V, inside the grid.
  std::vector<CellEnergy> rows = {energyRow(1.8, 9), energyRow(0.6, 3), energyRow(0.4, 2), energyRow(0.3, 4)};
  for (bool reversed : {false, true}) {
    auto r = rows;
    if (reversed) std::reverse(r.begin(), r.end());
    auto m = minimumEnergy(r);
    ASSERT_EQ(m.size(), 1u);
    ASSERT_TRUE(m[0].best && m[0].reference);
    EXPECT_DOUBLE_EQ(r[*m[0].best].corner.vdd, 0.4) << reversed;
    EXPECT_DOUBLE_EQ(r[*m[0].reference].corner.vdd, 1.8) << reversed;
    EXPECT_FALSE(m[0].atLowestVdd) << reversed;
  }
  rows[3].perOperationJ = 1;  // now least at 0.3 V, the lowest measured
  for (bool reversed : {false, true}) {
    auto r = rows;
    if (reversed) std::reverse(r.begin(), r.end());
    auto m = minimumEnergy(r);
    EXPECT_DOUBLE_EQ(r[*m[0].best].corner.vdd, 0.3) << reversed;
    EXPECT_TRUE(m[0].atLowestVdd) << reversed;
  }
}

namespace {
// 101 sorted samples: type 7 at n = 101 puts the 1 %, 50 % and 99 % quantiles on samples 1, 50, 99.
std::vector<double> skewed(bool right) {
  std::vector<double> x;
  for (int i = 0; i <= 100; ++i) x.push_back(right ? std::exp(i / 25.0) : -std::exp((100 - i) / 25.0));
  return x;
}
}  // namespace

TEST(Extremes, LvfSigmasOnRightAndLeftSkewedSamples) {
  for (bool right : {true, false}) {
    auto x = skewed(right);
    auto s = lvfSigmas(x, 1.6448536269514722);
    // A right-skewed sample spreads late (slow side), a left-skewed one early. The extreme samples
    // carry a small weight of the 5 % and 95 % quantiles (Harrell-Davis weighs every sample): moved
    // 1000 further out, they move each sigma by less than 5 % of that over z.
    EXPECT_EQ(s.late > s.early, right);
    auto moved = x;
    moved.front() -= 1000;
    moved.back() += 1000;
    auto m = lvfSigmas(moved, 1.6448536269514722);
    EXPECT_GT(m.early, s.early) << right;
    EXPECT_GT(m.late, s.late) << right;
    EXPECT_LT(m.early - s.early, 0.05 * 1000 / 1.6448536269514722) << right;
    EXPECT_LT(m.late - s.late, 0.05 * 1000 / 1.6448536269514722) << right;
  }
}

// Four points in the region with model errors +5, -30, +10, +20 % (worst 30 %, median 15 %), one
// beyond it at 90 %; in either order.
TEST(Extremes, DeviceRegionWorstErrorInEitherOrder) {
  std::vector<IvPoint> pts;
  const double err[] = {0.05, -0.3, 0.1, 0.2, 0.9};
  const double vgs[] = {0.1, 0.2, 0.3, 0.4, 0.9};
  for (int k = 0; k < 5; ++k) pts.push_back({vgs[k], 0.05, 1e-9 * (k + 1)});
  auto model = [&](const IvPoint& p) -> double {
    for (int k = 0; k < 5; ++k)
      if (p.vgs == vgs[k]) return p.id * (1 + err[k]);
    return NAN;
  };
  for (bool reversed : {false, true}) {
    auto p = pts;
    if (reversed) std::reverse(p.begin(), p.end());
    auto e = regionError("sub", 0.0, 0.5, p, model);
    EXPECT_EQ(e.points, 4);
    EXPECT_NEAR(e.worst, 0.3, 1e-12) << reversed;
    EXPECT_NEAR(e.median, 0.15, 1e-12) << reversed;
  }
}

// a21oi_2, Y = !((A1&A2) | B1): B1 switches Y in three states of (A1, A2). Y's pull-up is B1's
// pfet in series with A1's and A2's in parallel: with both A low both are on, the fastest state;
// the slowest has exactly one of them on.
TEST(Extremes, SideInputsOfAnArcAreItsSlowestStateNotItsFastest) {
  auto netlist = CellNetlist::readFile(test::kit().cellNetlist());
  const Subckt& cell = netlist.cell("sky130_fd_sc_hd__a21oi_2");
  auto arcs = enumerateArcs(cell, deriveFunctions(cell));
  const Arc* b1 = nullptr;
  for (auto& a : arcs)
    if (a.relatedPin == "B1" && a.pin == "Y") b1 = &a;
  ASSERT_NE(b1, nullptr);
  ASSERT_EQ(b1->sideInputs.size(), 2u);
  EXPECT_NE(b1->sideInputs.at("A1"), b1->sideInputs.at("A2")) << "one A pfet on, not both";
}

namespace {
Config threeVdd(std::vector<double> vdd) {
  Config cfg;
  cfg.cells = {"sky130_fd_sc_hd__inv_1"};
  cfg.processes = {"tt"};
  cfg.temperatures.assign(1, 25.0);
  cfg.vdd = std::move(vdd);
  return cfg;
}
}  // namespace

// VDD 1.8, 0.6 and 0.35 listed falling or rising: the Monte Carlo picks the highest (and those
// nearest 0.55 and 0.30), the statistical path is at every one of them, and the 4x4 path at the
// highest and the lowest VDD, never the middle one.
TEST(Extremes, MonteCarloAndFamilyCornersAtTheHighestAndLowestVddInEitherOrder) {
  for (auto vdd : {std::vector<double>{1.8, 0.6, 0.35}, std::vector<double>{0.35, 0.6, 1.8}}) {
    Config cfg = threeVdd(vdd);
    auto plan = mcPlan(cfg);
    std::vector<double> picked;
    for (auto& c : plan.corners) picked.push_back(c.vdd);
    std::sort(picked.begin(), picked.end());
    EXPECT_EQ(picked, (std::vector<double>{0.35, 0.6, 1.8})) << vdd.front();
    std::vector<std::string> pocv, mult4;
    for (auto& f : expectedFamilies(cfg, [](const std::string&) { return false; })) {
      if (f.family == "pocv") pocv.push_back(f.corner);
      if (f.family == "mult4_path") mult4.push_back(f.corner);
    }
    std::sort(pocv.begin(), pocv.end());
    EXPECT_EQ(pocv, (std::vector<std::string>{"tt_025C_0v35", "tt_025C_0v60", "tt_025C_1v80"})) << vdd.front();
    std::sort(mult4.begin(), mult4.end());
    EXPECT_EQ(mult4, (std::vector<std::string>{"tt_025C_0v35", "tt_025C_1v80"})) << vdd.front();
  }
}

// mult16 at four VDDs: energy per operation least at 0.5 V, power x delay least at 0.8 V (the
// slow low-VDD points pay in delay); mult4 at two VDDs, least of both at its lowest. Either order.
TEST(Extremes, MultiplierMinimumEnergyAndPowerDelayInEitherOrder) {
  std::vector<MultOperatingPoint> pts = {{"mult16", {"tt", 25, 1.8}, 9e-15, 3e-15}, {"mult16", {"tt", 25, 0.8}, 4e-15, 2e-15},
                                         {"mult16", {"tt", 25, 0.5}, 3e-15, 5e-15}, {"mult16", {"tt", 25, 0.4}, 6e-15, 9e-15},
                                         {"mult4", {"tt", 25, 1.8}, 2e-15, 2e-15}, {"mult4", {"tt", 25, 0.4}, 1e-15, 1e-15}};
  for (bool reversed : {false, true}) {
    auto p = pts;
    if (reversed) std::reverse(p.begin(), p.end());
    auto m = multMinima(p);
    ASSERT_EQ(m.size(), 2u);
    EXPECT_EQ(m[0].design, "mult16");
    EXPECT_DOUBLE_EQ(p[m[0].minEnergy].corner.vdd, 0.5) << reversed;
    EXPECT_DOUBLE_EQ(p[m[0].minPdp].corner.vdd, 0.8) << reversed;
    EXPECT_DOUBLE_EQ(m[0].lowestVdd, 0.4) << reversed;
    EXPECT_EQ(m[0].points, 4u);
    EXPECT_EQ(m[1].design, "mult4");
    EXPECT_DOUBLE_EQ(p[m[1].minEnergy].corner.vdd, 0.4) << reversed;
    EXPECT_DOUBLE_EQ(p[m[1].minPdp].corner.vdd, 0.4) << reversed;
    EXPECT_DOUBLE_EQ(m[1].lowestVdd, 0.4) << reversed;
  }
}

// Three inputs' transfers (the shape above at other levels): margins VIL - VOL of 0.263 (A),
// 0.243 (B) and 0.283 (C), each the low side. The least is B's, listed in either order.
TEST(Extremes, LeastNoiseMarginOverInputsInEitherOrder) {
  const double vil = 0.25 + 0.1 / 3;
  std::vector<SweptTransfer> t = {{"A", transfer(0.95, 0.02), ""}, {"B", transfer(0.97, 0.04), ""},
                                  {"C", transfer(0.93, 0.0), ""}};
  for (bool reversed : {false, true}) {
    auto x = t;
    if (reversed) std::reverse(x.begin(), x.end());
    auto l = leastNoiseMargin(x, 1.0);
    ASSERT_TRUE(l.margin) << reversed;
    EXPECT_NEAR(*l.margin, vil - 0.04, 1e-12) << reversed;
    EXPECT_EQ(l.input, "B") << reversed;
    EXPECT_EQ(l.why, "");
  }
  t[2].flag = "no convergence";
  auto flagged = leastNoiseMargin(t, 1.0);
  EXPECT_FALSE(flagged.margin) << "a flagged sweep leaves no margin";
  EXPECT_EQ(flagged.why, "noise-margin sweep of C flagged: no convergence");
}

// Ramp-dominated needs the slew at least twice both transitions of the pair: at slew 1.0 a pair of
// 0.6 and 0.45 is not (2 x 0.6 > 1.0) whichever comes first; 0.45 and 0.4 is.
TEST(Extremes, RampDominatedAgainstTheLargerTransitionOfThePair) {
  NldmTable t;
  t.index1 = {1.0};
  t.index2 = {0.001, 0.01, 0.1};
  t.values = {{{0.6, ""}, {0.45, ""}, {0.4, ""}}};
  EXPECT_FALSE(rampDominated(t, 0, 1));
  EXPECT_TRUE(rampDominated(t, 0, 2));
  auto v = transitionLoadViolations(t, "fall_transition");
  EXPECT_EQ(v.other.size(), 1u);
  EXPECT_EQ(v.rampDominated.size(), 1u);
  t.values = {{{0.45, ""}, {0.6, ""}, {0.4, ""}}};
  EXPECT_FALSE(rampDominated(t, 0, 1));
  EXPECT_FALSE(rampDominated(t, 0, 2));
}
