// One item just past its limit among many that pass: the check fails and names that item. A check
// that averaged, pooled or took the first item would pass here.
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "PathGateEdges.h"
#include "TestPaths.h"
#include "wudel/char/ShippedCompare.h"
#include "wudel/char/TableChecks.h"
#include "wudel/config/Spec.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/logic/Arcs.h"
#include "wudel/logic/ShippedReference.h"
#include "wudel/logic/SumOfProducts.h"
#include "wudel/mult/MultPathCheck.h"
#include "wudel/report/CsvTable.h"
#include "wudel/report/SummarySections.h"
#include "wudel/verify/GateRows.h"
#include "wudel/verify/PathGates.h"
#include "wudel/verify/PreDriver.h"
#include "wudel/verify/ToolChecks.h"

using namespace wudel;

namespace {

// Twelve points at |error| up to 4.85 %, alternating in sign; `at` replaced by `past`.
std::vector<double> heldOutErrors(size_t at, double past) {
  std::vector<double> e;
  for (int k = 0; k < 12; ++k) e.push_back((k % 2 ? -1 : 1) * (0.01 + 0.0035 * k));
  e.at(at) = past;
  return e;
}

CsvTable heldOutCsv(const std::vector<double>& errors) {
  CsvTable t;
  t.header = {"corner", "cell", "related_pin", "pin", "when", "table", "slew_ns", "load_pf",
              "direct_ns", "table_ns", "rel_error", "flag"};
  for (size_t k = 0; k < errors.size(); ++k)
    t.rows.push_back({"tt_025C_0v35", "inv_1", "A", "Y", "", "cell_rise", std::to_string(k + 1), "0.01", "1", "1",
                      std::to_string(errors[k]), ""});
  return t;
}

}  // namespace

TEST(OneOfMany, HeldOutPointJustPastEitherSideFailsTheCellAndIsNamed) {
  const std::string base = "heldout_tt_025C_0v35_inv_1";
  EXPECT_TRUE(heldOutRow(base, heldOutErrors(0, 0.0)).pass) << "the rest pass";
  for (size_t at : {size_t{0}, size_t{5}, size_t{11}})
    for (double past : {0.0501, -0.0501}) {
      auto errors = heldOutErrors(at, past);
      auto row = heldOutRow(base, errors);
      EXPECT_FALSE(row.pass) << at << " " << past;
      EXPECT_EQ(row.name, base + "_worst_abs_rel_error");
      EXPECT_NEAR(row.figure, 0.0501, 1e-12);
      // The digest names the point: its slew is at + 1.
      auto md = heldOutDigest(heldOutCsv(errors));
      EXPECT_NE(md.find("| 5.0 | A->Y cell_rise at " + std::to_string(at + 1) + " ns, 0.01 pF |"), std::string::npos)
          << md;
    }
}

namespace {
ShippedTable flatShipped(const std::string& from, double v) {
  ShippedTable s;
  s.relatedPin = from;
  s.pin = "Y";
  s.table = "cell_fall";
  s.timingSense = "negative_unate";
  s.index1 = {0.01, 0.1, 1.0};
  s.index2 = {0.001, 0.01, 0.1};
  s.values.assign(3, std::vector<double>{v, 2 * v, 4 * v});
  return s;
}

ArcTables oursScaled(const ShippedTable& s, double scale) {
  ArcTables a;
  a.arc.cell = "sky130_fd_sc_hd__x";
  a.arc.relatedPin = s.relatedPin;
  a.arc.pin = s.pin;
  a.arc.timingSense = s.timingSense;
  NldmTable t;
  t.index1 = s.index1;
  t.index2 = s.index2;
  for (auto& row : s.values) {
    t.values.emplace_back();
    for (double v : row) t.values.back().push_back({v * scale, ""});
  }
  a.tables["cell_fall"] = t;
  return a;
}
}  // namespace

// Four arcs 20 % off the kit, one of them 25.01 % (above or below): the cell's cell_fall fails on
// that arc, named, while the median over all arcs' points stays at 20 %.
TEST(OneOfMany, ShippedArcJustPastEitherSideFailsTheTableAndIsNamed) {
  const std::vector<std::string> pins = {"A", "B", "C", "D"};
  std::vector<ShippedTable> shipped;
  for (size_t k = 0; k < pins.size(); ++k) shipped.push_back(flatShipped(pins[k], 0.1 * (k + 1)));
  for (size_t at = 0; at < pins.size(); ++at)
    for (auto [inside, past] : {std::pair<double, double>{1.20, 1.2501}, {0.80, 0.7499}}) {
      std::vector<ArcTables> ours;
      for (size_t k = 0; k < pins.size(); ++k) ours.push_back(oursScaled(shipped[k], k == at ? past : inside));
      auto cmp = compareWithShipped("sky130_fd_sc_hd__x", ours, shipped);
      int seen = 0;
      for (auto& c : cmp) {
        if (c.table != "cell_fall") continue;
        ++seen;
        EXPECT_FALSE(c.pass) << pins[at] << " " << past;
        EXPECT_EQ(c.worstArc, pins[at] + "->Y");
        EXPECT_NEAR(c.medianRelError, std::fabs(past - 1), 1e-9);
        EXPECT_NEAR(c.pooledMedianRelError, std::fabs(inside - 1), 1e-9) << "pooled, the one arc hides";
        auto rows = shippedComparisonRows("char_shipped_tt_025C_1v80_x", c);
        ASSERT_EQ(rows.size(), 1u);
        EXPECT_FALSE(rows[0].pass);
        EXPECT_EQ(rows[0].name, "char_shipped_tt_025C_1v80_x_cell_fall");
      }
      EXPECT_EQ(seen, 1);
    }
}

// One point of a 4 x 5 table a hair below its lower-load neighbour, the rest rising: one
// violation, naming its slew row and both loads.
TEST(OneOfMany, OnePointFallingWithLoadIsTheOneViolationNamed) {
  NldmTable t;
  t.index1 = {0.01, 0.05, 0.2, 1.0};
  t.index2 = {0.001, 0.003, 0.01, 0.03, 0.1};
  for (size_t i = 0; i < t.index1.size(); ++i) {
    t.values.emplace_back();
    for (size_t j = 0; j < t.index2.size(); ++j) t.values.back().push_back({0.02 * (i + 1) + 0.1 * j, ""});
  }
  ASSERT_TRUE(loadMonotonicityViolations(t, "cell_rise").empty());
  // Just past the spec's slack below [2][2] (0.26): [2][2] -> [2][3] falls, [2][3] -> [2][4] rises.
  const double slack = spec().bounds.tableLoadSlack;
  const double before = *t.values[2][2].value;
  t.values[2][3].value = before * (1 - 1.01 * slack) - 1e-12;
  auto v = loadMonotonicityViolations(t, "cell_rise");
  ASSERT_EQ(v.size(), 1u);
  EXPECT_EQ(v[0].rfind("cell_rise[2]: 0.26 at load 0.01 falls to ", 0), 0u) << v[0];
  EXPECT_NE(v[0].find(" at load 0.03"), std::string::npos) << v[0];
  t.values[2][3].value = before * (1 - 0.99 * slack);
  EXPECT_TRUE(loadMonotonicityViolations(t, "cell_rise").empty()) << "within the slack";
}

// Two edges of a path: either one just past, on either side, fails the path's row.
TEST(OneOfMany, PathEdgeJustPastEitherSideFailsThePath) {
  auto edges = [](const std::string& late, double e) {
    std::vector<PathGateResult> out;
    for (const char* edge : {"rise", "fall"}) out.push_back(test::pathEdge(edge, edge == late ? 2 * (1 + e) : 2 * 1.05, 2));
    return out;
  };
  for (const char* late : {"rise", "fall"}) {
    EXPECT_TRUE(pathGateRow(edges(late, 0.0999)).pass) << late;
    for (double e : {0.1001, -0.1001}) {
      auto row = pathGateRow(edges(late, e));
      EXPECT_FALSE(row.pass) << late << " " << e;
      EXPECT_EQ(row.name, "paths_tt_025C_0v35_chain_fo2_worst_abs_rel_error");
      EXPECT_NEAR(row.figure, 0.1001, 1e-9);
    }
  }
}

// The pre-driver rows of every path and fanout at a corner, one edge of one of them 10.01 % off:
// that row alone fails, named.
TEST(OneOfMany, OnePreDriverPathJustPastIsTheOneFailingRow) {
  std::vector<SummaryRow> rows;
  for (auto& path : {chainPath(), inv5Path()})
    for (int f : pathGateFanouts()) {
      std::vector<PathGateResult> edges;
      for (const char* edge : {"rise", "fall"}) {
        bool planted = path.name == "inv5" && f == 2 && std::string(edge) == "fall";
        auto r = test::pathEdge(edge, planted ? 2 * 1.1001 : 2 * 1.09, 2);
        r.path = path.name, r.fanout = f, r.driver = "inv_1_fo" + std::to_string(f);
        edges.push_back(r);
      }
      rows.push_back(preDriverGateRow(edges));
    }
  ASSERT_EQ(rows.size(), 6u);
  std::vector<std::string> failed;
  for (auto& r : rows)
    if (!r.pass) failed.push_back(r.name);
  EXPECT_EQ(failed, std::vector<std::string>{"paths_predriver_tt_025C_0v35_inv5_fo2_worst_abs_rel_error"});
}

// nand3_2 as the kit draws it, one arc's sense written wrong among three: one difference, naming
// that arc.
TEST(OneOfMany, OneArcSenseWrongIsTheOneSenseDifferenceNamed) {
  auto netlist = CellNetlist::readFile(test::kit().cellNetlist());
  auto shipped = parseLibertyFile(test::kit().shippedLiberty("tt_025C_1v80"));
  const std::string cell = "sky130_fd_sc_hd__nand3_2";
  const Subckt& sc = netlist.cell(cell);
  auto functions = deriveFunctions(sc);
  auto good = enumerateArcs(sc, functions);
  ASSERT_EQ(good.size(), 3u);
  EXPECT_TRUE(compareWithShipped(functions, good, {"A", "B", "C"}, *shipped->child("cell", cell)).empty());
  for (size_t at = 0; at < good.size(); ++at) {
    auto arcs = good;
    arcs[at].timingSense = "positive_unate";
    auto problems = compareWithShipped(functions, arcs, {"A", "B", "C"}, *shipped->child("cell", cell));
    ASSERT_FALSE(problems.empty()) << at;
    for (auto& p : problems) EXPECT_NE(p.find("arc " + arcs[at].relatedPin + "->Y"), std::string::npos) << p;
  }
}

// Six held side nets of the 4x4 path swinging up to 9 % of VDD, one of them 10.01 %: the row
// fails on that excursion and the net is the one named, wherever it is listed.
TEST(OneOfMany, SideNetJustPastFailsTheMultiplierPathAndIsNamed) {
  const double vdd = 0.6;
  const std::vector<std::string> nets = {"_01_", "_02_", "_03_", "_04_", "_05_", "_06_"};
  for (size_t at = 0; at < nets.size(); ++at) {
    std::vector<double> swings;
    for (size_t n = 0; n < nets.size(); ++n) swings.push_back(vdd * (n == at ? 0.1001 : 0.04 + 0.01 * n));
    auto [excursion, net] = worstSideExcursion(swings, nets, vdd);
    EXPECT_NEAR(excursion, 0.1001, 1e-12) << at;
    EXPECT_EQ(net, nets[at]);
    EXPECT_FALSE(sideExcursionRow("tt_025C_0v60", excursion).pass);
    swings[at] = vdd * 0.0999;
    auto [inside, net2] = worstSideExcursion(swings, nets, vdd);
    EXPECT_TRUE(sideExcursionRow("tt_025C_0v60", inside).pass) << at;
    EXPECT_EQ(net2, nets[at]);
  }
  EXPECT_EQ(worstSideExcursion({}, {}, vdd).second, "") << "no side net, none named";
}

// OpenSTA reading a library of seven cells: one warning among the cells' lines is the one problem,
// quoted; one cell dropped (six read) is a problem of its own.
TEST(OneOfMany, OneOpenStaWarningAmongTheCellsIsTheProblemQuoted) {
  std::string cells;
  for (int k = 0; k < 7; ++k) cells += "wudel: cell c" + std::to_string(k) + "\n";
  const std::string warning = "Warning: x.lib line 812, cell c3 pin Y: table index is not increasing.";
  auto clean = judgeStaRead("wudel: read 7 cells from x.lib\n" + cells, 0, 7);
  EXPECT_TRUE(clean.problems.empty());
  auto warned = judgeStaRead("wudel: read 7 cells from x.lib\n" + cells.substr(0, 45) + warning + "\n" + cells.substr(45), 0, 7);
  ASSERT_EQ(warned.problems.size(), 1u);
  EXPECT_NE(warned.problems[0].find("line 812, cell c3"), std::string::npos) << warned.problems[0];
  auto dropped = judgeStaRead("wudel: read 6 cells from x.lib\n" + cells, 0, 7);
  ASSERT_EQ(dropped.problems.size(), 1u);
  EXPECT_EQ(dropped.problems[0], "OpenSTA read 6 cells, the library holds 7");
}

// The other terms of the same verdicts: one held-out point without a figure among twelve that
// pass, and one arc the kit does not ship among four that agree, each fail by a row of its own.
TEST(OneOfMany, OnePointWithoutFigureOrOneArcUnmatchedFails) {
  auto errors = heldOutErrors(4, NAN);
  auto row = heldOutRow("heldout_tt_025C_0v35_inv_1", errors);
  EXPECT_FALSE(row.pass);
  EXPECT_EQ(row.name, "heldout_tt_025C_0v35_inv_1_no_figure");
  std::vector<ShippedTable> shipped;
  std::vector<ArcTables> ours;
  for (const char* pin : {"A", "B", "C", "D"}) {
    shipped.push_back(flatShipped(pin, 0.1));
    ours.push_back(oursScaled(shipped.back(), 1.0));
  }
  shipped.erase(shipped.begin() + 2);  // the kit has no C->Y
  int seen = 0;
  for (auto& c : compareWithShipped("sky130_fd_sc_hd__x", ours, shipped)) {
    if (c.table != "cell_fall") continue;
    ++seen;
    EXPECT_FALSE(c.pass);
    EXPECT_EQ(c.missing, 1u);
    auto rows = shippedComparisonRows("char_shipped_tt_025C_1v80_x", c);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_TRUE(rows[0].pass) << "the arcs that match agree";
    EXPECT_EQ(rows[1].name, "char_shipped_tt_025C_1v80_x_cell_fall_missing_points");
    EXPECT_FALSE(rows[1].pass);
  }
  EXPECT_EQ(seen, 1);
}
