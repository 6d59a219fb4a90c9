// CI's reading of the proof (scripts/unmet_check.sh): a failing check of verify/summary.csv fails CI
// unless UNMET.md names it; a listed check that passes now is printed so that its row can go.
#include <gtest/gtest.h>

#include <regex>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <map>
#include <set>

#include "TestPaths.h"
#include "wudel/config/Config.h"
#include "wudel/util/Files.h"
#include "wudel/verify/Families.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

struct Run {
  int exitCode = -1;
  std::string output;
};

const std::string kHeader = "name,figure,bound,comparison,pass\n";

// families: verify/families.csv beside the summary; empty: none written.
Run unmetCheck(const std::string& summaryText, const std::string& unmetText,
               const std::string& families = "family,corner,prefix\nheld_out,,held_out\n") {
  auto dir = fs::temp_directory_path() / ("wudel-unmet-" + std::to_string(::getpid()));
  fs::remove_all(dir);
  fs::create_directories(dir);
  writeFileAtomic((dir / "summary.csv").string(), summaryText);
  writeFileAtomic((dir / "UNMET.md").string(), unmetText);
  if (!families.empty()) writeFileAtomic((dir / "families.csv").string(), families);
  std::string cmd = "bash " + std::string(WUDEL_SOURCE_DIR) + "/scripts/unmet_check.sh " + (dir / "summary.csv").string() +
                    " " + (dir / "UNMET.md").string() + " > " + (dir / "out.txt").string() + " 2>&1";
  int status = std::system(cmd.c_str());
  Run r{WIFEXITED(status) ? WEXITSTATUS(status) : -1, readFile((dir / "out.txt").string())};
  fs::remove_all(dir);
  return r;
}

const std::string kUnmet =
    "# Figures not yet met\n\nSome text with a | bar and `code`.\n\n"
    "| figure | check | goal | measured now | command |\n"
    "|---|---|---|---|---|\n"
    "| mult16 \\|mapped\\| at 0.6 V | `sta_reads_tt_025C_0v60_3_libs_problems` | none | 2 | wudel verify |\n"
    "| shipped medians | – | 10 % | 19 % | `held_out_worst` is not a check here |\n";

}  // namespace

TEST(UnmetCheck, AFailingCheckNotListedFailsCi) {
  auto r = unmetCheck(kHeader + "held_out_worst,0.06,0.05,le,false\nsta_reads_tt_025C_0v60_3_libs_problems,2,0,le,false\n", kUnmet);
  EXPECT_EQ(r.exitCode, 1) << r.output;
  EXPECT_NE(r.output.find("FAILING CHECK not in"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("held_out_worst"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("failing, listed in"), std::string::npos) << "the listed one is named as listed: " << r.output;
}

// The listed row's figure holds escaped bars (\\|error\\|): they are not columns.
TEST(UnmetCheck, AFailingCheckListedByNamePasses) {
  auto r = unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\nsta_reads_tt_025C_0v60_3_libs_problems,2,0,le,false\n", kUnmet);
  EXPECT_EQ(r.exitCode, 0) << r.output;
  EXPECT_NE(r.output.find("failing, listed in"), std::string::npos) << r.output;
}

// A name is matched whole: a listed check does not excuse another whose name merely contains it.
TEST(UnmetCheck, ANameIsMatchedWhole) {
  auto r = unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\nsta_reads_tt_025C_0v60_3_libs_problems,2,0,le,false\n"
                      "sta_reads_tt_025C_0v60_3_libs_problems_slew,2,0,le,false\n", kUnmet);
  EXPECT_EQ(r.exitCode, 1) << r.output;
  EXPECT_NE(r.output.find("UNMET.md: sta_reads_tt_025C_0v60_3_libs_problems_slew (2 against 0)"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("FAILING CHECK not in"), std::string::npos) << r.output;
}

TEST(UnmetCheck, AListedCheckThatPassesNowIsPrinted) {
  auto r = unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\nsta_reads_tt_025C_0v60_3_libs_problems,0,0,le,true\n", kUnmet);
  EXPECT_EQ(r.exitCode, 0) << r.output;
  EXPECT_NE(r.output.find("passes now, its row in"), std::string::npos) << r.output;
}

TEST(UnmetCheck, NoSummaryOrAMalformedOneFails) {
  EXPECT_EQ(unmetCheck("", kUnmet).exitCode, 1);
  EXPECT_EQ(unmetCheck(kHeader + "x,1,2,le,maybe\n", kUnmet).exitCode, 1);
}

// The project's own UNMET.md reads: its check column names only checks or "–", and a summary
// whose every check passes leaves CI green.
TEST(UnmetCheck, TheProjectsUnmetListReads) {
  std::string unmet = readFile(std::string(WUDEL_SOURCE_DIR) + "/UNMET.md");
  EXPECT_NE(unmet.find("| figure | check | goal | measured now | command |"), std::string::npos);
  // Every check the list names stands in the summary as failing, as a run that misses it writes it.
  std::string summary = kHeader + "held_out_worst,0.02,0.05,le,true\n";
  std::istringstream lines(unmet);
  std::string line;
  int listed = 0;
  while (std::getline(lines, line)) {
    if (line.rfind("|", 0) != 0) continue;
    size_t a = line.find(" | ");
    size_t b = a == std::string::npos ? a : line.find(" | ", a + 3);
    if (b == std::string::npos) continue;
    std::string check = line.substr(a + 3, b - a - 3);
    std::regex name("`([^`]*)`");
    for (std::sregex_iterator it(check.begin(), check.end(), name), end; it != end; ++it, ++listed)
      summary += (*it)[1].str() + ",1,0,le,false\n";
  }
  auto r = unmetCheck(summary, unmet);
  EXPECT_EQ(r.exitCode, 0) << r.output;
  EXPECT_EQ(r.output.find("FAILING"), std::string::npos) << r.output;
  if (listed) {
    EXPECT_NE(r.output.find("failing, listed in"), std::string::npos) << r.output;
  }
}

// An accuracy gate never stands on the list: naming one fails CI whether it fails or passes now,
// for each accuracy family, and a tool check of the same corner stays listable.
TEST(UnmetCheck, AnAccuracyGateNamedInTheListFailsCi) {
  for (const std::string gate : {"mult4_path_tt_025C_0v35_fall_rel_error", "heldout_tt_025C_0v35_inv_1_worst_abs_rel_error",
                                 "char_shipped_tt_025C_1v80_inv_1_cell_rise", "paths_tt_025C_0v35_inv5_fo4_worst_abs_rel_error",
                                 "path4_tt_025C_0v35_rise_rel_error", "pocv_inv5_tt_025C_0v35_sigma_rel_error",
                                 "independent_tt_025C_1v80_a21oi_2_fall_transition_worst_abs_rel_error",
                                 "char_shipped_extracted_tt_025C_1v80_inv_1_cell_rise", "lvs_inv_1_netgen_mismatch",
                                 "independent_lvf_tt_025C_1v80_inv_1_ocv_skewness_outside_ci",
                                 "lvf_nominal_tt_025C_0v35_inv_1_worst_abs_rel_error"}) {
    std::string unmet = "| figure | check | goal | measured now | command |\n|---|---|---|---|---|\n"
                        "| a path | `" + gate + "` | 10 % | 37 % | wudel mult |\n";
    auto failing = unmetCheck(kHeader + gate + ",0.37,0.1,le,false\n", unmet);
    EXPECT_EQ(failing.exitCode, 1) << gate << ": " << failing.output;
    EXPECT_NE(failing.output.find("accuracy gate " + gate), std::string::npos) << failing.output;
    auto passing = unmetCheck(kHeader + gate + ",0.02,0.1,le,true\n", unmet);
    EXPECT_EQ(passing.exitCode, 1) << gate << ": " << passing.output;
  }
  auto tool = unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\nsta_reads_tt_025C_0v60_3_libs_problems,2,0,le,false\n", kUnmet);
  EXPECT_EQ(tool.exitCode, 0) << tool.output;
}

// The paths that passed before: a summary with only its header, a figure that is not a number, a
// row marked true whose figure is past its bound, a listed check absent from the run.
TEST(UnmetCheck, AHeaderOnlySummaryFails) {
  auto r = unmetCheck(kHeader, kUnmet);
  EXPECT_EQ(r.exitCode, 1) << r.output;
  EXPECT_NE(r.output.find("holds no rows"), std::string::npos) << r.output;
  EXPECT_EQ(unmetCheck("", kUnmet).exitCode, 1);
}

TEST(UnmetCheck, AFigureOrBoundThatIsNotANumberFails) {
  for (const std::string row : {"x,abc,0.1,le,true", "x,,0.1,le,false", "x,nan,0.1,le,false", "x,0.02,inf,le,true",
                                "x,0x10,0.1,le,false", "x,0.02,0.1,le", "x,0.02,0.1,lt,true", "held_out_worst,0.02,0.05,true"}) {
    auto r = unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\n" + row + "\n", kUnmet);
    EXPECT_EQ(r.exitCode, 1) << row << ": " << r.output;
    EXPECT_NE(r.output.find("does not parse"), std::string::npos) << row << ": " << r.output;
  }
}

TEST(UnmetCheck, APassColumnThatDisagreesWithTheFigureFails) {
  for (const std::string row : {"x,0.3,0.1,le,true", "x,0.1,0.1,le,false", "x,0,1,ge,true", "x,0.05,0.05,gt,true",
                                "x,2,1,ge,false"}) {
    auto r = unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\n" + row + "\n", kUnmet);
    EXPECT_EQ(r.exitCode, 1) << row << ": " << r.output;
    EXPECT_NE(r.output.find("pass column says"), std::string::npos) << row << ": " << r.output;
  }
  // The same rows with their pass right are judged as such: the unlisted failing one fails CI, the
  // passing ones leave it green.
  EXPECT_EQ(unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\nx,0.05,0.05,gt,false\n", kUnmet).exitCode, 1);
  EXPECT_EQ(unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\nx,2,1,ge,true\nx2,0.1,0.1,le,true\n"
                       "sta_reads_tt_025C_0v60_3_libs_problems,2,0,le,false\n", kUnmet).exitCode, 0);
}

TEST(UnmetCheck, AListedCheckAbsentFromTheRunFails) {
  auto r = unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\n", kUnmet);
  EXPECT_EQ(r.exitCode, 1) << r.output;
  EXPECT_NE(r.output.find("not in this run: sta_reads_tt_025C_0v60_3_libs_problems"), std::string::npos) << r.output;
}

TEST(UnmetCheck, ARowWrittenTwiceFails) {
  auto r = unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\nheld_out_worst,0.02,0.05,le,true\n", kUnmet);
  EXPECT_EQ(r.exitCode, 1) << r.output;
}

// families.csv: a family with no row fails, a family matched by a row named after it (whole, or
// followed by "_") passes; no families.csv, or one naming none, fails.
TEST(UnmetCheck, AFamilyTheConfigurationMustProduceMissingFails) {
  const std::string fam = "family,corner,prefix\nheld_out,,held_out\npocv,tt_025C_0v35,pocv_inv5_tt_025C_0v35\n";
  auto missing = unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\n", kUnmet, fam);
  EXPECT_EQ(missing.exitCode, 1) << missing.output;
  EXPECT_NE(missing.output.find("lacks the family pocv at tt_025C_0v35"), std::string::npos) << missing.output;
  auto prefixOnly = unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\npocv_inv5_tt_025C_0v35x_mean,0.01,0.1,le,true\n",
                               kUnmet, fam);
  EXPECT_EQ(prefixOnly.exitCode, 1) << prefixOnly.output;
  auto present = unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\npocv_inv5_tt_025C_0v35_lvf_missing,1,0,le,false\n"
                            "sta_reads_tt_025C_0v60_3_libs_problems,2,0,le,false\n", kUnmet, fam);
  EXPECT_EQ(present.exitCode, 1) << "the family's row is there and fails, unlisted: " << present.output;
  EXPECT_EQ(present.output.find("lacks the family"), std::string::npos) << present.output;
  auto whole = unmetCheck(kHeader + "held_out,0.02,0.05,le,true\npocv_inv5_tt_025C_0v35_mean,0.01,0.1,le,true\n"
                          "sta_reads_tt_025C_0v60_3_libs_problems,2,0,le,false\n", kUnmet, fam);
  EXPECT_EQ(whole.exitCode, 0) << whole.output;
  EXPECT_EQ(unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\n", kUnmet, "").exitCode, 1);
  EXPECT_EQ(unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\n", kUnmet, "family,corner,prefix\n").exitCode, 1);
  EXPECT_EQ(unmetCheck(kHeader + "held_out_worst,0.02,0.05,le,true\n", kUnmet, "prefix\nheld_out\n").exitCode, 1);
}

// The CI configuration's families, as `wudel verify` writes them: each one missing from an
// otherwise whole summary fails CI, naming it; the whole summary passes.
TEST(UnmetCheck, EachGateFamilyOfTheCiConfigurationMissingFails) {
  Config cfg = loadConfig(std::string(WUDEL_SOURCE_DIR) + "/configs/ci.yaml");
  Kit kit = test::kit();
  auto families = expectedFamilies(cfg, [&](const std::string& c) { return kit.hasShippedLiberty(c); });
  std::map<std::string, int> count;
  for (auto& f : families) ++count[f.family];
  // 8 cells x 4 tables at the shipped corner; 8 cells at both corners, the shipped one too; 2 paths x
  // 3 fanouts per corner.
  EXPECT_EQ(count["char_shipped"], 32);
  EXPECT_EQ(count["heldout"], 16);
  EXPECT_EQ(count["paths"], 12);
  // The same 12 with the path's own real pre-driver at a.
  EXPECT_EQ(count["paths_predriver"], 12);
  EXPECT_EQ(count["path4"], 2);
  EXPECT_EQ(count["pocv"], 2);
  EXPECT_EQ(count["sta_pocv_modes"], 2);
  EXPECT_EQ(count["lvf_nominal"], 2);
  EXPECT_EQ(count["sta_reads"], 2);
  EXPECT_EQ(count["yosys_maps"], 2);
  EXPECT_EQ(count["sta_report_power"], 2);
  EXPECT_EQ(count["mult_yosys_sta"], 4);
  EXPECT_EQ(count["mult4_path"], 2);
  EXPECT_EQ(count["table_checks"], 2);
  // 8 cells x 19 entry-type rows x 2 corners, and the footprint's 4 rows per corner.
  EXPECT_EQ(count["independent"], 8 * 19 * 2 + 4 * 2);
  // buf_8's max_capacitance over inv_1's, and OpenROAD's repair_design on the mapped 16x16, per corner.
  EXPECT_EQ(count["limits"], 2);
  EXPECT_EQ(count["openroad_repair_design"], 2);
  // The report's figures: 8 cells x 4 energy figures x 2 corners, 2 paths x 3 fanouts x 2 rows x 2
  // corners, path4's 3 rows x 2 corners, 8 cells x 3 minimum-energy rows at tt, 25 C.
  EXPECT_EQ(count["independent_figure"], 64 + 24 + 6 + 24);
  // inv_1's five LVF statistics at both Monte Carlo corners.
  EXPECT_EQ(count["independent_lvf"], 10);
  const std::string csv = familiesCsv(families);
  auto summaryWithout = [&](const std::string& family) {
    std::string s = kHeader;
    for (auto& f : families)
      if (f.family != family) s += f.prefix + "_abs_rel_error,0.01,0.1,le,true\n";
    return s;
  };
  auto whole = unmetCheck(summaryWithout(""), kUnmet, csv);
  EXPECT_NE(whole.exitCode, 0) << "kUnmet lists a check this summary lacks: " << whole.output;
  const std::string noList = "| figure | check | goal | measured now | command |\n|---|---|---|---|---|\n";
  whole = unmetCheck(summaryWithout(""), noList, csv);
  EXPECT_EQ(whole.exitCode, 0) << whole.output;
  for (auto& [family, n] : count) {
    auto r = unmetCheck(summaryWithout(family), noList, csv);
    EXPECT_EQ(r.exitCode, 1) << family << ": " << r.output;
    EXPECT_NE(r.output.find("lacks the family " + family), std::string::npos) << family << ": " << r.output;
  }
}
