// CI's reading of the proof (scripts/unmet_check.sh): a failing check of verify/summary.csv fails CI
// unless UNMET.md names it; a listed check that passes now is printed so that its row can go.
#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>

#include "wudel/util/Files.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

struct Run {
  int exitCode = -1;
  std::string output;
};

Run unmetCheck(const std::string& summaryText, const std::string& unmetText) {
  auto dir = fs::temp_directory_path() / ("wudel-unmet-" + std::to_string(::getpid()));
  fs::remove_all(dir);
  fs::create_directories(dir);
  writeFileAtomic((dir / "summary.csv").string(), summaryText);
  writeFileAtomic((dir / "UNMET.md").string(), unmetText);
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
    "| mult16 \\|mapped\\| at 0.6 V | `yosys_maps_mult16_tt_025C_0v60_cells` | 10 % | 16 % | wudel verify |\n"
    "| shipped medians | – | 10 % | 19 % | `held_out_worst` is not a check here |\n";

}  // namespace

TEST(UnmetCheck, AFailingCheckNotListedFailsCi) {
  auto r = unmetCheck("name,figure,bound,pass\nheld_out_worst,0.06,0.05,false\nyosys_maps_mult16_tt_025C_0v60_cells,0.16,0.1,false\n", kUnmet);
  EXPECT_EQ(r.exitCode, 1) << r.output;
  EXPECT_NE(r.output.find("FAILING CHECK not in"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("held_out_worst"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("failing, listed in"), std::string::npos) << "the listed one is named as listed: " << r.output;
}

// The listed row's figure holds escaped bars (\\|error\\|): they are not columns.
TEST(UnmetCheck, AFailingCheckListedByNamePasses) {
  auto r = unmetCheck("name,figure,bound,pass\nheld_out_worst,0.02,0.05,true\nyosys_maps_mult16_tt_025C_0v60_cells,0.16,0.1,false\n", kUnmet);
  EXPECT_EQ(r.exitCode, 0) << r.output;
  EXPECT_NE(r.output.find("failing, listed in"), std::string::npos) << r.output;
}

// A name is matched whole: a listed check does not excuse another whose name merely contains it.
TEST(UnmetCheck, ANameIsMatchedWhole) {
  auto r = unmetCheck("name,figure,bound,pass\nyosys_maps_mult16_tt_025C_0v60_cells_slew,0.16,0.1,false\n", kUnmet);
  EXPECT_EQ(r.exitCode, 1) << r.output;
}

TEST(UnmetCheck, AListedCheckThatPassesNowIsPrinted) {
  auto r = unmetCheck("name,figure,bound,pass\nyosys_maps_mult16_tt_025C_0v60_cells,0.04,0.1,true\n", kUnmet);
  EXPECT_EQ(r.exitCode, 0) << r.output;
  EXPECT_NE(r.output.find("passes now, its row in"), std::string::npos) << r.output;
}

TEST(UnmetCheck, NoSummaryOrAMalformedOneFails) {
  EXPECT_EQ(unmetCheck("", kUnmet).exitCode, 1);
  EXPECT_EQ(unmetCheck("name,figure,bound,pass\nx,1,2,maybe\n", kUnmet).exitCode, 1);
}

// The project's own UNMET.md reads: its check column names only checks or "–", and a summary
// whose every check passes leaves CI green.
TEST(UnmetCheck, TheProjectsUnmetListReads) {
  std::string unmet = readFile(std::string(WUDEL_SOURCE_DIR) + "/UNMET.md");
  EXPECT_NE(unmet.find("| figure | check | goal | measured now | command |"), std::string::npos);
  auto r = unmetCheck("name,figure,bound,pass\nheld_out_worst,0.02,0.05,true\n", unmet);
  EXPECT_EQ(r.exitCode, 0) << r.output;
  EXPECT_EQ(r.output.find("FAILING"), std::string::npos) << r.output;
}

// An accuracy gate never stands on the list: naming one fails CI whether it fails or passes now,
// for each accuracy family, and a tool check of the same corner stays listable.
TEST(UnmetCheck, AnAccuracyGateNamedInTheListFailsCi) {
  for (const std::string gate : {"mult4_path_tt_025C_0v35_fall_rel_error", "heldout_tt_025C_0v35_inv_1_worst_abs_rel_error",
                                 "char_shipped_tt_025C_1v80_inv_1_cell_rise", "paths_tt_025C_0v35_inv5_fo4_worst_abs_rel_error",
                                 "path4_tt_025C_0v35_rise_rel_error", "pocv_inv5_tt_025C_0v35_sigma_rel_error"}) {
    std::string unmet = "| figure | check | goal | measured now | command |\n|---|---|---|---|---|\n"
                        "| a path | `" + gate + "` | 10 % | 37 % | wudel mult |\n";
    auto failing = unmetCheck("name,figure,bound,pass\n" + gate + ",0.37,0.1,false\n", unmet);
    EXPECT_EQ(failing.exitCode, 1) << gate << ": " << failing.output;
    EXPECT_NE(failing.output.find("accuracy gate " + gate), std::string::npos) << failing.output;
    auto passing = unmetCheck("name,figure,bound,pass\n" + gate + ",0.02,0.1,true\n", unmet);
    EXPECT_EQ(passing.exitCode, 1) << gate << ": " << passing.output;
  }
  auto tool = unmetCheck("name,figure,bound,pass\nyosys_maps_mult16_tt_025C_0v60_cells,0,1,false\n", kUnmet);
  EXPECT_EQ(tool.exitCode, 0) << tool.output;
}
