// The netlist source `netlist: extracted` (src/wudel/extract/): Magic's extraction of the kit's
// layout, its port order against the schematic's, and Netgen LVS as the sign-off. Planted faults
// (two pins swapped, one transistor removed) go into copies of committed extractions
// (tests/fixtures/extract/) and must fail LVS; a netlist that cannot be compared fails too.
#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "TestPaths.h"
#include "wudel/config/Config.h"
#include "wudel/extract/MagicExtraction.h"
#include "wudel/extract/NetgenLvs.h"
#include "wudel/extract/NetlistSource.h"
#include "wudel/extract/PortOrder.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/Summary.h"

namespace fs = std::filesystem;
using namespace wudel;

namespace {

const std::string kInv = "sky130_fd_sc_hd__inv_1";
const std::string kNand2 = "sky130_fd_sc_hd__nand2_1";

std::string fixture(const std::string& cell) {
  return std::string(WUDEL_SOURCE_DIR) + "/tests/fixtures/extract/" + cell + ".spice";
}

// The subckt's body with two net names exchanged wherever they connect a device or a capacitor
// (the port line keeps its order): the layout then wires pin a where the schematic has pin b.
std::string swapPins(const std::string& text, const std::string& a, const std::string& b) {
  std::istringstream in(text);
  std::string out, line;
  bool inCell = false;
  while (std::getline(in, line)) {
    if (line.rfind(".subckt", 0) == 0) inCell = true;
    else if (line.rfind(".ends", 0) == 0) inCell = false;
    else if (inCell && !line.empty() && (line[0] == 'X' || line[0] == 'C')) {
      std::istringstream ls(line);
      std::string tok, rebuilt;
      while (ls >> tok) rebuilt += (rebuilt.empty() ? "" : " ") + (tok == a ? b : tok == b ? a : tok);
      line = rebuilt;
    }
    out += line + "\n";
  }
  return out;
}

// The subckt without device `name` (its X line).
std::string removeDevice(const std::string& text, const std::string& name) {
  std::istringstream in(text);
  std::string out, line;
  size_t removed = 0;
  while (std::getline(in, line)) {
    if (line.rfind(name + " ", 0) == 0) {
      ++removed;
      continue;
    }
    out += line + "\n";
  }
  EXPECT_EQ(removed, 1u) << name;
  return out;
}

std::string writeCopy(const std::string& dir, const std::string& name, const std::string& text) {
  const std::string p = dir + "/" + name;
  writeFileAtomic(p, text);
  return p;
}

}  // namespace

TEST(PortOrder, SameOrderHasNoDifferenceAndTwoSwappedPortsHaveTwo) {
  auto schematic = CellNetlist::readFile(test::kit().schematicCellNetlist()).cell(kNand2);
  auto extracted = CellNetlist::readFile(fixture(kNand2)).cell(kNand2);
  EXPECT_TRUE(portOrderDifferences(extracted, schematic).empty());
  Subckt swapped = extracted;
  std::swap(swapped.ports.at(0), swapped.ports.at(6));  // A and Y
  auto d = portOrderDifferences(swapped, schematic);
  ASSERT_EQ(d.size(), 2u);
  EXPECT_NE(d[0].find("position 1: Y where the schematic has A"), std::string::npos) << d[0];
  Subckt shorter = extracted;
  shorter.ports.pop_back();
  auto m = portOrderDifferences(shorter, schematic);
  ASSERT_EQ(m.size(), 1u);
  EXPECT_NE(m[0].find("missing port Y"), std::string::npos) << m[0];
}

TEST(Lvs, TheCommittedExtractionsMatchTheKitsSchematic) {
  const std::string dir = test::freshDir("lvs-clean");
  for (auto& cell : {kInv, kNand2}) {
    LvsResult r = runLvs(test::kit(), cell, fixture(cell), dir + "/" + cell);
    EXPECT_TRUE(r.ran) << cell << ": " << r.detail;
    EXPECT_TRUE(r.match) << cell << ": " << r.detail;
    EXPECT_EQ(r.layoutDevices, r.schematicDevices) << cell;
  }
}

// Planted fault: two pins swapped in a copy of an extracted netlist (nand2_1's A and B, the series
// stack's two gates; inv_1's A and Y).
TEST(Lvs, TwoPinsSwappedInACopyOfAnExtractionFail) {
  const std::string dir = test::freshDir("lvs-swap");
  struct Case {
    std::string cell, a, b;
  };
  for (auto& c : {Case{kNand2, "A", "B"}, Case{kInv, "A", "Y"}}) {
    const std::string text = readFile(fixture(c.cell));
    const std::string planted = swapPins(text, c.a, c.b);
    ASSERT_NE(planted, text) << c.cell;
    std::string copy = writeCopy(dir, c.cell + "_swapped.spice", planted);
    LvsResult r = runLvs(test::kit(), c.cell, copy, dir + "/" + c.cell);
    EXPECT_TRUE(r.ran) << c.cell << ": " << r.detail;
    EXPECT_FALSE(r.match) << c.cell << " " << c.a << "<->" << c.b << ": " << r.detail;
    CellSignOff s{c.cell, "", {}, r};
    auto rows = signOffRows({s});
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_TRUE(rows[0].pass) << "the port line keeps its order";
    EXPECT_FALSE(rows[1].pass) << rows[1].name;
  }
}

// Planted fault: one transistor removed from a copy (nand2_1's series nfet driven by B).
TEST(Lvs, ATransistorRemovedFromACopyOfAnExtractionFails) {
  const std::string dir = test::freshDir("lvs-removed");
  const std::string text = readFile(fixture(kNand2));
  std::smatch m;
  ASSERT_TRUE(std::regex_search(text, m, std::regex(R"(\n(X\d+) \S+ B VGND VNB sky130_fd_pr__nfet_01v8)")));
  std::string copy = writeCopy(dir, "nand2_1_removed.spice", removeDevice(text, m[1]));
  LvsResult r = runLvs(test::kit(), kNand2, copy, dir + "/run");
  EXPECT_TRUE(r.ran) << r.detail;
  EXPECT_FALSE(r.match) << r.detail;
  EXPECT_EQ(r.layoutDevices + 1, r.schematicDevices) << r.detail;
}

// A check that cannot run fails: a missing netlist, and an empty one, give no verdict and a failing row.
TEST(Lvs, AMissingOrEmptyNetlistIsNoVerdictAndFails) {
  const std::string dir = test::freshDir("lvs-missing");
  LvsResult missing = runLvs(test::kit(), kInv, dir + "/nothing.spice", dir + "/a");
  EXPECT_FALSE(missing.ran);
  EXPECT_FALSE(missing.match);
  EXPECT_NE(missing.detail.find("missing file"), std::string::npos) << missing.detail;
  std::string empty = writeCopy(dir, "empty.spice", "* nothing here\n");
  LvsResult none = runLvs(test::kit(), kInv, empty, dir + "/b");
  EXPECT_FALSE(none.match) << none.detail;
  CellSignOff s{kInv, "", {}, none};
  EXPECT_FALSE(signOffRows({s}).at(1).pass);
}

TEST(Lvs, TheReportsVerdictIsReadStrictly) {
  EXPECT_FALSE(parseLvsReport("").ran);
  EXPECT_FALSE(parseLvsReport("Netlists match uniquely.\n").ran) << "no final result";
  auto ok = parseLvsReport("Number of devices: 2   |Number of devices: 2\nFinal result: Circuits match uniquely.\n.\n");
  EXPECT_TRUE(ok.ran);
  EXPECT_TRUE(ok.match);
  EXPECT_EQ(ok.layoutDevices, 2);
  // Netgen writes property errors (a width that differs) after the final result.
  auto props = parseLvsReport("Final result: Circuits match uniquely.\nProperty errors were found.\n");
  EXPECT_TRUE(props.ran);
  EXPECT_FALSE(props.match) << props.detail;
  auto pins = parseLvsReport("Final result: Top level cell failed pin matching.\n");
  EXPECT_FALSE(pins.match);
}

// Over many cells exactly one that fails LVS fails, named; the others pass.
TEST(Lvs, OneFailingCellAmongManyFailsAndIsNamed) {
  std::vector<CellSignOff> cells;
  for (auto& c : {"inv_1", "nand2_1", "nand3_2", "buf_8"}) {
    CellSignOff s;
    s.cell = std::string("sky130_fd_sc_hd__") + c;
    s.lvs.ran = true;
    s.lvs.match = std::string(c) != "nand3_2";
    cells.push_back(s);
  }
  size_t failed = 0;
  for (auto& r : signOffRows(cells))
    if (!r.pass) {
      ++failed;
      EXPECT_EQ(r.name, "lvs_nand3_2_netgen_mismatch");
    }
  EXPECT_EQ(failed, 1u);
  EXPECT_NE(signOffCsv(cells).find("nand3_2,"), std::string::npos);
}

TEST(Extraction, TheCacheKeyFollowsTheLayoutTheTechAndMagicsVersion) {
  const std::string dir = test::freshDir("extract-key");
  MagicInputs in = magicInputs(test::kit(), kInv);
  const std::string key = extractionKey(in, "script", "8.3.629");
  EXPECT_EQ(key, extractionKey(in, "script", "8.3.629"));
  EXPECT_NE(key, extractionKey(in, "script", "8.3.630"));
  EXPECT_NE(key, extractionKey(in, "script 2", "8.3.629"));
  MagicInputs moved = in;
  moved.mag = writeCopy(dir, "inv_1.mag", readFile(in.mag) + "\n");
  EXPECT_NE(key, extractionKey(moved, "script", "8.3.629"));
  MagicInputs tech = in;
  tech.tech = writeCopy(dir, "sky130A.tech", readFile(in.tech) + "\n");
  EXPECT_NE(key, extractionKey(tech, "script", "8.3.629"));
  MagicInputs gone = in;
  gone.mag = dir + "/no.mag";
  EXPECT_THROW(extractionKey(gone, "script", "8.3.629"), Error);
}

// Magic on the kit's inv_1: the schematic's ports in its order, its devices and sizes, with the
// junction areas and capacitors the schematic lacks; the second call reads the cache.
TEST(Extraction, Inv1FromTheKitsLayoutHasTheSchematicsPortsDevicesAndParasitics) {
  const std::string dir = test::freshDir("extract-inv1");
  ExtractedCell e = extractCell(test::kit(), kInv, dir + "/run", dir + "/cache");
  EXPECT_FALSE(e.fromCache);
  auto extracted = CellNetlist::readFile(e.netlist).cell(kInv);
  auto schematic = CellNetlist::readFile(test::kit().schematicCellNetlist()).cell(kInv);
  EXPECT_TRUE(portOrderDifferences(extracted, schematic).empty());
  ASSERT_EQ(extracted.transistors.size(), schematic.transistors.size());
  for (auto& t : extracted.transistors) {
    bool found = false;
    for (auto& s : schematic.transistors)
      found |= s.model == t.model && s.gate == t.gate && std::abs(s.wUm - t.wUm) < 1e-9 && std::abs(s.lUm - t.lUm) < 1e-9;
    EXPECT_TRUE(found) << t.name << " " << t.model << " w=" << t.wUm;
  }
  EXPECT_NE(extracted.text.find(" ad="), std::string::npos);
  EXPECT_TRUE(std::regex_search(extracted.text, std::regex(R"(\nC\d+ \S+ \S+ [0-9.]+f)"))) << extracted.text;
  ExtractedCell again = extractCell(test::kit(), kInv, dir + "/run2", dir + "/cache");
  EXPECT_TRUE(again.fromCache);
  EXPECT_EQ(again.netlist, e.netlist);
  EXPECT_THROW(extractCell(test::kit(), "sky130_fd_sc_hd__no_such_cell", dir + "/run3", dir + "/cache"), Error);
}

// The source end to end on a one-cell configuration: every simulated cell extracted and signed
// off, the deck netlist holding each; then one cached extraction with a transistor removed
// (inv_4's, among five cells) stops the source, its rows failing and the others passing.
TEST(NetlistSource, ExtractedSignsOffEveryCellAndStopsOnOneThatFailsLvs) {
  const std::string dir = test::freshDir("netlist-source");
  Config cfg = parseConfig("cells: [inv_1]\nprocesses: [tt]\nvdd: [1.80]\ntemperatures: [25]\nslews: [0.01, 0.1]\n"
                           "loads: [0.001, 0.01]\nnetlist: extracted\n",
                           "inline");
  EXPECT_EQ(cfg.netlist, "extracted");
  Kit plain = netlistSource(test::kit(), parseConfig("cells: [inv_1]\nprocesses: [tt]\nvdd: [1.80]\ntemperatures: [25]\n"
                                                     "slews: [0.01, 0.1]\nloads: [0.001, 0.01]\n", "inline"),
                            dir + "/plain", dir + "/cache");
  EXPECT_EQ(plain.cellNetlist(), test::kit().schematicCellNetlist());
  Kit k = netlistSource(test::kit(), cfg, dir + "/out", dir + "/cache");
  EXPECT_EQ(k.cellNetlist(), fs::absolute(dir + "/out/extract/cells.spice").string());
  auto deck = CellNetlist::readFile(k.cellNetlist());
  for (auto& c : simulatedCells(cfg)) EXPECT_TRUE(deck.has(c)) << c;
  auto rows = readSummary(dir + "/out/verify/summary.csv");
  EXPECT_EQ(rows.size(), 2 * simulatedCells(cfg).size());
  for (auto& r : rows) EXPECT_TRUE(r.pass) << r.name;

  std::string planted;
  for (auto& p : fs::recursive_directory_iterator(dir + "/cache/extract"))
    if (p.path().filename() == "sky130_fd_sc_hd__inv_4.spice") planted = p.path().string();
  ASSERT_FALSE(planted.empty());
  std::string text = readFile(planted);
  writeFileAtomic(planted, removeDevice(text, "X0"));
  try {
    netlistSource(test::kit(), cfg, dir + "/faulty", dir + "/cache");
    FAIL() << "a cell that fails LVS was handed to the decks";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("inv_4: LVS"), std::string::npos) << e.what();
  }
  EXPECT_FALSE(fs::exists(dir + "/faulty/extract/cells.spice"));
  size_t failed = 0;
  for (auto& r : readSummary(dir + "/faulty/verify/summary.csv"))
    if (!r.pass) {
      ++failed;
      EXPECT_EQ(r.name, "lvs_inv_4_netgen_mismatch");
    }
  EXPECT_EQ(failed, 1u);
}

namespace {

struct ScriptRun {
  int exitCode = -1;
  std::string output;
};

ScriptRun runScript(const std::string& command, const std::string& dir) {
  const std::string log = dir + "/script.txt";
  int status = std::system((command + " > " + log + " 2>&1").c_str());
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, readFile(log)};
}

// A run folder on extracted netlists as `wudel extract` and `wudel char` leave it, with inv_1 alone:
// the committed extraction, its pin capacitances and both netlists' comparison rows.
std::string extractedRunFolder(const std::string& name) {
  const std::string out = test::freshDir(name);
  makeDirs(out + "/extract");
  makeDirs(out + "/char");
  writeFileAtomic(out + "/extract/cells.spice", readFile(fixture(kInv)));
  writeFileAtomic(out + "/extract/lvs.csv",
                  "cell,extraction_key,port_order_differences,netgen_ran,netgen_match,layout_devices,schematic_devices,detail\n"
                  "inv_1,1e17eb179cc4e820,0,true,true,2,2,Circuits match uniquely.\n");
  writeFileAtomic(out + "/char/pin_capacitance.csv",
                  "corner,cell,pin,edge,charge_pf,effective_pf,effective_over_charge,driver_slew_ns,pin_slew_ns,lumped_slew_ns,"
                  "driver_delay_ns,steps,flag\n"
                  "tt_025C_1v80,inv_1,A,rise,0.0026,0.00239,0.9,0.12,0.11,0.11,0.14,1,\n"
                  "tt_025C_1v80,inv_1,A,fall,0.0022,0.001107,0.9,0.12,0.05,0.05,0.07,2,\n"
                  "tt_025C_0v35,inv_1,A,rise,0.0030,0.00300,0.9,0.12,0.11,0.11,0.14,1,\n"
                  "tt_025C_0v35,inv_1,A,fall,0.0030,0.00300,0.9,0.12,0.05,0.05,0.07,2,\n");
  writeFileAtomic(out + "/char/shipped_compare.csv",
                  "netlist,corner,cell,table,worst_arc_median_rel_error,worst_arc,worst_arc_median_signed_rel_error,"
                  "pooled_median_rel_error,points,missing,bound,pass\n"
                  "plain,tt_025C_1v80,inv_1,cell_rise,0.19,A->Y,0.19,0.19,49,0,0.25,true\n"
                  "extracted,tt_025C_1v80,inv_1,cell_rise,0.26,A->Y,0.26,0.26,49,0,0.10,false\n"
                  "plain,tt_025C_1v80,inv_1,cell_fall,0.108,A->Y,-0.108,0.108,49,0,0.25,true\n"
                  "extracted,tt_025C_1v80,inv_1,cell_fall,0.038,A->Y,-0.038,0.038,49,0,0.10,true\n");
  return out;
}

}  // namespace

// The gap report reads the extraction's capacitors, the measured and the shipped pin capacitance
// (the shipped corner's rows only) and both netlists' signed medians; a folder without the
// measured pin capacitances is no report.
TEST(ExtractGap, PinNetCapacitanceMeasuredAgainstShippedAndBothNetlistsSignedMedians) {
  const std::string out = extractedRunFolder("extract-gap");
  auto r = runScript("/usr/bin/python3 " + std::string(WUDEL_SOURCE_DIR) + "/scripts/extract_gap.py " + out, out);
  ASSERT_EQ(r.exitCode, 0) << r.output;
  // A's net in the fixture: 0.04506 + 0.0476 + 0.04571 + 0.04768 + 0.13301 fF; shipped 2.390 / 2.214 fF.
  EXPECT_NE(r.output.find("| inv_1 | A | 0.319 | 2.390 / 1.107 | 2.390 / 2.214 | 1.000 / 0.500 |"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("| inv_1 | Y | 0.389 | 0.169 / 1.82 | 0.260 / 2.52 |"), std::string::npos) << r.output;
  EXPECT_NE(r.output.find("| inv_1 | cell_rise | +19.0 (A->Y) | +26.0 (A->Y) | +7.0 |"), std::string::npos) << r.output;
  fs::remove(out + "/char/pin_capacitance.csv");
  EXPECT_NE(runScript("/usr/bin/python3 " + std::string(WUDEL_SOURCE_DIR) + "/scripts/extract_gap.py " + out, out).exitCode, 0);
}

// The side-by-side table CI prints: both netlists on one row with the extracted one's verdict, and
// each cell's LVS; a comparison without the netlist column, or a run without a sign-off, fails.
TEST(ExtractGap, SideBySideTableOfPlainAndExtractedAndItsBrokenInputs) {
  const std::string out = extractedRunFolder("side-by-side");
  const std::string script = "bash " + std::string(WUDEL_SOURCE_DIR) + "/scripts/shipped_side_by_side.sh " + out;
  auto r = runScript(script, out);
  ASSERT_EQ(r.exitCode, 0) << r.output;
  EXPECT_NE(r.output.find("| tt_025C_1v80 | inv_1 | cell_rise | A->Y 19.0 % slow | A->Y 26.0 % slow | no (10 %) |"),
            std::string::npos)
      << r.output;
  EXPECT_NE(r.output.find("| tt_025C_1v80 | inv_1 | cell_fall | A->Y 10.8 % fast | A->Y 3.8 % fast | yes (10 %) |"),
            std::string::npos)
      << r.output;
  EXPECT_NE(r.output.find("| inv_1 | 0 | match | 2 / 2 |"), std::string::npos) << r.output;
  const std::string cmp = readFile(out + "/char/shipped_compare.csv");
  writeFileAtomic(out + "/char/shipped_compare.csv", cmp.substr(cmp.find('\n') + 1));
  EXPECT_NE(runScript(script, out).exitCode, 0) << "no header";
  // One netlist's row missing: the table cannot put the two side by side.
  std::string onlyPlain;
  std::istringstream in(cmp);
  for (std::string l; std::getline(in, l);)
    if (l.rfind("extracted,", 0) != 0 || l.find("cell_fall") != std::string::npos) onlyPlain += l + "\n";
  writeFileAtomic(out + "/char/shipped_compare.csv", onlyPlain);
  auto missing = runScript(script, out);
  EXPECT_NE(missing.exitCode, 0) << missing.output;
  EXPECT_NE(missing.output.find("inv_1|cell_rise: plain or extracted missing"), std::string::npos) << missing.output;
  writeFileAtomic(out + "/char/shipped_compare.csv", cmp);
  fs::remove(out + "/extract/lvs.csv");
  EXPECT_NE(runScript(script, out).exitCode, 0) << "no sign-off";
}
