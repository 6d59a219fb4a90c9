// Just past each limit, on each side: every gate kind's own decision function fed a figure just
// inside its bound (passes) and just past it on every side that can be crossed (fails). The figures
// are literals: with the spec test (tests/spec_test.cpp) they pin the bounds from both ends.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include "PathGateEdges.h"
#include "StepAccuracy.h"
#include "TestRig.h"
#include "TestPaths.h"
#include "wudel/char/ShippedCompare.h"
#include "wudel/char/TableChecks.h"
#include "wudel/config/Spec.h"
#include "wudel/extract/NetlistSource.h"
#include "wudel/kit/Kit.h"
#include "wudel/mc/Statistics.h"
#include "wudel/spice/DeckTemplate.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/VerifyChecks.h"
#include "wudel/verify/GateRows.h"
#include "wudel/verify/HeldOut.h"
#include "wudel/verify/PathGates.h"
#include "wudel/verify/PocvCheck.h"
#include "wudel/verify/ToolChecks.h"
#include "wudel/verify/ToolProcess.h"
#include "wudel/verify/PreDriver.h"

using namespace wudel;

namespace {

const char* kInv = "sky130_fd_sc_hd__inv_1";

// STA's arrival (1 + e) against SPICE's 1 on one edge, the other edge exact: five inv_1 at fanout
// 4, tt_025C_1v80.
std::vector<PathGateResult> pathEdges(double e) {
  std::vector<PathGateResult> out = {test::pathEdge("rise", 1, 1), test::pathEdge("fall", 1 + e, 1)};
  for (auto& r : out) r.corner = Corner{"tt", 25, 1.8}, r.path = "inv5", r.fanout = 4;
  return out;
}

}  // namespace

TEST(JustPast, HeldOutWorstFivePercentEitherSign) {
  const std::string base = "heldout_tt_025C_0v35_inv_1";
  EXPECT_TRUE(heldOutRow(base, {0.0499, -0.0499, 0.01}).pass);
  auto slow = heldOutRow(base, {0.01, 0.0501});
  EXPECT_FALSE(slow.pass);
  EXPECT_EQ(slow.name, base + "_worst_abs_rel_error");
  EXPECT_EQ(slow.bound, spec().bounds.heldOutWorst);
  EXPECT_FALSE(heldOutRow(base, {-0.0501, 0.01}).pass) << "a table too fast is as wrong as one too slow";
  EXPECT_FALSE(heldOutRow(base, {}).pass) << "no point is no pass";
}

TEST(JustPast, PathGateTenPercentSlowerAndFaster) {
  EXPECT_TRUE(pathGateRow(pathEdges(0.0999)).pass);
  EXPECT_TRUE(pathGateRow(pathEdges(-0.0999)).pass);
  auto slower = pathGateRow(pathEdges(0.1001));
  EXPECT_FALSE(slower.pass);
  EXPECT_EQ(slower.bound, spec().bounds.pathWorst);
  EXPECT_FALSE(pathGateRow(pathEdges(-0.1001)).pass);
}

// The same bound for the paths with the path's own real pre-driver at a, under their own names.
TEST(JustPast, PreDriverPathGateTenPercentSlowerAndFaster) {
  EXPECT_TRUE(preDriverGateRow(pathEdges(0.0999)).pass);
  EXPECT_TRUE(preDriverGateRow(pathEdges(-0.0999)).pass);
  auto slower = preDriverGateRow(pathEdges(0.1001));
  EXPECT_FALSE(slower.pass);
  EXPECT_EQ(slower.name, "paths_predriver_tt_025C_1v80_inv5_fo4_worst_abs_rel_error");
  EXPECT_EQ(slower.bound, spec().bounds.pathWorst);
  EXPECT_FALSE(preDriverGateRow(pathEdges(-0.1001)).pass);
}

TEST(JustPast, PathFourTenPercentSlowerAndFaster) {
  EXPECT_TRUE(path4Row("tt_025C_1v80", "rise", 0.0999).pass);
  EXPECT_TRUE(path4Row("tt_025C_1v80", "fall", -0.0999).pass);
  EXPECT_FALSE(path4Row("tt_025C_1v80", "rise", 0.1001).pass);
  EXPECT_FALSE(path4Row("tt_025C_1v80", "fall", -0.1001).pass);
  EXPECT_EQ(path4Row("tt_025C_1v80", "rise", 0).bound, spec().bounds.pathWorst);
}

TEST(JustPast, MultiplierPathTenPercentAndSideInputTenPercentOfVdd) {
  EXPECT_TRUE(mult4PathRow("tt_025C_1v80", "rise", 0.0999).pass);
  EXPECT_TRUE(mult4PathRow("tt_025C_1v80", "rise", -0.0999).pass);
  EXPECT_FALSE(mult4PathRow("tt_025C_1v80", "rise", 0.1001).pass);
  EXPECT_FALSE(mult4PathRow("tt_025C_1v80", "rise", -0.1001).pass);
  // An excursion is a magnitude: one side only.
  EXPECT_TRUE(sideExcursionRow("tt_025C_1v80", 0.0999).pass);
  EXPECT_FALSE(sideExcursionRow("tt_025C_1v80", 0.1001).pass);
  EXPECT_EQ(sideExcursionRow("tt_025C_1v80", 0).bound, spec().bounds.sideInputExcursion);
}

TEST(JustPast, StatisticalPathTenPercentEitherSign) {
  const std::string name = "pocv_inv5_tt_025C_0v35_rise";
  for (const char* label : {"mean", "late_q95"}) {
    EXPECT_TRUE(pocvRow(name, label, 0.0999).pass);
    EXPECT_TRUE(pocvRow(name, label, -0.0999).pass);
    EXPECT_FALSE(pocvRow(name, label, 0.1001).pass);
    EXPECT_FALSE(pocvRow(name, label, -0.1001).pass);
  }
  EXPECT_EQ(pocvRow(name, "mean", 0).bound, spec().bounds.pocv);
  // An early arrival below zero at any reported quantile is no arrival: a count, failing at one.
  EXPECT_TRUE(countRow(name + "_negative_early_arrivals", 0).pass);
  EXPECT_FALSE(countRow(name + "_negative_early_arrivals", 1).pass);
}

// The kit's own inv_1 tables as ours, every cell_rise value scaled: each arc's median error is the
// scale's, on either side of the shipped value.
TEST(JustPast, ShippedMedianTwentyFivePercentEitherSign) {
  Kit kit = test::kit();
  const std::string lib = kit.shippedLiberty("tt_025C_1v80");
  auto shipped = readShippedTables(lib, kInv);
  auto judged = [&](double scale) {
    auto ours = libraryTables(lib, kInv);
    for (auto& row : ours.at(0).tables.at("cell_rise").values)
      for (auto& p : row) p.value = *p.value * scale;
    for (auto& c : compareWithShipped(kInv, ours, shipped))
      if (c.table == "cell_rise") {
        auto rows = shippedComparisonRows("char_shipped_tt_025C_1v80_inv_1", c);
        EXPECT_EQ(rows.size(), 1u);
        EXPECT_EQ(rows.at(0).bound, spec().bounds.shippedMedianPlain);
        EXPECT_EQ(rows.at(0).pass, c.pass);
        return c.pass;
      }
    ADD_FAILURE() << "no cell_rise comparison";
    return true;
  };
  EXPECT_TRUE(judged(1.2499));
  EXPECT_TRUE(judged(0.7501));
  EXPECT_FALSE(judged(1.2501));
  EXPECT_FALSE(judged(0.7499));
}

// The same on extracted netlists: the spec's bound for them, under their own row names.
TEST(JustPast, ShippedMedianTenPercentEitherSignOnExtractedNetlists) {
  Kit kit = test::kit();
  const std::string lib = kit.shippedLiberty("tt_025C_1v80");
  auto shipped = readShippedTables(lib, kInv);
  auto judged = [&](double scale) {
    auto ours = libraryTables(lib, kInv);
    for (auto& row : ours.at(0).tables.at("fall_transition").values)
      for (auto& p : row) p.value = *p.value * scale;
    for (auto& c : compareWithShipped(kInv, ours, shipped, spec().bounds.shippedMedianExtracted))
      if (c.table == "fall_transition") {
        auto rows = shippedComparisonRows("char_shipped_extracted_tt_025C_1v80_inv_1", c);
        EXPECT_EQ(rows.size(), 1u);
        EXPECT_EQ(rows.at(0).bound, spec().bounds.shippedMedianExtracted);
        EXPECT_EQ(rows.at(0).pass, c.pass);
        return c.pass;
      }
    ADD_FAILURE() << "no fall_transition comparison";
    return true;
  };
  EXPECT_TRUE(judged(1.0999));
  EXPECT_TRUE(judged(0.9001));
  EXPECT_FALSE(judged(1.1001));
  EXPECT_FALSE(judged(0.8999));
}

// The LVS sign-off's two counts per cell, bound 0: one port out of order, or no unique match, fails.
TEST(JustPast, OnePortOutOfOrderOrOneLvsMismatchFailsTheCell) {
  CellSignOff clean;
  clean.cell = kInv;
  clean.lvs.ran = clean.lvs.match = true;
  for (auto& r : signOffRows({clean})) {
    EXPECT_TRUE(r.pass) << r.name;
    EXPECT_EQ(r.bound, spec().bounds.problems);
  }
  CellSignOff port = clean;
  port.portDifferences = {"position 1: Y where the schematic has A"};
  EXPECT_FALSE(signOffRows({port}).at(0).pass);
  EXPECT_TRUE(signOffRows({port}).at(1).pass);
  CellSignOff mismatch = clean;
  mismatch.lvs.match = false;
  EXPECT_FALSE(signOffRows({mismatch}).at(1).pass);
  CellSignOff noVerdict = clean;
  noVerdict.lvs.ran = false;
  EXPECT_FALSE(signOffRows({noVerdict}).at(1).pass);
}

TEST(JustPast, OneOpenStaWarningFailsTheLibraryRead) {
  const std::string read = "wudel: read 2 cells from x.lib\nwudel: cell a\nwudel: cell b\n";
  auto clean = judgeStaRead(read, 0, 2);
  EXPECT_TRUE(countRow("sta_reads_tt_025C_1v80_1_libs_problems", clean.problems.size()).pass);
  auto warned = judgeStaRead("Warning: x.lib line 3, default_max_transition is 0.\n" + read, 0, 2);
  EXPECT_EQ(warned.problems.size(), 1u);
  auto row = countRow("sta_reads_tt_025C_1v80_1_libs_problems", warned.problems.size());
  EXPECT_FALSE(row.pass);
  EXPECT_EQ(row.bound, spec().bounds.problems);
}

TEST(JustPast, YosysMapWithZeroCellsFails) {
  const std::string stat = "Printing statistics.\n\n=== adder4 ===\n\n   Number of cells: ";
  auto none = parseYosysMap(stat + "0\n");
  EXPECT_EQ(none.cellCount, 0);
  EXPECT_FALSE(yosysCellsRow("tt_025C_1v80", none.cellCount).pass);
  auto one = parseYosysMap(stat + "1\n");
  EXPECT_EQ(one.cellCount, 1);
  EXPECT_TRUE(yosysCellsRow("tt_025C_1v80", one.cellCount).pass);
  EXPECT_EQ(yosysCellsRow("tt_025C_1v80", 1).bound, spec().bounds.yosysMapCellsMin);
  EXPECT_TRUE(countRow("yosys_maps_adder4_tt_025C_1v80_problems", one.problems.size()).pass);
  EXPECT_FALSE(countRow("yosys_maps_adder4_tt_025C_1v80_problems", 1).pass);
}

TEST(JustPast, OnePointThatFallsWithLoadFailsTheTable) {
  NldmTable t;
  t.index1 = {0.01, 0.1};
  t.index2 = {0.001, 0.01, 0.1};
  t.values = {{{0.02, ""}, {0.05, ""}, {0.3, ""}}, {{0.04, ""}, {0.06, ""}, {0.4, ""}}};
  EXPECT_TRUE(countRow("char_delay_rises_with_load_violations", loadMonotonicityViolations(t, "cell_rise").size()).pass);
  t.values[1][2].value = 0.06 * (1 - 1e-9);  // one point, a hair below its neighbour
  auto v = loadMonotonicityViolations(t, "cell_rise");
  EXPECT_EQ(v.size(), 1u);
  EXPECT_FALSE(countRow("char_delay_rises_with_load_violations", v.size()).pass);
}

TEST(JustPast, CountsSensesNetlistAndPowerFailAtOne) {
  for (const char* name : {"senses_tt_025C_1v80_nand3_2_differences", "sta_report_power_path4_tt_025C_1v80_problems",
                           "mult_yosys_sta_mult4_tt_025C_1v80_problems", "paths_tt_025C_1v80_inv5_fo4_sta_failed"}) {
    EXPECT_TRUE(countRow(name, 0).pass) << name;
    EXPECT_FALSE(countRow(name, 1).pass) << name;
  }
  EXPECT_TRUE(netlistRow("netlist_a21oi_2_A1_gates_width_difference_um", 0).pass);
  EXPECT_FALSE(netlistRow("netlist_a21oi_2_A1_gates_width_difference_um", 1e-4).pass);
}

// A table value 0.501 % off its fixed-step reference fails, 0.499 % passes, either side.
TEST(JustPast, StepAccuracyHalfAPercentEitherSign) {
  NldmRequest q{test::inv1Arc(), Corner{"tt", 25, 1.80}, {0.01, 0.1}, {0.001, 0.01}};
  const ArcTables ref = test::flatStepArc(q.arc);
  auto failures = [&](double factor) {
    ArcTables got = ref;
    got.tables["rise_transition"].values[1][0].value = 0.05 * factor;
    test::StepAccuracy acc;
    compareStepAccuracy(q, got, ref, spec().bounds.stepAccuracy, acc);
    return acc.failures.size();
  };
  EXPECT_EQ(failures(1.00499), 0u);
  EXPECT_EQ(failures(0.99501), 0u);
  EXPECT_EQ(failures(1.00501), 1u);
  EXPECT_EQ(failures(0.99499), 1u);
}

// The path type a timing script echoes decides whether its figure counts at all: the spec's (max)
// is the only one that does; a min report, or one that names none, is no figure.
TEST(MinNeverForMax, ThePathTypeOfEveryTimingScriptIsChecked) {
  EXPECT_EQ(pathTypeProblem("@@ rise 1 2\n@@ path_type rise max\n@@ path_type fall max\n"), "");
  EXPECT_EQ(pathTypeProblem("@@ path 1\n@@ path_type max\n"), "");
  EXPECT_NE(pathTypeProblem("@@ path_type rise max\n@@ path_type fall min\n"), "");
  EXPECT_NE(pathTypeProblem("@@ path_type min\n"), "");
  EXPECT_NE(pathTypeProblem("@@ rise 1 2\n@@ fall 1 2\n"), "");
}

namespace {
// The POCV fixture library (tests/cases/pocv/inv_chain.lib.in): five stages of 1 ns, each with
// mean shift 0.1 and std_dev 0.2: the late 95 % arrival 5.5 + 1.645 x 0.2 sqrt(5), the early one
// as far below the mean.
std::string fixtureLibrary(const std::string& dir) {
  auto t = DeckTemplate::fromText(readFile(test::casePath("pocv/inv_chain.lib.in")), "lib");
  writeFileAtomic(dir + "/chain.lib", t.render({{"SHIFT", "0.1"}, {"STD", "0.2"}, {"SKEW", "0"}}));
  return dir + "/chain.lib";
}

// 100 samples of the path delay at the normal quantiles (i + 0.5) / 100 of its late distribution.
std::vector<double> spiceSamples() {
  std::vector<double> x;
  for (int i = 0; i < 100; ++i) x.push_back(5.5 + 0.2 * std::sqrt(5.0) * normalQuantile((i + 0.5) / 100));
  return x;
}
}  // namespace

// The statistical check with the early (min) quantile where the late (max) belongs: OpenSTA itself
// times the fixture both ways. The min report is refused by the check (no figure), and its
// figure, had it been taken, is far past the bound; the max report passes.
TEST(MinNeverForMax, StatisticalPathWithTheEarlyQuantileFails) {
  ASSERT_EQ(std::system("command -v sta >/dev/null 2>&1"), 0) << "OpenSTA (sta) is not on PATH";
  const std::string dir = test::freshDir("minmax-pocv");
  const std::string lib = fixtureLibrary(dir);
  auto late = staPocvTiming(lib, 1, 0.005, "max");
  auto judge = [&](const StaPocvPath& p) {
    std::vector<SummaryRow> rows;
    for (auto& f : comparePocv(spiceSamples(), 5.0, p))
      if (f.quantity == "quantile" && f.z == spec().sta.pocvCheckedZ) rows.push_back(pocvRow("pocv", "q95", f.relError()));
    EXPECT_EQ(rows.size(), 1u);
    return rows.empty() ? true : rows[0].pass;
  };
  EXPECT_TRUE(judge(late.rise));
  EXPECT_TRUE(judge(late.fall));
  EXPECT_THROW(staPocvTiming(lib, 1, 0.005, "min"), Error);
  // The min run's own figures, past the path-type check: the early quantile misses by ~24 %.
  auto out = runTool({"sta", "-no_init", "-no_splash", "-exit", toolScriptPath("sta/pocv_path.tcl")}, dir,
                     {{"WUDEL_LIB", lib}, {"WUDEL_SLEW", "1"}, {"WUDEL_LOAD", "0.005"}, {"WUDEL_PATH_DELAY", "min"},
                      {"WUDEL_POCV_MODE", spec().sta.pocvMode}, {"WUDEL_QUANTILES", "1.6448536269514722 2.3263478740408408 3"}});
  std::string asIfLate = std::regex_replace(out.output, std::regex("path_type (rise|fall) min"), "path_type $1 max");
  auto early = parseStaPocv(asIfLate, spec().sta.pocvQuantilesZ);
  EXPECT_LT(early.rise.quantileNs[0], early.rise.meanNs);
  EXPECT_FALSE(judge(early.rise));
  EXPECT_FALSE(judge(early.fall));
  std::filesystem::remove_all(dir);
}

// The early arrivals must come from OpenSTA's min path: a max report where the early one belongs is
// refused (no figure), and its figure, had it been taken, misses the lower quantile by far; the min
// report, against the samples' 5 % quantile, is within the bound in skew_normal mode. In normal mode
// OpenSTA leaves the mean shift out (early = nominal - z sigma: 5 stages of 1 ns nominal, 0.1 ns of
// shift and 0.2 ns of std_dev each), which the fixture's shift puts past the bound.
TEST(MinNeverForMax, StatisticalPathEarlyFromTheLatePathFails) {
  ASSERT_EQ(std::system("command -v sta >/dev/null 2>&1"), 0) << "OpenSTA (sta) is not on PATH";
  const std::string dir = test::freshDir("minmax-pocv-early");
  const std::string lib = fixtureLibrary(dir);
  // The made-up samples are the late distribution; their mirror about the mean is the early one.
  std::vector<double> x;
  for (double v : spiceSamples()) x.push_back(5.5 - (v - 5.5));
  auto judge = [&](const StaPocvPath& p) {
    for (auto& f : comparePocvEarly(x, p))
      if (f.z == spec().sta.pocvCheckedZ) return pocvRow("pocv", "early_q05", f.relError()).pass;
    ADD_FAILURE() << "no early figure at the spec's quantile";
    return true;
  };
  auto early = staPocvEarly(lib, 1, 0.005, "skew_normal");
  EXPECT_TRUE(judge(early.rise));
  EXPECT_TRUE(judge(early.fall));
  auto normal = staPocvEarly(lib, 1, 0.005, "normal");
  EXPECT_NEAR(normal.rise.quantileNs[0], 5.0 - spec().sta.pocvCheckedZ * 0.2 * std::sqrt(5.0), 2e-3);
  EXPECT_FALSE(judge(normal.rise));
  auto out = runTool({"sta", "-no_init", "-no_splash", "-exit", toolScriptPath("sta/pocv_path.tcl")}, dir,
                     {{"WUDEL_LIB", lib}, {"WUDEL_SLEW", "1"}, {"WUDEL_LOAD", "0.005"}, {"WUDEL_PATH_DELAY", "max"},
                      {"WUDEL_POCV_MODE", spec().sta.pocvMode}, {"WUDEL_QUANTILES", "1.6448536269514722 2.3263478740408408 3"}});
  EXPECT_THROW(parseStaPocv(out.output, spec().sta.pocvQuantilesZ, "min"), Error);
  std::string asIfEarly = std::regex_replace(out.output, std::regex("path_type (rise|fall) max"), "path_type $1 min");
  auto late = parseStaPocv(asIfEarly, spec().sta.pocvQuantilesZ, "min");
  EXPECT_FALSE(judge(late.rise));
  EXPECT_FALSE(judge(late.fall));
  std::filesystem::remove_all(dir);
}

// A library with LVF is timed in each of OpenSTA's modes with no warning; a garbled LVF group (one
// value short) and a missing library each give problems, never a clean count.
TEST(JustPast, PocvModesReadCleanOrNamed) {
  ASSERT_EQ(std::system("command -v sta >/dev/null 2>&1"), 0) << "OpenSTA (sta) is not on PATH";
  const std::string dir = test::freshDir("pocv-modes");
  auto t = DeckTemplate::fromText(readFile(test::casePath("pocv/inv_chain.lib.in")), "lib");
  writeFileAtomic(dir + "/clean.lib", t.render({{"SHIFT", "0.1"}, {"STD", "0.2"}, {"SKEW", "0.5"}}));
  for (auto& p : staPocvModeProblems(dir + "/clean.lib", 1, 0.005, dir)) ADD_FAILURE() << p;
  std::string garbled = readFile(dir + "/clean.lib");
  auto at = garbled.find("ocv_std_dev_cell_rise (t2) { values (\"0.2, 0.2\"");
  ASSERT_NE(at, std::string::npos);
  garbled.replace(garbled.find("\"0.2, 0.2\"", at), 10, "\"0.2\"");
  writeFileAtomic(dir + "/garbled.lib", garbled);
  EXPECT_FALSE(staPocvModeProblems(dir + "/garbled.lib", 1, 0.005, dir).empty());
  EXPECT_FALSE(staPocvModeProblems(dir + "/absent.lib", 1, 0.005, dir).empty());
  std::filesystem::remove_all(dir);
}

// The path gates' script asked for min: the report says so, the check refuses it, and the gate's
// row is a failing sta_failed row; asked for max it times the same chain.
TEST(MinNeverForMax, PathGateTimedAsMinFails) {
  ASSERT_EQ(std::system("command -v sta >/dev/null 2>&1"), 0) << "OpenSTA (sta) is not on PATH";
  const std::string dir = test::freshDir("minmax-path");
  const std::string lib = fixtureLibrary(dir);
  const std::string v = std::string(WUDEL_SOURCE_DIR) + "/sta/inv_chain5.v";
  auto t = staPathNet(lib, v, "inv_chain5", 1, 0.005, dir + "/sta", "max");
  EXPECT_GT(t.riseNs, 0);
  EXPECT_THROW(staPathNet(lib, v, "inv_chain5", 1, 0.005, dir + "/sta", "min"), Error);
  auto edges = pathEdges(0);
  for (auto& e : edges) e.measured = false, e.staFailed = true;
  auto row = pathGateRow(edges);
  EXPECT_FALSE(row.pass);
  EXPECT_EQ(row.name, "paths_tt_025C_1v80_inv5_fo4_sta_failed");
  std::filesystem::remove_all(dir);
}
