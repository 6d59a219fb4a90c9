// Bad input tried as a user would: `wudel <step> --config FILE --out DIR` on each file of
// tests/cases/configs/bad_*.yaml must end with exit status 1 and one line naming the key and the
// value, before any deck, with DIR never created. Each case runs the real binary, as a user does.
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "TestPaths.h"
#include "wudel/verify/ToolProcess.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

struct BadRun {
  const char* file;      // under tests/cases/configs/, or "" when `config` below is the path
  const char* step;      // the subcommand a user would start
  const char* key;       // what the one line must name
  const char* value;
};

void PrintTo(const BadRun& c, std::ostream* os) { *os << c.file << " (" << c.step << ")"; }

// The lines a user sees, less the progress lines ("[label] n/m decks ...").
std::vector<std::string> messageLines(const std::string& output) {
  std::vector<std::string> out;
  std::istringstream in(output);
  for (std::string l; std::getline(in, l);)
    if (!l.empty() && l[0] != '[') out.push_back(l);
  return out;
}

ToolRun runWudel(const std::vector<std::string>& args, const std::string& dir) {
  std::vector<std::string> argv{"wudel"};
  argv.insert(argv.end(), args.begin(), args.end());
  // runTool finds argv[0] on PATH: the build's binary goes first.
  std::string bin = fs::path(WUDEL_BINARY).parent_path().string();
  return runTool(argv, dir, {{"PATH", bin + ":" + std::getenv("PATH")}, {"WUDEL_PROGRESS", "0"}});
}

void expectOneLineRejection(const ToolRun& run, const std::string& key, const std::string& value) {
  EXPECT_EQ(run.exitCode, 1) << run.output;
  auto lines = messageLines(run.output);
  ASSERT_EQ(lines.size(), 1u) << run.output;
  EXPECT_NE(lines[0].find(key), std::string::npos) << lines[0];
  EXPECT_NE(lines[0].find(value), std::string::npos) << lines[0];
}

class BadInput : public ::testing::TestWithParam<BadRun> {};

TEST_P(BadInput, OneLineExitOneAndNothingWritten) {
  auto c = GetParam();
  auto dir = test::freshDir(std::string("bad-input-") + c.step);
  std::string out = dir + "/out";
  auto run = runWudel({c.step, "--config", test::casePath(std::string("configs/") + c.file), "--out", out}, dir);
  expectOneLineRejection(run, c.key, c.value);
  EXPECT_FALSE(fs::exists(out)) << c.file << ": --out was created";
  fs::remove_all(dir);
}

// `char` is the step with the most to lose; `check` is the one a user runs first. Kinds that only one
// step needs (a one-point grid for char, one chain-study VDD for compare) run with that step.
INSTANTIATE_TEST_SUITE_P(
    EveryKind, BadInput,
    ::testing::Values(
        BadRun{"bad_cell_twice.yaml", "check", "cells: sky130_fd_sc_hd__inv_1", "listed twice (also as inv_1)"},
        BadRun{"bad_cell_twice.yaml", "char", "cells: sky130_fd_sc_hd__inv_1", "listed twice"},
        BadRun{"bad_cell_flop.yaml", "char", "cells: dfxtp_1", "flop, latch or clock gate"},
        BadRun{"bad_cell_latch.yaml", "check", "cells: dlxtp_1", "flop, latch or clock gate"},
        BadRun{"bad_cell_clock_gate.yaml", "check", "cells: dlclkp_1", "flop, latch or clock gate"},
        BadRun{"bad_cell_tristate.yaml", "char", "cells: ebufn_1", "tristate"},
        BadRun{"bad_cell_tie.yaml", "check", "cells: conb_1", "a tie made of resistors"},
        BadRun{"bad_cell_fill.yaml", "check", "cells: fill_1", "no transistors"},
        BadRun{"bad_cell_tap.yaml", "check", "cells: tapvpwrvgnd_1", "no transistors"},
        BadRun{"bad_cell_decap.yaml", "check", "cells: decap_4", "no signal port"},
        BadRun{"bad_cell_diode.yaml", "check", "cells: diode_2", "no transistors"},
        BadRun{"bad_cell_extra_supply.yaml", "check", "cells: lpflow_clkbufkapwr_1", "KAPWR"},
        BadRun{"bad_cell_not_a_name.yaml", "check", "cells: {nand2_1: 2}", "a cell is a name"},
        BadRun{"bad_cells_keyword.yaml", "check", "cells: all_cells", "a list of cell names, or all_combinational"},
        BadRun{"bad_duplicate_key.yaml", "char", "vdd: [1.8, 0.6]", "key given twice"},
        BadRun{"bad_duplicate_nested_key.yaml", "check", "monte_carlo.samples: 20", "key given twice"},
        BadRun{"bad_empty_cells.yaml", "check", "cells: []", "non-empty list"},
        BadRun{"bad_empty_temperatures.yaml", "char", "temperatures: []", "non-empty list"},
        BadRun{"bad_vdd_nan.yaml", "check", "vdd: .nan", "not a finite number"},
        BadRun{"bad_load_inf.yaml", "char", "loads: .inf", "not a finite number"},
        BadRun{"bad_vdd_units.yaml", "check", "vdd: 1.8V", "not a number"},
        BadRun{"bad_slew_units.yaml", "char", "slews: 10ps", "not a number"},
        BadRun{"bad_samples_zero.yaml", "mc", "monte_carlo.samples: 0", "integer >= 2"},
        BadRun{"bad_seed_negative.yaml", "check", "monte_carlo.seed: -1", "positive integer"},
        BadRun{"bad_jobs_negative.yaml", "char", "jobs: -2", "positive integer"},
        BadRun{"bad_jobs_fraction.yaml", "check", "jobs: 1.5", "positive integer"},
        BadRun{"bad_temp_twice.yaml", "char", "temperatures: 25", "listed twice"},
        BadRun{"bad_process_twice.yaml", "check", "processes: tt", "listed twice"},
        BadRun{"bad_mc_cell_twice.yaml", "mc", "monte_carlo.cells: sky130_fd_sc_hd__inv_1", "listed twice"},
        BadRun{"bad_one_slew.yaml", "char", "slews: 0.01", "two points at least"},
        BadRun{"bad_one_load.yaml", "check", "loads: 0.001", "two points at least"},
        BadRun{"bad_one_compare_vdd.yaml", "compare", "compare_vdd: 1.8", "two VDDs at least"},
        BadRun{"bad_one_vdd_no_compare.yaml", "all", "vdd: 1.8", "two VDDs at least"},
        BadRun{"bad_grid_too_large.yaml", "char", "slews x loads: 120 x 120", "1036800 table points"},
        BadRun{"bad_cell.yaml", "char", "cells: nand7_1", "unknown cell"},
        BadRun{"bad_corner.yaml", "char", "processes: nokit", "unknown corner"},
        BadRun{"bad_kit.yaml", "char", "pdk_root: /opt/nokit", ""},
        BadRun{"bad_yaml.yaml", "char", "malformed YAML", "line"},
        BadRun{"bad_unknown_key.yaml", "char", "vdd_grid", "unknown key"},
        BadRun{"bad_vdd_high.yaml", "char", "vdd: 2", "1.95"}),
    [](const ::testing::TestParamInfo<BadRun>& i) {
      std::string n = std::string(i.param.file) + "_" + i.param.step;
      for (auto& ch : n)
        if (!std::isalnum(static_cast<unsigned char>(ch))) ch = '_';
      return n;
    });

TEST(BadInput, ConfigThatIsAFolder) {
  auto dir = test::freshDir("bad-input-folder");
  auto run = runWudel({"char", "--config", test::casePath("configs"), "--out", dir + "/out"}, dir);
  expectOneLineRejection(run, test::casePath("configs"), "is a folder, not a file");
  EXPECT_FALSE(fs::exists(dir + "/out"));
  fs::remove_all(dir);
}

// A path that names nothing readable: a link to a file that is not there (a permission bit would not
// stop a root user, as CI may be).
TEST(BadInput, ConfigThatCannotBeRead) {
  auto dir = test::freshDir("bad-input-unreadable");
  std::string cfg = dir + "/dangling.yaml";
  fs::create_symlink(dir + "/gone.yaml", cfg);
  auto run = runWudel({"char", "--config", cfg, "--out", dir + "/out"}, dir);
  expectOneLineRejection(run, cfg, "cannot read the file");
  EXPECT_FALSE(fs::exists(dir + "/out"));
  fs::remove_all(dir);
}

// --out naming an existing file: refused before any deck, and the file keeps its bytes.
TEST(BadInput, OutThatIsAnExistingFile) {
  auto dir = test::freshDir("bad-input-outfile");
  std::string out = dir + "/results.txt";
  { std::ofstream(out) << "a user's own file\n"; }
  auto run = runWudel({"char", "--config", test::casePath("configs/good.yaml"), "--out", out}, dir);
  expectOneLineRejection(run, "--out", out);
  std::ifstream in(out);
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  EXPECT_EQ(text, "a user's own file\n");
  fs::remove_all(dir);
}

// Known only once the floor decks ran: char stops there, before any NLDM deck, naming the VDD.
TEST(BadInput, VddBelowEveryCellsFunctionalFloor) {
  auto dir = test::freshDir("bad-input-floor");
  std::string out = dir + "/out";
  auto run = runWudel({"char", "--config", test::casePath("configs/bad_vdd_below_floor.yaml"), "--out", out}, dir);
  expectOneLineRejection(run, "vdd: 0.06", "below the functional floor of every cell at tt_025C_0v06");
  EXPECT_TRUE(fs::exists(out + "/char/floor.csv")) << "the floors that say so are kept";
  EXPECT_FALSE(fs::exists(out + "/char/tables.csv")) << "an NLDM table was measured";
  EXPECT_FALSE(fs::exists(out + "/lib")) << "a library was written";
  fs::remove_all(dir);
}

// Damaged state: verify and report on an out folder whose files were cut short, removed or replaced.
void writeText(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream(path) << text;
}
const char* kOurs1v80 =
    "/* Written by WUDEL from its own ngspice runs at tt_025C_1v80; conventions from the kit. */\n"
    "library (sky130_fd_sc_hd__wudel_tt_025C_1v80) {\n  delay_model : table_lookup;\n}\n";
const char* kOurs0v40 =
    "/* Written by WUDEL from its own ngspice runs at tt_025C_0v40; conventions from the kit. */\n"
    "library (sky130_fd_sc_hd__wudel_tt_025C_0v40) {\n  delay_model : table_lookup;\n}\n";

ToolRun verifyOn(const std::string& out, const std::string& dir) {
  return runWudel({"verify", "--config", test::casePath("configs/damaged_out.yaml"), "--out", out}, dir);
}

TEST(DamagedState, VerifyStopsOnATruncatedLibraryNamingIt) {
  auto dir = test::freshDir("damaged-trunc");
  std::string out = dir + "/out";
  writeText(out + "/lib/tt_025C_1v80.lib", kOurs1v80);
  std::string cut = kOurs0v40;
  writeText(out + "/lib/tt_025C_0v40.lib", cut.substr(0, cut.size() - 3));
  auto run = verifyOn(out, dir);
  expectOneLineRejection(run, out + "/lib/tt_025C_0v40.lib", "damaged or truncated");
  EXPECT_FALSE(fs::exists(out + "/verify")) << "verify wrote before it stopped";
  fs::remove_all(dir);
}

TEST(DamagedState, VerifyStopsOnAMissingLibraryNamingIt) {
  auto dir = test::freshDir("damaged-missing");
  std::string out = dir + "/out";
  writeText(out + "/lib/tt_025C_1v80.lib", kOurs1v80);
  auto run = verifyOn(out, dir);
  expectOneLineRejection(run, out + "/lib/tt_025C_0v40.lib", "missing");
  fs::remove_all(dir);
}

// The kit's own library copied where ours belongs parses whole: only its authorship tells.
TEST(DamagedState, VerifyRefusesALibraryAnotherToolWrote) {
  auto dir = test::freshDir("damaged-foreign");
  std::string out = dir + "/out";
  fs::create_directories(out + "/lib");
  fs::copy_file(test::kit().shippedLiberty("tt_025C_1v80"), out + "/lib/tt_025C_1v80.lib");
  writeText(out + "/lib/tt_025C_0v40.lib", kOurs0v40);
  auto run = verifyOn(out, dir);
  expectOneLineRejection(run, out + "/lib/tt_025C_1v80.lib", "not a library WUDEL wrote");
  fs::remove_all(dir);
}

// Ours, whole, but another corner's library under this corner's name.
TEST(DamagedState, VerifyRefusesAnotherCornersLibraryUnderThisName) {
  auto dir = test::freshDir("damaged-swapped");
  std::string out = dir + "/out";
  writeText(out + "/lib/tt_025C_1v80.lib", kOurs0v40);
  writeText(out + "/lib/tt_025C_0v40.lib", kOurs0v40);
  auto run = verifyOn(out, dir);
  expectOneLineRejection(run, "library sky130_fd_sc_hd__wudel_tt_025C_0v40 where library sky130_fd_sc_hd__wudel_tt_025C_1v80", "refused");
  fs::remove_all(dir);
}

// The report's inputs: the files every main job writes, each whole.
void writeReportInputs(const std::string& out) {
  writeText(out + "/device/params.csv", "device,process,temp_c,w_um\nnfet,tt,25,0.65\n");
  writeText(out + "/device/fits.csv", "device,model,region,median_rel_err,worst_rel_err\nnfet,square,super,0.1,0.2\n");
  writeText(out + "/logic/functions.csv", "cell,pin,function\ninv_1,Y,!A\n");
  writeText(out + "/char/tables.csv", "cell,corner,related_pin,pin,table,slew_ns,load_pf,flag\ninv_1,tt_025C_1v80,A,Y,cell_rise,0.01,0.001,\n");
  writeText(out + "/char/floor.csv", "cell,process,temp,floor_vdd,worst_vector,flag\ninv_1,tt,25,0.1,!A -> Y,\n");
  writeText(out + "/verify/summary.csv", "name,figure,bound,comparison,pass\nx,0,0,<=,true\n");
}

ToolRun reportOn(const std::string& out, const std::string& dir) {
  return runWudel({"report", "--config", test::casePath("configs/damaged_out.yaml"), "--out", out}, dir);
}

TEST(DamagedState, ReportStopsOnATruncatedCsvNamingIt) {
  auto dir = test::freshDir("damaged-csv");
  std::string out = dir + "/out";
  writeReportInputs(out);
  writeText(out + "/char/floor.csv", "cell,process,temp,floor_vdd,worst_vector,flag\ninv_1,tt,2");
  auto run = reportOn(out, dir);
  expectOneLineRejection(run, out + "/char/floor.csv", "truncated");
  EXPECT_FALSE(fs::exists(out + "/report.md"));
  fs::remove_all(dir);
}

TEST(DamagedState, ReportStopsOnARowShortOfItsHeaderNamingIt) {
  auto dir = test::freshDir("damaged-row");
  std::string out = dir + "/out";
  writeReportInputs(out);
  writeText(out + "/verify/summary.csv", "name,figure,bound,comparison,pass\nx,0,0,<=,true\ny,0,0\n");
  auto run = reportOn(out, dir);
  expectOneLineRejection(run, out + "/verify/summary.csv:3", "3 fields where its header has 5");
  fs::remove_all(dir);
}

TEST(DamagedState, ReportWithAMissingCsvSaysWhichAndFails) {
  auto dir = test::freshDir("damaged-nocsv");
  std::string out = dir + "/out";
  writeReportInputs(out);
  fs::remove(out + "/logic/functions.csv");
  auto run = reportOn(out, dir);
  EXPECT_EQ(run.exitCode, 1) << run.output;
  EXPECT_NE(run.output.find(out + "/logic/functions.csv: missing"), std::string::npos) << run.output;
  fs::remove_all(dir);
}

// The same inputs whole: the report is written and the step passes, so the cases above fail for
// the damage alone.
TEST(DamagedState, ReportOnWholeInputsPasses) {
  auto dir = test::freshDir("damaged-none");
  std::string out = dir + "/out";
  writeReportInputs(out);
  auto run = reportOn(out, dir);
  EXPECT_EQ(run.exitCode, 0) << run.output;
  EXPECT_TRUE(fs::exists(out + "/report.md"));
  fs::remove_all(dir);
}

}  // namespace
