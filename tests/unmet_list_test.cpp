// UNMET.md is the one list of what the project has not delivered, and no release is cut while it
// holds a row; so a row without its goal, its state or the command that brings it says nothing, and
// a promised part that is neither built nor a row is forgotten. The promised parts are kept here,
// each with the file or check whose existence proves it built.
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <functional>
#include <regex>
#include <string>
#include <vector>

#include "wudel/config/Config.h"
#include "wudel/kit/Kit.h"
#include "wudel/mc/McPlan.h"
#include "wudel/util/Files.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

const std::string kSource = WUDEL_SOURCE_DIR;
const std::string kHeader = "| figure | check | goal | measured now | command |";

struct UnmetRow {
  int line = 0;
  std::vector<std::string> cells;  // figure, check, goal, measured now, command
};

std::string trim(const std::string& s) {
  size_t a = s.find_first_not_of(" \t"), b = s.find_last_not_of(" \t");
  return a == std::string::npos ? "" : s.substr(a, b - a + 1);
}

// A table line's cells: split at bars, except an escaped one (\|) inside a cell, as
// scripts/unmet_check.sh reads them.
std::vector<std::string> tableCells(const std::string& line) {
  std::vector<std::string> out;
  std::string cell;
  for (size_t i = 1; i < line.size(); ++i) {
    if (line[i] == '|' && line[i - 1] != '\\') {
      out.push_back(trim(cell));
      cell.clear();
    } else {
      cell += line[i];
    }
  }
  return out;
}

// The rows of the table under kHeader (the separator line skipped), up to the first line that is
// not a table line.
std::vector<UnmetRow> unmetRows(const std::string& text) {
  std::vector<UnmetRow> rows;
  std::vector<std::string> lines;
  size_t start = 0;
  while (start <= text.size()) {
    size_t end = text.find('\n', start);
    if (end == std::string::npos) end = text.size();
    lines.push_back(text.substr(start, end - start));
    start = end + 1;
  }
  auto h = std::find(lines.begin(), lines.end(), kHeader);
  if (h == lines.end()) return rows;
  for (auto it = h + 2; it < lines.end() && !it->empty() && (*it)[0] == '|'; ++it)
    rows.push_back({static_cast<int>(it - lines.begin()) + 1, tableCells(*it)});
  return rows;
}

bool blank(const std::string& cell) { return cell.empty() || cell == "–" || cell == "-"; }

// What each row must hold: five cells; a goal, a state now and a command; a command that is a
// backquoted command line or names an issue by its title ("the issue "…""), never by number.
std::vector<std::string> rowProblems(const std::string& text) {
  std::vector<std::string> out;
  auto rows = unmetRows(text);
  if (rows.empty()) out.push_back("no table under \"" + kHeader + "\"");
  const std::regex issueNumber("issue #?[0-9]", std::regex::icase);
  for (auto& r : rows) {
    std::string at = "line " + std::to_string(r.line) + ": ";
    if (r.cells.size() != 5) {
      out.push_back(at + std::to_string(r.cells.size()) + " cells, not 5");
      continue;
    }
    const std::string& command = r.cells[4];
    if (blank(r.cells[0])) out.push_back(at + "no figure");
    if (blank(r.cells[2])) out.push_back(at + "no goal");
    if (blank(r.cells[3])) out.push_back(at + "no state now");
    if (blank(command)) out.push_back(at + "no command");
    else if (command.find('`') == std::string::npos && command.find("the issue \"") == std::string::npos)
      out.push_back(at + "the command names neither a command line nor an issue by title: " + command);
    for (auto& c : r.cells)
      if (std::regex_search(c, issueNumber)) out.push_back(at + "cites an issue by number: " + c);
  }
  return out;
}

// A part the project has promised: built when `built` holds (`proof` says what it checks), else a
// row of UNMET.md whose figure holds `rowKey`.
struct PromisedPart {
  std::string rowKey;
  std::string proof;
  std::function<bool()> built;
};

std::vector<std::string> partProblems(const std::string& text, const std::vector<PromisedPart>& parts) {
  std::vector<std::string> out;
  auto rows = unmetRows(text);
  for (auto& p : parts) {
    if (p.built()) continue;
    int n = 0;
    for (auto& r : rows) n += !r.cells.empty() && r.cells[0].find(p.rowKey) != std::string::npos;
    if (n != 1)
      out.push_back("\"" + p.rowKey + "\": not built (" + p.proof + ") and the figure of " + std::to_string(n) +
                    " rows of UNMET.md, not 1");
  }
  return out;
}

std::function<bool()> fileExists(const std::string& rel) {
  return [rel] { return fs::exists(kSource + "/" + rel); };
}

// Some file under `dir` other than this test holds `needle`: the code of a check or a test.
std::function<bool()> textUnder(const std::string& dir, const std::string& needle) {
  return [dir, needle] {
    for (auto& e : fs::recursive_directory_iterator(kSource + "/" + dir))
      if (e.is_regular_file() && e.path().filename() != "unmet_list_test.cpp" &&
          readFile(e.path().string()).find(needle) != std::string::npos)
        return true;
    return false;
  };
}

// The Monte Carlo plan of a configuration holds every configured cell (and, with `everyVdd`, every
// configured VDD).
bool planCovers(const std::string& config, bool everyCell, bool everyVdd) {
  Config cfg = loadConfig(kSource + "/" + config);
  McPlan plan = mcPlan(cfg);
  bool cells = std::all_of(cfg.cells.begin(), cfg.cells.end(), [&](const std::string& c) {
    return std::find(plan.cells.begin(), plan.cells.end(), c) != plan.cells.end();
  });
  return (!everyCell || cells) && (!everyVdd || plan.corners.size() == cfg.corners().size());
}

// Every shipped corner of the kit (sky130_fd_sc_hd__<corner>.lib) is a corner of a configuration.
bool everyShippedCornerConfigured() {
  std::vector<std::string> configured;
  for (auto& e : fs::directory_iterator(kSource + "/configs"))
    // spec.yaml is the proof's bounds, not a run's configuration.
    if (e.path().extension() == ".yaml" && e.path().filename() != "spec.yaml")
      for (auto& c : loadConfig(e.path().string()).corners()) configured.push_back(c.name());
  const std::regex shipped("sky130_fd_sc_hd__([a-z]+_n?[0-9]+C_[0-9]v[0-9]+)\\.lib");
  for (auto& e : fs::directory_iterator(Kit(defaultPdkRoot()).libertyDir())) {
    std::smatch m;
    std::string name = e.path().filename().string();
    if (std::regex_match(name, m, shipped) &&
        std::find(configured.begin(), configured.end(), m[1].str()) == configured.end())
      return false;
  }
  return true;
}

std::vector<PromisedPart> promisedParts() {
  const std::string entryFaults = "tests/entry_type_faults_test.cpp";
  return {
      {"LVF of the CI set", "configs/ci.yaml's Monte Carlo plan holds every cell at every corner",
       [] { return planCovers("configs/ci.yaml", true, true); }},
      {"LVF of the main job", "configs/first_set.yaml's Monte Carlo plan holds every cell at every VDD",
       [] { return planCovers("configs/first_set.yaml", true, true); }},
      {"Delay quantiles", "configs/first_set.yaml's Monte Carlo plan holds every VDD",
       [] { return planCovers("configs/first_set.yaml", false, true); }},
      {"Magic-extracted netlists", "src/wudel/extract/NetlistSource.h", fileExists("src/wudel/extract/NetlistSource.h")},
      {"Shipped-corner median",
       "extracted netlists' shipped medians a gate of verify/summary.csv, their family in src/wudel/verify/Families.cpp",
       textUnder("src/wudel/verify", "char_shipped_extracted_")},
      {"sky130_fd_sc_hdll twins",
       "configs/twins_hdll.yaml holds every first-set cell hdll has a twin of (all but fa_1, maj3_1) at every VDD of "
       "configs/first_set.yaml",
       [] {
         Config first = loadConfig(kSource + "/configs/first_set.yaml"), twins = loadConfig(kSource + "/configs/twins_hdll.yaml");
         for (auto& c : first.cells) {
           std::string twin = "sky130_fd_sc_hdll__" + c.substr(c.find("__") + 2);
           bool none = twin == "sky130_fd_sc_hdll__fa_1" || twin == "sky130_fd_sc_hdll__maj3_1";
           if (!none && std::find(twins.cells.begin(), twins.cells.end(), twin) == twins.cells.end()) return false;
         }
         return twins.vdd == first.vdd;
       }},
      {"sky130_fd_sc_hdll in wudel verify", "the path gates name the configuration's library (src/wudel/verify/PathGates.cpp)",
       [] { return !textUnder("src/wudel/verify", "const std::string kPrefix = \"sky130_fd_sc_hd__\"")(); }},
      {"The driver-versus-wire study", "src/wudel/wire/RcLine.h", fileExists("src/wudel/wire/RcLine.h")},
      {"SPEF and SDF", "src/wudel/wire/Spef.h and src/wudel/wire/Sdf.h",
       [] { return fileExists("src/wudel/wire/Spef.h")() && fileExists("src/wudel/wire/Sdf.h")(); }},
      {"Device laws played back in ngspice", "src/wudel/playback/PlaybackRun.h", fileExists("src/wudel/playback/PlaybackRun.h")},
      {"The statistical path (POCV) figures", "a sigma gate in src/wudel/verify/VerifyPocv.cpp",
       textUnder("src/wudel/verify", "sigma_abs_rel_error")},
      {"The kit's shipped corners reproduced", "every shipped corner of the kit is a corner of configs/*.yaml",
       everyShippedCornerConfigured},
      {"Per-cell limits", "src/wudel/char/OutputLimits.h", fileExists("src/wudel/char/OutputLimits.h")},
      {"Per-cell load index", "src/wudel/char/CellLoadIndex.h", fileExists("src/wudel/char/CellLoadIndex.h")},
      {"Input-pin internal power", "src/wudel/char/InputPinPower.h", fileExists("src/wudel/char/InputPinPower.h")},
      {"cell_footprint", "cell_footprint written by src/wudel/liberty", textUnder("src/wudel/liberty", "cell_footprint")},
      {"Planted faults as patches", "scripts/plant_faults.sh", fileExists("scripts/plant_faults.sh")},
      // The issue "Edge shape below threshold: ...": items 2 and 4.
      // Built as declared_edge: rule (src/wudel/edge/EdgeRule.h); the part is the rule's edge as the default.
      {"The declared edge chosen by rule", "Config::declaredEdge defaulting to \"rule\" in src/wudel/config/Config.h",
       textUnder("src/wudel/config", "declaredEdge = \"rule\"")},
      {"The held-out check with a family member", "a family member's edge (EdgeMember) in src/wudel/verify",
       textUnder("src/wudel/verify", "EdgeMember")},
      // The energy figures, the path gates' and path4's delays have decks of their own; the
      // statistical path and the multiplier's figures not yet.
      {"The report's figures each from a deck of their own", "src/wudel/verify/figures/MultFigures.h",
       fileExists("src/wudel/verify/figures/MultFigures.h")},
      {"pin capacitance in the wrong unit scale", "tests/faults/pin_capacitance_x1000.patch",
       fileExists("tests/faults/pin_capacitance_x1000.patch")},
      {"a factor of 2", entryFaults + ", FactorOfTwoCaughtOnEveryEntryType", textUnder("tests", "FactorOfTwoCaughtOnEveryEntryType")},
      {"rise and fall swapped", entryFaults + ", RiseFallSwapCaughtOnEveryEntryType",
       textUnder("tests", "RiseFallSwapCaughtOnEveryEntryType")},
      {"a swapped timing sense", entryFaults + ", SwappedSenseCaughtOnEveryCellAndCorner",
       textUnder("tests", "SwappedSenseCaughtOnEveryCellAndCorner")},
      {"a min written for a max", entryFaults + ", MinForMaxCaughtOnEveryEntryType",
       textUnder("tests", "MinForMaxCaughtOnEveryEntryType")},
      {"thermal voltage from Celsius in the played-back device", "tests/faults/celsius_thermal_voltage_playback.patch",
       fileExists("tests/faults/celsius_thermal_voltage_playback.patch")},
      {"two pins swapped or one transistor removed",
       "tests/extract_test.cpp, TwoPinsSwappedInACopyOfAnExtractionFail and ATransistorRemovedFromACopyOfAnExtractionFails",
       [] {
         return textUnder("tests", "TwoPinsSwappedInACopyOfAnExtractionFail")() &&
                textUnder("tests", "ATransistorRemovedFromACopyOfAnExtractionFails")();
       }},
      // The survivors of the random mutations drawn at f7595ab: each caught when a test plants it
      // into a copy of a written library and a gate fails on it.
      {"nand2_1 B→Y timing_sense flipped at 1.80 V", entryFaults + ", Nand2SenseFlipAt1v80Caught",
       textUnder("tests", "Nand2SenseFlipAt1v80Caught")},
      {"nand2_1 A→Y rise_transition transposed", entryFaults + ", Nand2RiseTransitionTransposedCaught",
       textUnder("tests", "Nand2RiseTransitionTransposedCaught")},
      {"buf_8 A's pin capacitance ×1000", entryFaults + ", Buf8PinCapacitanceTimes1000Caught",
       textUnder("tests", "Buf8PinCapacitanceTimes1000Caught")},
      {"buf_8 X's max_capacitance", entryFaults + ", Buf8MaxCapacitanceAtSmallestLoadCaught",
       textUnder("tests", "Buf8MaxCapacitanceAtSmallestLoadCaught")},
      {"one leakage_power state of nand2_1", entryFaults + ", Nand2LeakageStateTimes10Caught",
       textUnder("tests", "Nand2LeakageStateTimes10Caught")},
      {"nand3_2 B's rise and fall capacitance", entryFaults + ", Nand3CapacitanceSwappedAndDoubledCaught",
       textUnder("tests", "Nand3CapacitanceSwappedAndDoubledCaught")},
      {"nand2_1 A→Y rise_power and fall_power swapped", entryFaults + ", Nand2PowerSwappedCaught",
       textUnder("tests", "Nand2PowerSwappedCaught")},
      {"inv_1 fall_power's sign flipped", entryFaults + ", Inv1FallPowerSignFlipCaught",
       textUnder("tests", "Inv1FallPowerSignFlipCaught")},
      {"nand2_1 B→Y timing_sense flipped at 0.35 V", entryFaults + ", Nand2SenseFlipAt0v35Caught",
       textUnder("tests", "Nand2SenseFlipAt0v35Caught")},
  };
}

const std::string kGoodRow = "| shipped medians | – | 10 % | 19 % | `wudel char --config c.yaml --out o` |\n";
std::string table(const std::string& rows) { return "# x\n\n" + kHeader + "\n|---|---|---|---|---|\n" + rows; }

}  // namespace

TEST(UnmetList, EveryRowHasItsGoalStateAndCommand) {
  auto problems = rowProblems(readFile(kSource + "/UNMET.md"));
  for (auto& p : problems) ADD_FAILURE() << "UNMET.md " << p;
}

TEST(UnmetList, EveryPromisedPartIsBuiltOrARow) {
  auto problems = partProblems(readFile(kSource + "/UNMET.md"), promisedParts());
  for (auto& p : problems) ADD_FAILURE() << p;
}

// The reader can fail: each missing cell of a row is reported, and an issue cited by number.
TEST(UnmetList, ARowWithoutGoalStateOrCommandIsReported) {
  EXPECT_TRUE(rowProblems(table(kGoodRow)).empty());
  auto p = rowProblems(table("| a figure | – |  | – | `cmd` |\n| b | – | 5 % | 6 % | – |\n"
                             "| c | – | 5 % | 6 % | see issue 20 |\n"));
  auto has = [&](const std::string& s) {
    return std::any_of(p.begin(), p.end(), [&](const std::string& x) { return x.find(s) != std::string::npos; });
  };
  EXPECT_TRUE(has("line 5: no goal")) << ::testing::PrintToString(p);
  EXPECT_TRUE(has("line 5: no state now")) << ::testing::PrintToString(p);
  EXPECT_TRUE(has("line 6: no command")) << ::testing::PrintToString(p);
  EXPECT_TRUE(has("line 7: cites an issue by number")) << ::testing::PrintToString(p);
  EXPECT_EQ(rowProblems("no table here\n").size(), 1u);
}

// A part neither built nor a row is reported; one built (its proof file exists) needs no row; a row
// names its part only in the figure column.
TEST(UnmetList, APartNeitherBuiltNorARowIsReported) {
  std::vector<PromisedPart> parts = {{"shipped medians", "none", [] { return false; }},
                                     {"hdll twins", "none", [] { return false; }},
                                     {"the README", "README.md", fileExists("README.md")}};
  auto p = partProblems(table(kGoodRow + "| other | – | 1 | 2 | `hdll twins` |\n"), parts);
  ASSERT_EQ(p.size(), 1u) << ::testing::PrintToString(p);
  EXPECT_NE(p[0].find("hdll twins"), std::string::npos) << p[0];
}
