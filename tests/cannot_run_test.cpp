// A check that cannot run fails: per gate family, its input removed or garbled (a made-up small
// library, a missing file, a made-up tool output) must give a failing row or an error that names
// what is missing, never a pass, a zero or no row. No test here runs an ngspice deck.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "TestRig.h"
#include "wudel/char/ShippedCompare.h"
#include "wudel/char/TableChecks.h"
#include "wudel/cli/Command.h"
#include "wudel/config/Config.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/HeldOut.h"
#include "wudel/verify/PathGates.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/ToolChecks.h"
#include "wudel/verify/VerifyChecks.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

const std::string kInv = "sky130_fd_sc_hd__inv_1";

// inv_1 with one cell_rise table of a 4 x 4 index and nothing else: no other cell, no transition,
// no driver waveform. `timing` false: the pin has no timing group at all.
std::string smallLibrary(bool timing) {
  std::string t = timing ? "      timing () {\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n"
                           "        cell_rise (\"t\") {\n          index_1 (\"0.01, 0.02, 0.04, 0.08\");\n"
                           "          index_2 (\"0.001, 0.002, 0.004, 0.008\");\n"
                           "          values (\"1, 2, 3, 4\", \"1, 2, 3, 4\", \"1, 2, 3, 4\", \"1, 2, 3, 4\");\n"
                           "        }\n      }\n"
                         : "";
  return "library (\"made_up\") {\n  cell (\"" + kInv + "\") {\n    pin (\"A\") {\n      direction : input;\n    }\n"
         "    pin (\"Y\") {\n      direction : output;\n      function : \"!A\";\n" + t + "    }\n  }\n}\n";
}

// A run folder holding lib/<corner>.lib with `libText` for each corner of `yaml`.
struct MadeUpRun {
  test::Rig rig;
  RunContext ctx;
  std::vector<Corner> corners;
  std::string summary;
  MadeUpRun(const std::string& name, const std::string& yaml, const std::string& libText) : rig(name, 1) {
    ctx.config = parseConfig(yaml, name);
    ctx.outDir = rig.dir + "/out";
    ctx.kit = &rig.kit;
    ctx.engine = &rig.engine;
    corners = ctx.config.corners();
    makeDirs(ctx.outDir + "/lib");
    makeDirs(ctx.outDir + "/verify");
    if (!libText.empty())
      for (auto& c : corners) writeFileAtomic(ctx.outDir + "/lib/" + c.name() + ".lib", libText);
    summary = ctx.outDir + "/verify/summary.csv";
  }
  std::vector<SummaryRow> rows() const { return readSummary(summary); }
};

const char* kGrid = "slews: [0.01, 0.02, 0.04, 0.08]\nloads: [0.001, 0.002, 0.004, 0.008]\nindex_scaling: {mode: fixed}\n";
const std::string kAt035 = std::string("cells: [inv_1]\nprocesses: [tt]\nvdd: [0.35]\ntemperatures: [25]\ninput_waveform: driver\n") + kGrid;

// Every row failing, and at least one named `name` (whole or as a prefix).
void expectFailingRow(const std::vector<SummaryRow>& rows, const std::string& name) {
  ASSERT_FALSE(rows.empty()) << "no row at all where " << name << " was expected";
  bool found = false;
  for (auto& r : rows) {
    EXPECT_FALSE(r.pass) << r.name << " passes";
    found = found || r.name.rfind(name, 0) == 0;
  }
  std::string names;
  for (auto& r : rows) names += r.name + " ";
  EXPECT_TRUE(found) << "no row " << name << "; rows: " << names;
}

const Command& command(const std::string& name) {
  for (auto& c : commands())
    if (c.name == name) return c;
  throw Error("no subcommand " + name);
}

}  // namespace

// readSummary turned a garbled number into 0; now it throws, as for an unknown comparison or pass.
TEST(Summary, AGarbledRowThrows) {
  std::string dir = test::freshDir("summary-garbled");
  std::string p = dir + "/summary.csv";
  const std::string header = "name,figure,bound,comparison,pass\n";
  for (const std::string row : {"x,abc,0.1,le,true", "x,0.1x,0.1,le,true", "x,,0.1,le,false", "x,nan,0.1,le,false",
                                "x,0.1,0.2,lt,true", "x,0.1,0.2,le,yes", "x,0.1,0.2,true"}) {
    writeFileAtomic(p, header + row + "\n");
    EXPECT_THROW(readSummary(p), Error) << row;
  }
  writeFileAtomic(p, "name,figure,bound,pass\nx,0.1,0.2,true\n");
  EXPECT_THROW(readSummary(p), Error) << "the header without its comparison";
  fs::remove_all(dir);
}

// A writer cannot declare a pass its figure does not give, nor write a row without a figure.
TEST(Summary, APassThatDisagreesWithItsFigureOrNoFigureIsRefused) {
  std::string dir = test::freshDir("summary-refused");
  std::string p = dir + "/summary.csv";
  EXPECT_THROW(upsertSummary(p, {{"paths_x_worst_abs_rel_error", 0.3, 0.1, true}}), Error);
  EXPECT_THROW(upsertSummary(p, {{"heldout_x_worst_abs_rel_error", NAN, 0.05, false}}), Error);
  EXPECT_THROW(upsertSummary(p, {{"yosys_maps_adder4_x_cells", 0, 1, true}}), Error);
  EXPECT_FALSE(fs::exists(p));
  // The families' comparisons; a figure just past its bound, written exactly, stays past it.
  upsertSummary(p, {{"yosys_maps_adder4_x_cells", 20, 1, true},
                    {"heldout_needs_a_corner_with_a_library", 1, 0, false},
                    {"paths_x_worst_abs_rel_error", 0.1 + 1e-17 + 1e-12, 0.1, false}});
  std::string text = readFile(p);
  EXPECT_NE(text.find("yosys_maps_adder4_x_cells,20,1,ge,true"), std::string::npos) << text;
  EXPECT_NE(text.find("heldout_needs_a_corner_with_a_library,1,0,le,false"), std::string::npos) << text;
  auto rows = readSummary(p);
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_GT(rows[2].figure, 0.1);
  fs::remove_all(dir);
}

// Family char_shipped: a table kind none of our arcs has, or a cell with no arcs, gave no row.
TEST(CannotRun, ShippedComparisonOfAMissingTableKindFails) {
  Kit kit = test::kit();
  const std::string lib = kit.shippedLiberty("tt_025C_1v80");
  auto shipped = readShippedTables(lib, kInv);
  auto ours = libraryTables(lib, kInv);  // the kit's own tables: every median 0
  ASSERT_EQ(ours.size(), 1u);
  ours[0].tables.erase("cell_rise");
  auto cmp = compareWithShipped(kInv, ours, shipped);
  ASSERT_EQ(cmp.size(), 4u);
  for (auto& c : cmp) {
    auto rows = shippedComparisonRows("char_shipped_tt_025C_1v80_inv_1", c);
    if (c.table == "cell_rise") {
      EXPECT_FALSE(c.pass);
      EXPECT_EQ(c.points, 0u);
      ASSERT_EQ(rows.size(), 1u);
      EXPECT_EQ(rows[0].name, "char_shipped_tt_025C_1v80_inv_1_cell_rise_missing_points");
      EXPECT_FALSE(rows[0].pass);
    } else {
      EXPECT_TRUE(c.pass) << c.table;
      ASSERT_EQ(rows.size(), 1u);
      EXPECT_TRUE(rows[0].pass) << rows[0].name;
    }
  }
  for (auto& c : compareWithShipped(kInv, {}, shipped)) {
    EXPECT_FALSE(c.pass) << c.table;
    auto rows = shippedComparisonRows("b", c);
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_FALSE(rows[0].pass);
  }
}

// Family heldout: an arc the library lacks was skipped; now counted, and a cell with no point fails.
TEST(CannotRun, HeldOutArcMissingFromTheLibraryFails) {
  MadeUpRun run("cannot-heldout-arc", kAt035, smallLibrary(false));
  const std::string lib = run.ctx.outDir + "/lib/tt_025C_0v35.lib";
  EXPECT_EQ(arcsMissingFromLibrary(run.rig.netlist.cell(kInv), lib).size(), 1u);
  verifyHeldOut(run.ctx, run.corners, run.summary);
  expectFailingRow(run.rows(), "heldout_tt_025C_0v35_inv_1_arcs_missing_from_library");
  expectFailingRow(run.rows(), "heldout_tt_025C_0v35_inv_1_no_points");
}

// Family heldout: in driver mode the direct runs take the edge the library declares; a library that
// declares none flags every point (failing rows), never runs a ramp in its place.
TEST(CannotRun, HeldOutWithoutTheDeclaredEdgeFails) {
  MadeUpRun run("cannot-heldout-edge", kAt035, smallLibrary(true));
  verifyHeldOut(run.ctx, run.corners, run.summary);
  expectFailingRow(run.rows(), "heldout_tt_025C_0v35_inv_1_flagged_points");
  expectFailingRow(run.rows(), "heldout_tt_025C_0v35_inv_1_no_points");
  expectFailingRow(run.rows(), "heldout_member_tt_025C_0v35_not_run");
}

// Family heldout: no row at all without a corner to run at; a cell missing from the library had no
// row either.
TEST(CannotRun, HeldOutWithoutACornerOrACellFails) {
  MadeUpRun none("cannot-heldout-none", std::string("cells: [inv_1]\nprocesses: [tt]\nvdd: [1.80]\ntemperatures: [25]\n") + kGrid,
                 smallLibrary(true));
  verifyHeldOut(none.ctx, {}, none.summary);
  expectFailingRow(none.rows(), "heldout_needs_a_corner_with_a_library");
  MadeUpRun empty("cannot-heldout-cell", kAt035, "library (\"made_up\") {\n}\n");
  verifyHeldOut(empty.ctx, empty.corners, empty.summary);
  expectFailingRow(empty.rows(), "heldout_tt_025C_0v35_inv_1_not_in_library");
}

// Family paths: a library that declares no driver waveform drove the gates with a ramp.
TEST(CannotRun, PathGatesWithoutTheDeclaredEdgeFail) {
  MadeUpRun run("cannot-paths", kAt035, smallLibrary(true));
  const std::string lib = run.ctx.outDir + "/lib/tt_025C_0v35.lib";
  EXPECT_THROW(declaredInputEdge(lib, 0.03, run.rig.header, "driver"), Error);
  EXPECT_THROW(declaredInputEdge(lib, 0.03, run.rig.header, "ramp"), Error) << "no name is no ramp either";
  verifyPaths(run.ctx, run.corners, run.summary);
  auto rows = run.rows();
  // Two paths at three fanouts, each with the declared edge and with its real pre-driver (whose
  // window comes from the declared-edge run: it cannot run either); the wire-dominated chain is no gate.
  EXPECT_EQ(rows.size(), 12u);
  expectFailingRow(rows, "paths_tt_025C_0v35_inv5_fo4_no_declared_edge");
  expectFailingRow(rows, "paths_predriver_tt_025C_0v35_inv5_fo4_no_declared_edge");
}

// Family path4: a library without the path's cells.
TEST(CannotRun, PathFourWithoutItsCellsFails) {
  MadeUpRun run("cannot-path4", kAt035, smallLibrary(true));
  verifyPath(run.ctx, run.corners, run.summary);
  expectFailingRow(run.rows(), "path4_tt_025C_0v35_missing_cells");
}

// Family pocv: no LVF library, and no Monte Carlo corner with a library, each a failing row.
TEST(CannotRun, StatisticalPathWithoutItsLvfOrLibraryFails) {
  const std::string yaml = kAt035 + "monte_carlo: {samples: 4, seed: 1, cells: [inv_1], vdd: [0.35]}\n";
  MadeUpRun run("cannot-pocv", yaml, smallLibrary(true));
  verifyPocvPath(run.ctx, run.corners, run.summary);
  expectFailingRow(run.rows(), "pocv_inv5_tt_025C_0v35_lvf_missing");
  MadeUpRun none("cannot-pocv-none", yaml, "");
  verifyPocvPath(none.ctx, {}, none.summary);
  expectFailingRow(none.rows(), "pocv_inv5_tt_025C_0v35_no_library");
}

// Families independent_lvf and lvf_nominal: a library without LVF groups and a run without the Monte
// Carlo's nominal list, each a failing row; and the POCV modes of a library without inv_1's index.
TEST(CannotRun, LvfChecksWithoutTheirInputsFail) {
  const std::string yaml = kAt035 + "monte_carlo: {samples: 4, seed: 1, cells: [inv_1], vdd: [0.35]}\n";
  MadeUpRun run("cannot-lvf", yaml, smallLibrary(true));
  verifyIndependentLvf(run.ctx, run.summary);
  expectFailingRow(run.rows(), "independent_lvf_tt_025C_0v35_inv_1_not_run");
  MadeUpRun nominal("cannot-lvf-nominal", yaml, smallLibrary(true));
  verifyLvfNominal(nominal.ctx, nominal.summary);
  expectFailingRow(nominal.rows(), "lvf_nominal_tt_025C_0v35_inv_1_not_judged");
  // The list present but the per-cell library absent: still no pass.
  makeDirs(nominal.ctx.outDir + "/mc");
  writeFileAtomic(nominal.ctx.outDir + "/mc/nominal.csv",
                  "corner,cell,related_pin,pin,timing_sense,when,slew_ns,load_pf,quantity,nldm_window_ns,samples_window_ns\n"
                  "tt_025C_0v35,sky130_fd_sc_hd__inv_1,A,Y,negative_unate,\"\",0.01,0.001,cell_rise,1,1\n");
  std::filesystem::remove(nominal.summary);
  verifyLvfNominal(nominal.ctx, nominal.summary);
  expectFailingRow(nominal.rows(), "lvf_nominal_tt_025C_0v35_inv_1_not_judged");
  EXPECT_FALSE(staPocvModeProblems(run.ctx.outDir + "/lib/tt_025C_0v35.lib", 0.02, 0.002, run.rig.dir).empty());
}

// Family sta_reads: the cell count OpenSTA printed was never compared with the library's cells.
TEST(CannotRun, OpenStaReadingFewerCellsThanTheLibraryHoldsFails) {
  const std::string lib = smallLibrary(true);
  ASSERT_EQ(libertyCellCount(lib), 1);
  EXPECT_EQ(libertyCellCount(lib + lib), 2);
  EXPECT_TRUE(judgeStaRead("wudel: read 1 cells from x.lib\n", 0, 1).clean());
  auto fewer = judgeStaRead("wudel: read 6 cells from x.lib\n", 0, 7);
  EXPECT_FALSE(fewer.clean());
  ASSERT_EQ(fewer.problems.size(), 1u);
  EXPECT_NE(fewer.problems[0].find("read 6 cells, the library holds 7"), std::string::npos) << fewer.problems[0];
  EXPECT_FALSE(judgeStaRead("", 0, 1).clean()) << "no count printed";
}

// Families sta_reads, yosys_maps and sta_pocv_modes, by the tools themselves: a library cut off in
// the middle.
TEST(CannotRun, ToolReadsOfAGarbledLibraryFail) {
  std::string cut = smallLibrary(true);
  cut.resize(cut.size() / 2);
  MadeUpRun run("cannot-tools", kAt035, cut);
  verifyToolChecks(run.ctx, run.corners, run.summary);
  auto rows = run.rows();
  ASSERT_EQ(rows.size(), 4u);
  for (auto& r : rows) EXPECT_FALSE(r.pass) << r.name << " " << r.figure;
  EXPECT_EQ(rows[3].name, "sta_pocv_modes_tt_025C_0v35_problems");
  EXPECT_EQ(rows[0].name, "sta_reads_tt_025C_0v35_1_libs_problems");
  EXPECT_EQ(rows[1].name, "yosys_maps_adder4_tt_025C_0v35_cells");
  EXPECT_EQ(rows[2].name, "yosys_maps_adder4_tt_025C_0v35_problems");
}

// Families mult_yosys_sta and mult4_path: a library without inv_1's index maps nothing, and the
// corner's 4x4 path check, which had no row then, fails by name.
TEST(CannotRun, MultiplierChecksOfAGarbledLibraryFail) {
  MadeUpRun run("cannot-mult", kAt035, "library (\"made_up\") {\n}\n");
  EXPECT_EQ(command("mult").run(run.ctx), kChecksFailedExit);
  auto rows = run.rows();
  expectFailingRow(rows, "mult4_path_tt_025C_0v35_not_mapped");
  expectFailingRow(rows, "mult_yosys_sta_mult4_tt_025C_0v35");
  expectFailingRow(rows, "mult_yosys_sta_mult16_tt_025C_0v35");
}

// mc: a planned corner without its merged library was a note and exit 0.
TEST(CannotRun, MonteCarloWithoutTheMergedLibraryFails) {
  MadeUpRun run("cannot-mc", kAt035 + "monte_carlo: {samples: 2, seed: 1, cells: [inv_1], vdd: [0.35]}\n", "");
  EXPECT_EQ(command("mc").run(run.ctx), 1);
  std::string notes = readFile(run.ctx.outDir + "/mc/lvf_notes.txt");
  EXPECT_NE(notes.find("no " + run.ctx.outDir + "/lib/tt_025C_0v35.lib"), std::string::npos) << notes;
}

// Family table checks: a flagged point made its pairs pass unjudged.
TEST(CannotRun, LoadMonotonicityOfATableWithAFlaggedPointFails) {
  NldmTable t;
  t.index1 = {0.01, 0.1};
  t.index2 = {0.001, 0.01, 0.1};
  t.values = {{{1.0, ""}, {2.0, ""}, {3.0, ""}}, {{1.5, ""}, {std::nullopt, "no crossing"}, {3.5, ""}}};
  auto delay = loadMonotonicityViolations(t, "cell_rise");
  ASSERT_EQ(delay.size(), 2u);
  EXPECT_NE(delay[0].find("not judged"), std::string::npos) << delay[0];
  auto tr = transitionLoadViolations(t, "rise_transition");
  EXPECT_EQ(tr.other.size(), 2u);
  EXPECT_TRUE(tr.rampDominated.empty());
  t.values[1][1] = {2.5, ""};
  EXPECT_TRUE(loadMonotonicityViolations(t, "cell_rise").empty());
}
