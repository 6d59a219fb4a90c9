// The limits a flow reads (max_capacitance, max_transition, default_max_transition) and
// cell_footprint: the search's arithmetic off the grid and past its ends, the pin's limit as the
// least of its edges' in both orders, what the writer writes and leaves out, the independent
// check's decision just inside and just past the spec's bound on each side, the footprint
// judgement with one planted pair among clean ones, and the buf_8 / inv_1 ratio gate.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "TestPaths.h"
#include "wudel/char/OutputLimits.h"
#include "wudel/config/Spec.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/CellFootprint.h"
#include "wudel/liberty/LibertyCellWriter.h"
#include "wudel/liberty/LibertyWriter.h"
#include "wudel/util/Error.h"
#include "wudel/verify/independent/Footprints.h"
#include "wudel/verify/independent/Judge.h"
#include "wudel/verify/independent/LimitsReport.h"

using namespace wudel;

namespace {

const Corner kCorner{"tt", 25.0, 1.8};

NldmTable table(const std::vector<double>& slews, const std::vector<double>& loads, double slope) {
  NldmTable t;
  t.index1 = slews;
  t.index2 = loads;
  for (double s : slews) {
    t.values.emplace_back();
    for (double c : loads) t.values.back().push_back({0.02 + 0.1 * s + slope * c, ""});
  }
  return t;
}

CellData inverter(const std::string& name) {
  CellData c;
  c.cell = name;
  c.corner = kCorner;
  c.functions = {{c.cell, "Y", "!A"}};
  ArcTables a;
  a.arc.cell = c.cell;
  a.arc.relatedPin = "A";
  a.arc.pin = "Y";
  a.arc.timingSense = "negative_unate";
  for (const char* n : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
    a.tables[n] = table({0.01, 0.2, 1.5}, {0.001, 0.05, 0.18}, 8);
  c.arcs = {a};
  return c;
}

EdgeLimit edge(const std::string& which, std::optional<double> load, const std::string& flag = "") {
  return EdgeLimit{"A", which, load, {}, flag};
}

double attr(const LibertyGroup* g, const std::string& name) {
  std::string v = g ? g->value(name) : "";
  return v.empty() ? NAN : std::stod(v);
}

}  // namespace

TEST(OutputLimits, LoadAtTransitionInsideTheRowAndPastEitherEnd) {
  // Unequal slopes per interval, so that the wrong interval gives a different load.
  std::vector<LimitSearchStep> row = {{0.01, 0.2}, {0.05, 0.6}, {0.18, 2.0}};
  EXPECT_NEAR(*loadAtTransition(row, 0.4), 0.03, 1e-12);              // first interval
  EXPECT_NEAR(*loadAtTransition(row, 1.5), 0.05 + 0.9 / 1.4 * 0.13, 1e-12);  // second
  EXPECT_NEAR(*loadAtTransition(row, 3.0), 0.18 + 1.0 / 1.4 * 0.13, 1e-12);  // past the last: the last two
  // Below the first point the first two extrapolate; one that lands at a negative load is none.
  EXPECT_NEAR(*loadAtTransition(row, 0.15), 0.005, 1e-12);
  EXPECT_FALSE(loadAtTransition(row, 0.05).has_value());
  // A row that falls with load gives no direction.
  EXPECT_FALSE(loadAtTransition({{0.01, 0.5}, {0.05, 0.4}}, 1.0).has_value());
  EXPECT_FALSE(loadAtTransition({{0.01, 0.5}}, 1.0).has_value());
}

TEST(OutputLimits, SecantThroughTwoStepsInEitherOrder) {
  LimitSearchStep a{0.1, 1.0}, b{0.2, 1.8};
  EXPECT_NEAR(*secantLoad(a, b, 1.5), 0.1625, 1e-12);
  EXPECT_NEAR(*secantLoad(b, a, 1.5), 0.1625, 1e-12);
  EXPECT_FALSE(secantLoad(a, {0.2, 1.0}, 1.5).has_value());  // flat
  EXPECT_FALSE(secantLoad(a, a, 1.5).has_value());           // one point
}

TEST(OutputLimits, PinLimitIsTheLeastOfItsEdgesInEitherOrder) {
  for (bool reversed : {false, true}) {
    PinLimit p{"Y", 1.5, std::nullopt, "", {edge("rise_transition", 0.11), edge("fall_transition", 0.36)}, ""};
    if (reversed) std::reverse(p.edges.begin(), p.edges.end());
    settlePinLimit(p);
    ASSERT_TRUE(p.maxCapacitancePf) << reversed;
    EXPECT_DOUBLE_EQ(*p.maxCapacitancePf, 0.11) << reversed;
    EXPECT_EQ(p.setBy, "A rise_transition") << reversed;
  }
  // One edge without a load leaves the pin without a limit, naming why: never the other edge's.
  PinLimit p{"Y", 1.5, std::nullopt, "", {edge("rise_transition", std::nullopt, "not within 0.005"), edge("fall_transition", 0.36)}, ""};
  settlePinLimit(p);
  EXPECT_FALSE(p.maxCapacitancePf);
  EXPECT_NE(p.flag.find("not within"), std::string::npos);
  PinLimit none{"Y", 1.5, std::nullopt, "", {}, ""};
  settlePinLimit(none);
  EXPECT_FALSE(none.maxCapacitancePf);
  EXPECT_FALSE(none.flag.empty());
}

TEST(OutputLimits, WriterWritesTheSearchedLimitAndMaxTransitionOnEveryPin) {
  CellData c = inverter("sky130_fd_sc_hd__inv_1");
  PinLimit p{"Y", 1.5, std::nullopt, "", {edge("rise_transition", 0.1126), edge("fall_transition", 0.2159)}, ""};
  settlePinLimit(p);
  c.limits = {p};
  std::vector<std::string> omissions;
  auto lib = parseLiberty("library (x) {\n" + writeLibertyCell(c, &omissions) + "}\n", "cell");
  auto* cell = lib->child("cell", c.cell);
  ASSERT_NE(cell, nullptr);
  // (this made-up cell has no pin capacitance or leakage: those are left out, the limits are not)
  for (auto& o : omissions) EXPECT_EQ(o.find("max_"), std::string::npos) << o;
  EXPECT_DOUBLE_EQ(attr(cell->child("pin", "Y"), "max_capacitance"), 0.1126);  // the search's, not the grid's 0.18
  EXPECT_DOUBLE_EQ(attr(cell->child("pin", "Y"), "max_transition"), 1.5);
  EXPECT_DOUBLE_EQ(attr(cell->child("pin", "A"), "max_transition"), 1.5);
  EXPECT_EQ(cell->value("cell_footprint"), "sky130_fd_sc_hd__inv");
}

TEST(OutputLimits, WriterLeavesOutALimitNotFoundAndSaysWhy) {
  for (bool searched : {false, true}) {
    CellData c = inverter("sky130_fd_sc_hd__inv_1");
    if (searched) {
      PinLimit p{"Y", 1.5, std::nullopt, "", {edge("rise_transition", std::nullopt, "pass 4: no value")}, ""};
      settlePinLimit(p);
      c.limits = {p};
    }
    std::vector<std::string> omissions;
    std::string text = writeLibertyCell(c, &omissions);
    auto lib = parseLiberty("library (x) {\n" + text + "}\n", "cell");
    EXPECT_TRUE(std::isnan(attr(lib->child("cell", c.cell)->child("pin", "Y"), "max_capacitance"))) << searched;
    EXPECT_NE(text.find("max_capacitance left out"), std::string::npos) << searched;
    EXPECT_EQ(std::count_if(omissions.begin(), omissions.end(),
                            [](const std::string& o) { return o.find("max_capacitance") != std::string::npos; }),
              1)
        << searched;
  }
}

TEST(CellFootprint, TheNameLessItsDriveStrength) {
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__a21oi_2"), "sky130_fd_sc_hd__a21oi");
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__inv_16"), "sky130_fd_sc_hd__inv");
  EXPECT_EQ(cellFootprint("sky130_fd_sc_hd__dlygate4sd3_1"), "sky130_fd_sc_hd__dlygate4sd3");
  EXPECT_THROW(cellFootprint("sky130_fd_sc_hd__macro_sparecell"), Error);
  EXPECT_THROW(cellFootprint("sky130_fd_sc_hd__inv_"), Error);
  EXPECT_THROW(cellFootprint("_1"), Error);
}

// The rule against the kit's own cell_footprint (read as the reference) for the first set's cells.
TEST(CellFootprint, AsTheKitsForTheFirstSet) {
  auto lib = parseLibertyFile(test::kit().shippedLiberty("tt_025C_1v80"));
  for (const char* c : {"inv_1", "nand2_1", "nand3_2", "nor4_1", "a21oi_2", "o2bb2ai_1", "xor2_1", "mux2i_4", "buf_8", "fa_1",
                        "maj3_1"}) {
    const std::string name = std::string("sky130_fd_sc_hd__") + c;
    auto* cell = lib->child("cell", name);
    ASSERT_NE(cell, nullptr) << c;
    EXPECT_EQ(cellFootprint(name), cell->value("cell_footprint")) << c;
  }
}

TEST(CellFootprint, OneFootprintOfTwoFunctionsIsRefused) {
  auto h = readLibertyHeader(test::kit().shippedLiberty("tt_025C_1v80"));
  CellData a = inverter("sky130_fd_sc_hd__inv_1"), b = inverter("sky130_fd_sc_hd__inv_2");
  EXPECT_NO_THROW(writeLibrary(h, kCorner, {a, b}, "x"));
  b.functions[0].function = "A";
  EXPECT_THROW(writeLibrary(h, kCorner, {a, b}, "x"), Error);
  EXPECT_THROW(writeLibrary(h, kCorner, {b, a}, "x"), Error);
}

namespace {

using namespace wudel::independent;

FootprintCell fcell(const std::string& name, const std::string& footprint, bool inverting) {
  FootprintCell c{name, footprint, {"A"}, {"Y"}, {}};
  for (bool high : {false, true}) {
    LeakageRun r;
    r.state = {{"A", high}};
    r.measured = true;
    r.level = (high != inverting) ? 1.0 : 0.0;
    c.states.push_back(r);
  }
  return c;
}

double rowFigure(const std::vector<SummaryRow>& rows, const std::string& suffix) {
  for (auto& r : rows)
    if (r.name.size() >= suffix.size() && r.name.compare(r.name.size() - suffix.size(), suffix.size(), suffix) == 0) {
      EXPECT_EQ(r.pass, r.figure == 0) << r.name;
      return r.figure;
    }
  ADD_FAILURE() << "no row " << suffix;
  return NAN;
}

}  // namespace

TEST(Footprints, CleanCellsPassAndEachPlantedPairFails) {
  const std::vector<FootprintCell> clean = {fcell("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv", true),
                                            fcell("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv", true),
                                            fcell("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__buf", false),
                                            // one function, two footprints: a swap the library forgoes, allowed
                                            fcell("sky130_fd_sc_hd__clkinv_1", "sky130_fd_sc_hd__clkinv", true)};
  auto rows = judgeFootprints("c", clean, nullptr);
  for (const char* s : {"_missing", "_rule_differences", "_function_differences", "_truth_not_measured"}) EXPECT_EQ(rowFigure(rows, s), 0) << s;

  // buf_8 given inv's footprint: one function difference (with each inv), its rule broken too.
  for (bool reversed : {false, true}) {
    auto cells = clean;
    cells[2].footprint = "sky130_fd_sc_hd__inv";
    if (reversed) std::reverse(cells.begin(), cells.end());
    auto r = judgeFootprints("c", cells, nullptr);
    EXPECT_EQ(rowFigure(r, "_function_differences"), 2) << reversed;
    EXPECT_EQ(rowFigure(r, "_rule_differences"), 1) << reversed;
  }
  // A footprint that keeps the drive strength (no two strengths could swap): the rule.
  auto named = clean;
  named[1].footprint = "sky130_fd_sc_hd__inv_4";
  EXPECT_EQ(rowFigure(judgeFootprints("c", named, nullptr), "_rule_differences"), 1);
  auto missing = clean;
  missing[0].footprint.clear();
  EXPECT_EQ(rowFigure(judgeFootprints("c", missing, nullptr), "_missing"), 1);
  // A cell whose truth table was not measured, or has no logic level, cannot be judged: it fails.
  auto unmeasured = clean;
  unmeasured[0].states[1].measured = false;
  EXPECT_EQ(rowFigure(judgeFootprints("c", unmeasured, nullptr), "_truth_not_measured"), 1);
  auto midway = clean;
  midway[3].states[0].level = 0.5;
  EXPECT_EQ(rowFigure(judgeFootprints("c", midway, nullptr), "_truth_not_measured"), 1);
  auto empty = clean;
  empty[3].states.clear();
  EXPECT_EQ(rowFigure(judgeFootprints("c", empty, nullptr), "_truth_not_measured"), 1);
}

TEST(Footprints, OneCellsFootprintDiffersBetweenCorners) {
  std::map<std::string, std::map<std::string, std::string>> f = {
      {"inv_1", {{"a", "inv"}, {"b", "inv"}}}, {"buf_8", {{"a", "buf"}, {"b", "buf"}}}};
  EXPECT_TRUE(judgeFootprintsAcrossCorners(f).pass);
  f["buf_8"]["b"] = "buf_8";
  auto r = judgeFootprintsAcrossCorners(f);
  EXPECT_FALSE(r.pass);
  EXPECT_EQ(r.figure, 1);
}

namespace {

// A one-arc cell stating its limits, and limit runs of two vectors with the given transitions (s).
LibraryCell limitedCell(double maxTransition, double maxCapacitance) {
  LibraryCell lib;
  lib.name = "sky130_fd_sc_hd__x_1";
  lib.defaultMaxTransition = maxTransition;
  Pin a{"A", "input", "", 1e-15, 1e-15, 1e-15, 0, maxTransition};
  Pin y{"Y", "output", "!A", 0, 0, 0, maxCapacitance, maxTransition};
  lib.pins = {a, y};
  TimingGroup g;
  g.relatedPin = "A", g.pin = "Y", g.sense = "negative_unate";
  g.cellRise.index1 = {1e-11, maxTransition};
  g.cellRise.index2 = {1e-15, 1e-13};
  g.cellRise.values = {{1e-10, 2e-10}, {3e-10, 4e-10}};
  lib.timing = {g};
  return lib;
}

CellMeasurement limitRuns(const std::vector<double>& transitions) {
  CellMeasurement m;
  m.corner = "c", m.cell = "x";
  bool rises = true;
  for (double t : transitions) {
    ArcRun r;
    r.relatedPin = "A", r.pin = "Y", r.sense = "negative_unate", r.inputRises = rises;
    rises = !rises;
    r.measured = true;
    r.transition = t;
    m.limitRuns.push_back(r);
  }
  return m;
}

// The row, or a failing stand-in (and a test failure) when there is none.
const SummaryRow* judged(const Judgement& j, const std::string& suffix) {
  for (auto& r : j.rows)
    if (r.name == "independent_c_x_" + suffix) return &r;
  ADD_FAILURE() << "no row " << suffix;
  static const SummaryRow none{"none", 1, 0, false};
  return &none;
}

}  // namespace

// The slowest of the runs at the limits against max_transition, just inside and just past the
// spec's bound on either side; the faster run never decides (a min taken for the max).
TEST(IndependentLimits, JustInsideAndJustPastTheSpecsBoundOnEitherSide) {
  const double b = spec().independent.maxCapacitanceTransitionRelError, tmax = 1.5e-9;
  ASSERT_GT(b, 0);
  const auto lib = limitedCell(tmax, 1e-13);
  for (auto [share, pass] : std::vector<std::pair<double, bool>>{{1 + 0.99 * b, true}, {1 + 1.01 * b, false}, {1 - 0.99 * b, true}, {1 - 1.01 * b, false}})
    for (bool reversed : {false, true}) {
      // The other vector is 20 % faster: judged alone it would fail every case.
      std::vector<double> t = {share * tmax, 0.8 * share * tmax};
      if (reversed) std::reverse(t.begin(), t.end());
      auto j = judgeCell(lib, limitRuns(t));
      auto* r = judged(j, "max_capacitance_worst_abs_rel_error");
      EXPECT_EQ(r->pass, pass) << share << " " << reversed;
      EXPECT_NEAR(r->figure, std::fabs(share - 1), 1e-9);
      EXPECT_EQ(r->bound, b);
    }
}

TEST(IndependentLimits, MissingLimitsAndUnmeasuredRunsFail) {
  auto clean = judgeCell(limitedCell(1.5e-9, 1e-13), limitRuns({1.5e-9, 1.2e-9}));
  EXPECT_TRUE(judged(clean, "limits_not_written")->pass);
  EXPECT_TRUE(judged(clean, "max_transition_rule_differences")->pass);
  // No max_capacitance on the output: counted, and no run there to judge.
  auto nocap = judgeCell(limitedCell(1.5e-9, 0), limitRuns({}));
  EXPECT_FALSE(judged(nocap, "limits_not_written")->pass);
  EXPECT_FALSE(judged(nocap, "max_capacitance_not_judged")->pass);
  // No header default_max_transition.
  auto lib = limitedCell(1.5e-9, 1e-13);
  lib.defaultMaxTransition = 0;
  EXPECT_FALSE(judged(judgeCell(lib, limitRuns({1.5e-9})), "limits_not_written")->pass);
  // An output max_transition other than the largest slew of the tables.
  lib = limitedCell(1.5e-9, 1e-13);
  lib.pins[1].maxTransition = 3e-9;
  EXPECT_FALSE(judged(judgeCell(lib, limitRuns({3e-9})), "max_transition_rule_differences")->pass);
  // A run ngspice did not measure fails; it is never the slowest by default.
  auto m = limitRuns({1.5e-9, 9e-9});
  m.limitRuns[1].measured = false;
  auto j = judgeCell(limitedCell(1.5e-9, 1e-13), m);
  EXPECT_FALSE(judged(j, "limit_runs_not_measured")->pass);
}

TEST(LimitsReport, Buf8OverInv1JustPastTheSpecsLeastRatioInEitherOrder) {
  const double least = spec().limits.buf8OverInv1Min;
  ASSERT_GT(least, 1);
  for (auto [ratio, pass] : std::vector<std::pair<double, bool>>{{least * 1.001, true}, {least * 0.999, false}})
    for (bool reversed : {false, true}) {
      std::vector<LimitComparison> rows = {{"c1", "inv_1", "Y", 0.1, 0, 0, 0}, {"c1", "buf_8", "X", 0.1 * ratio, 0, 0, 0},
                                           {"c1", "nand2_1", "Y", 100, 0, 0, 0}};
      if (reversed) std::reverse(rows.begin(), rows.end());
      auto r = driveRatioRows(rows);
      ASSERT_EQ(r.size(), 1u);
      EXPECT_EQ(r[0].name, "limits_c1_max_capacitance_buf_8_over_inv_1");
      EXPECT_NEAR(r[0].figure, ratio, 1e-9);
      EXPECT_EQ(r[0].pass, pass) << ratio << " " << reversed;
      EXPECT_EQ(summaryComparison(r[0].name), "ge");
    }
  // A corner with both cells but one limit not written fails by name; a corner lacking buf_8 has no row.
  auto r = driveRatioRows({{"c1", "inv_1", "Y", 0.1, 0, 0, 0}, {"c1", "buf_8", "X", 0, 0, 0, 0}, {"c2", "inv_1", "Y", 0.1, 0, 0, 0}});
  ASSERT_EQ(r.size(), 1u);
  EXPECT_EQ(r[0].name, "limits_c1_max_capacitance_buf_8_over_inv_1_not_written");
  EXPECT_FALSE(r[0].pass);
}
