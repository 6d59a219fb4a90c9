#include <gtest/gtest.h>

#include "wudel/report/CsvTable.h"
#include "wudel/report/SummarySections.h"

using namespace wudel;

namespace {
CsvTable table(std::vector<std::string> header, std::vector<std::vector<std::string>> rows) {
  CsvTable t;
  t.header = std::move(header);
  t.rows = std::move(rows);
  return t;
}
}  // namespace

TEST(ReportDigest, GlanceCountsPassesAndListsOnlyTheFailingChecks) {
  auto s = table({"name", "figure", "bound", "pass"},
                 {{"a_ok", "0.01", "0.05", "true"}, {"b_bad", "0.16", "0.05", "false"}, {"c_ok", "0", "0", "true"}});
  auto md = checksAtAGlance(s);
  EXPECT_NE(md.find("Checks passed: 2 of 3"), std::string::npos) << md;
  EXPECT_NE(md.find("| b_bad | 0.16 | 0.05 |"), std::string::npos) << md;
  EXPECT_EQ(md.find("a_ok"), std::string::npos) << md;
}

// The figures' digest: per figure its worst row, where it lies and how many rows fail; a figure
// that could not be judged is counted apart.
TEST(ReportDigest, FiguresDigestTakesTheWorstRowPerFigureAndCountsFailures) {
  auto s = table({"name", "figure", "bound", "pass"},
                 {{"independent_figure_tt_025C_1v80_inv_1_energy_per_edge_abs_rel_error", "0.01", "0.08", "true"},
                  {"independent_figure_tt_025C_0v35_nand3_2_energy_per_edge_abs_rel_error", "0.5", "0.08", "false"},
                  {"independent_figure_tt_025C_nor4_1_min_energy_vdd_difference_v", "0", "0", "true"},
                  {"independent_figure_tt_025C_1v80_inv_1_energy_per_op_abs_rel_error", "0.02", "0.03", "true"},
                  {"independent_figure_tt_025C_inv_1_min_energy_per_op_abs_rel_error", "0.04", "0.03", "false"},
                  {"independent_figure_tt_025C_0v35_buf_8_energy_not_measured", "1", "0", "false"},
                  {"path4_tt_025C_1v80_rise_abs_rel_error", "0.9", "0.1", "false"}});
  auto md = figuresDigest(s);
  EXPECT_NE(md.find("| energy per output edge | 2 | 1 | 0.5 | 0.08 | tt_025C_0v35_nand3_2 |"), std::string::npos) << md;
  EXPECT_NE(md.find("| minimum-energy VDD (V) | 1 | 0 | 0 | 0 | tt_025C_nor4_1 |"), std::string::npos) << md;
  // A row of the energy per operation at the minimum is its own figure, not the plain one's.
  EXPECT_NE(md.find("| energy per operation | 1 | 0 | 0.02 | 0.03 | tt_025C_1v80_inv_1 |"), std::string::npos) << md;
  EXPECT_NE(md.find("| energy per operation at the minimum | 1 | 1 | 0.04 | 0.03 | tt_025C_inv_1 |"), std::string::npos) << md;
  EXPECT_NE(md.find("1 figure(s) could not be judged"), std::string::npos) << md;
  EXPECT_EQ(md.find("path4"), std::string::npos) << md;
  EXPECT_NE(figuresDigest(table({"name", "figure", "bound", "pass"}, {})).find("none"), std::string::npos);
}

TEST(ReportDigest, HeldOutDigestTakesWorstAndMedianPerCellAndCountsFlaggedApart) {
  std::vector<std::string> h = {"corner", "cell", "related_pin", "pin", "when", "table", "slew_ns", "load_pf",
                                "direct_ns", "table_ns", "rel_error", "flag"};
  auto t = table(h, {{"tt_025C_0v35", "inv_1", "A", "Y", "", "cell_rise", "10", "0.01", "1", "1.01", "0.01", ""},
                     {"tt_025C_0v35", "inv_1", "A", "Y", "", "cell_fall", "20", "0.02", "1", "0.9", "-0.10", ""},
                     {"tt_025C_0v35", "inv_1", "A", "Y", "", "fall_transition", "30", "0.03", "1", "1.02", "0.02", ""},
                     {"tt_025C_0v35", "inv_1", "A", "Y", "", "rise_transition", "30", "0.03", "", "", "nan", "direct run flagged: x"}});
  auto md = heldOutDigest(t);
  // 3 measured points: |e| = 1, 10, 2 % -> median 2.0, worst 10.0 (cell_fall at slew 20), one flagged.
  EXPECT_NE(md.find("| tt_025C_0v35 | inv_1 | 3 | 1 | 2.0 | 10.0 | A->Y cell_fall at 20 ns, 0.02 pF |"), std::string::npos) << md;
}

TEST(ReportDigest, ShippedPivotPutsTheFourTablesOfACellOnOneRowAndMarksAFailure) {
  auto t = table({"corner", "cell", "table", "worst_arc_median_rel_error", "worst_arc", "pooled_median_rel_error", "points",
                  "missing", "bound", "pass"},
                 {{"tt_025C_1v80", "inv_1", "cell_rise", "0.18975", "A->Y", "0.18975", "49", "0", "0.25", "true"},
                  {"tt_025C_1v80", "inv_1", "cell_fall", "0.30", "A->Y", "0.30", "49", "0", "0.25", "false"},
                  {"tt_025C_1v80", "inv_1", "rise_transition", "0.16731", "A->Y", "0.16731", "49", "0", "0.25", "true"},
                  {"tt_025C_1v80", "inv_1", "fall_transition", "0.07006", "A->Y", "0.07006", "49", "0", "0.25", "true"}});
  auto md = shippedPivot(t);
  EXPECT_NE(md.find("| tt_025C_1v80 | inv_1 | 19.0 A->Y | 30.0 A->Y (fails) | 16.7 A->Y | 7.0 A->Y |"), std::string::npos) << md;
}

// A run on extracted netlists holds the plain netlists' comparison too: each table cell reads
// plain -> extracted, with the side of the kit's table and each one's own bound.
TEST(ReportDigest, ShippedPivotPutsPlainAndExtractedSideBySide) {
  auto t = table({"netlist", "corner", "cell", "table", "worst_arc_median_rel_error", "worst_arc",
                  "worst_arc_median_signed_rel_error", "pooled_median_rel_error", "points", "missing", "bound", "pass"},
                 {{"plain", "tt_025C_1v80", "inv_1", "cell_rise", "0.19", "A->Y", "0.19", "0.19", "49", "0", "0.25", "true"},
                  {"plain", "tt_025C_1v80", "inv_1", "cell_fall", "0.108", "A->Y", "-0.108", "0.108", "49", "0", "0.25", "true"},
                  {"extracted", "tt_025C_1v80", "inv_1", "cell_rise", "0.26", "A->Y", "0.26", "0.26", "49", "0", "0.10", "false"},
                  {"extracted", "tt_025C_1v80", "inv_1", "cell_fall", "0.038", "A->Y", "-0.038", "0.038", "49", "0", "0.10", "true"}});
  auto md = shippedPivot(t);
  EXPECT_NE(md.find("| tt_025C_1v80 | inv_1 | 19.0 A->Y slow → 26.0 A->Y slow (fails) | 10.8 A->Y fast → 3.8 A->Y fast | - → - |"),
            std::string::npos)
      << md;
  EXPECT_NE(md.find("netlists plain → extracted, bound plain 25 %, extracted 10 %"), std::string::npos) << md;
}

TEST(ReportDigest, McDigestShowsTheMiddleGridPointOfEachDelayArc) {
  std::vector<std::string> h = {"cell", "corner", "related_pin", "pin", "timing_sense", "quantity", "slew_ns", "load_pf",
                                "samples", "flagged", "nominal_ns", "mean_ns", "sigma_ns", "sigma_ci_lo", "sigma_ci_hi",
                                "skewness", "q1", "q50", "q99"};
  std::vector<std::vector<std::string>> rows;
  for (int p = 0; p < 3; ++p)
    rows.push_back({"inv_1", "tt_025C_0v35", "A", "Y", "negative_unate", "cell_fall", std::to_string(p + 1), "0.01", "100",
                    "0", "5", "6", "2", "1.7", "2.4", "1.5", "3", std::to_string(5 + p), "16"});
  rows.push_back({"inv_1", "tt_025C_0v35", "A", "Y", "negative_unate", "fall_transition", "1", "0.01", "100", "0", "5",
                  "6", "2", "1.7", "2.4", "1.5", "3", "5", "16"});
  auto md = mcDigest(table(h, rows));
  // The middle of three points (slew 2, q50 = 6); q99/q50 = 16/6; transitions are left to the CSV.
  EXPECT_NE(md.find("| inv_1 | tt_025C_0v35 | A->Y negative_unate | cell_fall | 2 | 0.01 | 100 | 5 | 6 | 2 (1.7 .. 2.4) | 1.5 | 3 | 6 | 16 | 2.67 |"),
            std::string::npos)
      << md;
  EXPECT_EQ(md.find("fall_transition"), std::string::npos);
}

TEST(ReportDigest, MarkdownTableEscapesAFunctionsBarAndSaysNoneForNoRows) {
  auto t = table({"cell", "function"}, {{"nand2_1", "(!A) | (!B)"}});
  EXPECT_NE(markdownTable(t, {}).find("| nand2_1 | (!A) \\| (!B) |"), std::string::npos) << markdownTable(t, {});
  EXPECT_EQ(markdownTable(t, {}, [](const CsvTable&, size_t) { return false; }), "(none)\n");
}
