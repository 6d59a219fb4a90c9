// sky130_fd_sc_hdll as a second cell library (src/wudel/kit/CellLibrary.h): its views, its gzipped
// Liberty and conventions, its CDL converted for the decks and signed off against its GDS, the
// configuration that names its cells, the merged library's name, and its arcs matched with the
// shipped tables that carry a `when` where ours carry none.
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iterator>

#include "TestPaths.h"
#include "wudel/char/OutputLimits.h"
#include "wudel/char/ShippedCompare.h"
#include "wudel/char/SlewRamp.h"
#include "wudel/config/Config.h"
#include "wudel/extract/MagicExtraction.h"
#include "wudel/extract/NetgenLvs.h"
#include "wudel/extract/NetlistSource.h"
#include "wudel/kit/CdlNetlist.h"
#include "wudel/kit/CdlToSpice.h"
#include "wudel/kit/CellLibrary.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/liberty/LibertyWriter.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/ToolChecks.h"

namespace fs = std::filesystem;
using namespace wudel;

namespace {

const std::string kHdll = "sky130_fd_sc_hdll";

Kit hdllKit() { return test::kit().withLibrary(kHdll); }

std::string hdllConfig(const std::string& cells, const std::string& extra = "") {
  return "cells: [" + cells + "]\nprocesses: [tt]\nvdd: [1.80]\ntemperatures: [25]\nslews: [0.01, 0.1]\n"
         "loads: [0.001, 0.01]\n" + extra;
}

}  // namespace

TEST(CellLibrary, CellsGoToTheLibraryTheirPrefixNames) {
  EXPECT_EQ(libraryOfCell("sky130_fd_sc_hdll__inv_1"), kHdll);
  EXPECT_EQ(libraryOfCell("sky130_fd_sc_hd__inv_1"), "sky130_fd_sc_hd");
  EXPECT_EQ(libraryOfCell("inv_1"), "");
  EXPECT_EQ(libraryOfCell("sky130_fd_sc_hdl__inv_1"), "");
  EXPECT_THROW(cellLibrary(defaultPdkRoot(), "sky130_fd_sc_hs"), Error);
}

TEST(CellLibrary, HdllLiesBesideTheKitWithCdlGdsAndGzippedLibertyOnly) {
  const CellLibrary l = cellLibrary(defaultPdkRoot(), kHdll);
  EXPECT_TRUE(l.spice.empty() && l.magDir.empty()) << "hdll ships no SPICE netlist and no .mag views";
  for (auto& f : {l.cdl, l.gds, l.liberty("tt_025C_1v80")}) EXPECT_TRUE(fs::is_regular_file(f)) << f;
  EXPECT_FALSE(fs::exists(defaultPdkRoot() + "/sky130_fd_sc_hdll/spice"));
  EXPECT_FALSE(fs::exists(defaultPdkRoot() + "/sky130_fd_sc_hdll/mag"));
  EXPECT_EQ(hdllKit().shippedCorners(), (std::vector<std::string>{"ff_100C_1v95", "ss_n40C_1v44", "tt_025C_1v80"}));
  EXPECT_EQ(test::kit().shippedCorners().size(), 16u) << "hd's own list is unchanged";
  EXPECT_THROW(hdllKit().schematicCellNetlist(), Error) << "no schematic until the CDL is converted";
  EXPECT_EQ(hdllKit().withSchematicNetlist("/x/s.spice").cellNetlist(), "/x/s.spice");
}

TEST(CellLibrary, HdllsHeaderIsItsOwnWithAnotherSlewDerate) {
  LibertyHeader h = readLibertyHeader(hdllKit().shippedLiberty("tt_025C_1v80"));
  EXPECT_EQ(h.libraryName, "sky130_fd_sc_hdll__tt_025C_1v80");
  EXPECT_DOUBLE_EQ(h.slewDerate, 0.75) << "hd's is 1.0: hdll's tables are measured and written with its own";
  EXPECT_DOUBLE_EQ(h.slewLowerPctRise, 20);
  EXPECT_DOUBLE_EQ(h.slewUpperPctFall, 80);
  EXPECT_DOUBLE_EQ(readLibertyHeader(test::kit().shippedLiberty("tt_025C_1v80")).slewDerate, 1.0);
  LibertyHeader ss = readLibertyHeader(hdllKit().shippedLiberty("ss_n40C_1v44"));
  EXPECT_DOUBLE_EQ(ss.ocTemperature, -40);
  EXPECT_DOUBLE_EQ(ss.ocVoltage, 1.44);
}

// hdll's tables are measured by its own header: the same table slew is a ramp 0.75 as long as hd's,
// and the same measured 20-80 % time a transition 1/0.75 as large.
TEST(CellLibrary, HdllsDerateShapesItsRampsAndTransitions) {
  LibertyHeader ll = readLibertyHeader(hdllKit().shippedLiberty("tt_025C_1v80"));
  LibertyHeader hd = readLibertyHeader(test::kit().shippedLiberty("tt_025C_1v80"));
  for (bool rising : {true, false}) {
    EXPECT_NEAR(fullSwingRamp(0.1, hd, rising), 0.1 / 0.6, 1e-12);
    EXPECT_NEAR(fullSwingRamp(0.1, ll, rising), 0.1 * 0.75 / 0.6, 1e-12);
  }
  EXPECT_NEAR(tableTransition(0.06, hd), 0.06, 1e-12);
  EXPECT_NEAR(tableTransition(0.06, ll), 0.08, 1e-12);
}

TEST(CellLibrary, AGzippedFileCutShortIsNotRead) {
  const std::string dir = test::freshDir("gz");
  const std::string whole = readFile(hdllKit().shippedLiberty("tt_025C_1v80"));
  ASSERT_GT(whole.size(), 1000000u);
  const std::string raw = [&] {
    std::ifstream in(hdllKit().shippedLiberty("tt_025C_1v80"), std::ios::binary);
    return std::string((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  }();
  {
    std::ofstream out(dir + "/cut.lib.gz", std::ios::binary);
    out << raw.substr(0, raw.size() / 2);
  }
  EXPECT_THROW(readFile(dir + "/cut.lib.gz"), Error);
  EXPECT_THROW(readFile(dir + "/absent.lib.gz"), Error);
  EXPECT_THROW(readLibertyHeader(dir + "/cut.lib.gz"), Error);
}

TEST(CdlToSpice, FingersBecomeCardsOfTheKitsDevicesWithTheirWidthsAndLengths) {
  const std::string cdl = readFile(test::casePath("cdl/fingers.cdl"));
  const std::string spice = cdlCellsAsSpice(cdl, {"two_fingers"}, "fingers.cdl");
  CellNetlist n = CellNetlist::parse(spice, "converted");
  ASSERT_TRUE(n.has("two_fingers"));
  const Subckt& s = n.cell("two_fingers");
  EXPECT_EQ(s.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(s.transistors.size(), 3u) << spice;
  EXPECT_EQ(s.transistors[0].name, "XMMN0_1");
  EXPECT_EQ(s.transistors[1].name, "XMMN0_2");
  EXPECT_EQ(s.transistors[2].name, "XMMP0");
  for (int i : {0, 1}) {
    EXPECT_EQ(s.transistors[i].model, "sky130_fd_pr__nfet_01v8");
    EXPECT_DOUBLE_EQ(s.transistors[i].wUm, 0.65);
    EXPECT_DOUBLE_EQ(s.transistors[i].lUm, 0.15);
    EXPECT_EQ(s.transistors[i].drain, "Y");
    EXPECT_EQ(s.transistors[i].gate, "A");
  }
  EXPECT_EQ(s.transistors[2].model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_DOUBLE_EQ(s.transistors[2].wUm, 1.0);
  EXPECT_DOUBLE_EQ(s.transistors[2].lUm, 0.18);
  EXPECT_EQ(spice.find("sa="), std::string::npos) << "layout annotations are dropped";
}

TEST(CdlToSpice, AnythingButMosCardsOrAMissingCellIsRefused) {
  const std::string cdl = readFile(test::casePath("cdl/fingers.cdl"));
  for (auto* cell : {"with_resistor", "with_mult", "without_length", "no_such_cell"})
    EXPECT_THROW(cdlCellsAsSpice(cdl, {cell}, "fingers.cdl"), Error) << cell;
}

TEST(CdlToSpice, HdllsNand2HasTheCdlsDevicesInAll) {
  const std::string cdl = readFile(cellLibrary(defaultPdkRoot(), kHdll).cdl);
  const std::string cell = "sky130_fd_sc_hdll__buf_8";
  CellNetlist converted = CellNetlist::parse(cdlCellsAsSpice(cdl, {cell}, "hdll cdl"), "converted");
  CellNetlist asCdl = CellNetlist::fromCells(readCdlFile(cellLibrary(defaultPdkRoot(), kHdll).cdl));
  double wConverted = 0, wCdl = 0;
  for (auto& t : converted.cell(cell).transistors) wConverted += t.wUm;
  for (auto& t : asCdl.cell(cell).transistors) wCdl += t.wUm;
  EXPECT_GT(converted.cell(cell).transistors.size(), asCdl.cell(cell).transistors.size()) << "buf_8's m=4 cards are fingers";
  EXPECT_NEAR(wConverted, wCdl, 1e-9);
  EXPECT_EQ(converted.cell(cell).ports, asCdl.cell(cell).ports);
}

TEST(HdllConfig, NamesOneLibraryAndItsShippedCorners) {
  Config c = parseConfig(hdllConfig("sky130_fd_sc_hdll__inv_1, sky130_fd_sc_hdll__nand2_1", "shipped_corners: all\n"), "inline");
  EXPECT_EQ(c.library, kHdll);
  EXPECT_EQ(c.cells, (std::vector<std::string>{"sky130_fd_sc_hdll__inv_1", "sky130_fd_sc_hdll__nand2_1"}));
  std::vector<std::string> names;
  for (auto& k : c.corners()) names.push_back(k.name());
  EXPECT_EQ(names, (std::vector<std::string>{"tt_025C_1v80", "ff_100C_1v95", "ss_n40C_1v44"}));
  EXPECT_EQ(parseConfig(hdllConfig("inv_1"), "inline").library, "sky130_fd_sc_hd");
}

TEST(HdllConfig, MixedLibrariesUnknownAndUntakenCellsAreRefused) {
  for (auto* cells : {"sky130_fd_sc_hdll__inv_1, inv_1", "inv_1, sky130_fd_sc_hdll__inv_1",
                      "sky130_fd_sc_hdll__inv_1, sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hdll__fa_1",
                      "sky130_fd_sc_hdll__conb_1", "sky130_fd_sc_hdll__inv_1, sky130_fd_sc_hdll__inv_1"})
    EXPECT_THROW(parseConfig(hdllConfig(cells), "inline"), Error) << cells;
}

TEST(HdllLiberty, TheMergedLibraryIsNamedAfterTheHeadersLibrary) {
  Corner c{"tt", 25, 0.35};
  LibertyHeader h = readLibertyHeader(hdllKit().shippedLiberty("tt_025C_1v80"));
  EXPECT_EQ(headerLibrary(h), kHdll);
  EXPECT_EQ(mergedLibraryName(c, headerLibrary(h)), "sky130_fd_sc_hdll__wudel_tt_025C_0v35");
  EXPECT_EQ(mergedLibraryName(c), "sky130_fd_sc_hd__wudel_tt_025C_0v35");
  h.libraryName = "other_lib__tt_025C_1v80";
  EXPECT_THROW(headerLibrary(h), Error);
}

namespace {

NldmTable rampTable(double base, double perSlew, double perLoad) {
  NldmTable t;
  t.index1 = {0.5, 1.2, 3.0};
  t.index2 = {0.0005, 0.004, 0.03};
  for (double sl : t.index1) {
    std::vector<TablePoint> row;
    for (double c : t.index2) row.push_back({base + perSlew * sl + perLoad * c, ""});
    t.values.push_back(row);
  }
  return t;
}

// An hdll cell as char hands it to the writer: made-up tables (the writer's job is under test, not
// the numbers), hdll's name.
CellData hdllCell(const std::string& name, const std::vector<std::string>& inputs, const std::string& out,
                  const std::string& function, const std::string& sense, const Corner& c) {
  CellData d;
  d.cell = "sky130_fd_sc_hdll__" + name;
  d.corner = c;
  d.functions = {{d.cell, out, function}};
  d.area = 5.0;
  d.leakage = {{"", 0.002, ""}};
  d.cellLeakage = 0.002;
  for (auto& in : inputs) {
    d.pinCaps.push_back({in, 0.0018, 0.0017, ""});
    ArcTables a;
    a.arc.cell = d.cell;
    a.arc.relatedPin = in;
    a.arc.pin = out;
    a.arc.timingSense = sense;
    a.tables["cell_rise"] = rampTable(0.9, 0.2, 90.0);
    a.tables["cell_fall"] = rampTable(0.7, 0.15, 60.0);
    a.tables["rise_transition"] = rampTable(1.2, 0.1, 140.0);
    a.tables["fall_transition"] = rampTable(0.8, 0.08, 100.0);
    a.power["rise_power"] = rampTable(1e-4, 1e-5, 0.08);
    a.power["fall_power"] = rampTable(1e-4, 1e-5, -0.08);
    d.arcs.push_back(a);
  }
  // The output's max_capacitance as the limit search would leave it (made up: 0.8 of the last load).
  PinLimit p{out, 3.0, std::nullopt, "", {EdgeLimit{inputs.front(), "rise_transition", 0.8 * 0.03, {}, ""}}, ""};
  settlePinLimit(p);
  d.limits.push_back(p);
  return d;
}

}  // namespace

// hdll's libraries carry hdll's own header, named after hdll, and OpenSTA reads them with no
// warning; a library of hd's header with hdll's cells would carry derate 1.0.
TEST(HdllLiberty, TheWrittenLibraryCarriesHdllsHeaderAndOpenStaReadsIt) {
  const std::string dir = test::freshDir("hdll-lib");
  Corner c{"tt", 25, 0.40};
  std::vector<CellData> cells = {hdllCell("inv_1", {"A"}, "Y", "!A", "negative_unate", c),
                                 hdllCell("nand2_1", {"A", "B"}, "Y", "(!A) | (!B)", "negative_unate", c)};
  std::vector<std::string> leftOut;
  writeCornerLibraries(dir, readLibertyHeader(hdllKit().shippedLiberty("tt_025C_1v80")), c, cells, &leftOut);
  EXPECT_TRUE(leftOut.empty());
  auto lib = parseLibertyFile(dir + "/lib/tt_025C_0v40.lib");
  ASSERT_FALSE(lib->args.empty());
  EXPECT_EQ(lib->args.front(), "sky130_fd_sc_hdll__wudel_tt_025C_0v40");
  EXPECT_EQ(lib->value("slew_derate_from_library"), "0.7500000000");
  auto r = staReadLiberty(dir + "/lib/tt_025C_0v40.lib", dir + "/sta");
  EXPECT_TRUE(r.clean()) << r.output;
  EXPECT_EQ(r.cellCount, 2) << r.output;
  auto one = staReadLiberty(dir + "/lib/tt_025C_0v40/sky130_fd_sc_hdll__nand2_1.lib", dir + "/sta1");
  EXPECT_TRUE(one.clean()) << one.output;
}

TEST(HdllShipped, AWhenOfOurSideInputsMatchesAnArcWithoutOne) {
  ShippedTable withWhen;
  withWhen.relatedPin = "A";
  withWhen.pin = "Y";
  withWhen.table = "cell_rise";
  withWhen.when = "(B)";
  withWhen.timingSense = "negative_unate";
  ArcTables ours;
  ours.arc.relatedPin = "A";
  ours.arc.pin = "Y";
  ours.arc.timingSense = "negative_unate";
  ours.arc.sideInputs = {{"B", true}};
  std::vector<ShippedTable> shipped = {withWhen};
  EXPECT_EQ(matchShipped(shipped, ours, "cell_rise"), &shipped[0]);
  ours.arc.sideInputs = {{"B", false}};
  EXPECT_EQ(matchShipped(shipped, ours, "cell_rise"), nullptr) << "another side input level is another arc";
  ours.arc.sideInputs = {{"B", true}, {"C", true}};
  EXPECT_EQ(matchShipped(shipped, ours, "cell_rise"), nullptr) << "a side input the when does not name";
  EXPECT_EQ(whenLiterals("!A2&B1"), (std::optional<std::map<std::string, bool>>{{{"A2", false}, {"B1", true}}}));
  EXPECT_FALSE(whenLiterals("A|B").has_value());
  EXPECT_FALSE(whenLiterals("A&!A").has_value());
}

// The sign-off of hdll's netlists: each configured cell's CDL, converted, against Magic's extraction
// of hdll's GDS. nand2_1 matches; a21oi_2 does not (its layout draws the A1-A2 nfet stack twice,
// each with its own midpoint, where the CDL's m=2 devices share one), and stops the source.
TEST(HdllNetlistSource, PlainNetlistsAreSignedOffAgainstTheGdsAndA21oi2Fails) {
  const std::string dir = test::freshDir("hdll-source");
  Config good = parseConfig(hdllConfig("sky130_fd_sc_hdll__nand2_1"), "inline");
  Kit k = netlistSource(hdllKit(), good, dir + "/good", dir + "/cache");
  EXPECT_EQ(k.cellNetlist(), fs::absolute(dir + "/good/netlist/schematic.spice").string());
  CellNetlist deck = CellNetlist::readFile(k.cellNetlist());
  EXPECT_TRUE(deck.has("sky130_fd_sc_hdll__nand2_1"));
  EXPECT_TRUE(deck.has("sky130_fd_sc_hd__inv_1")) << "hd's cells drive and load the decks";
  auto rows = readSummary(dir + "/good/verify/summary.csv");
  ASSERT_EQ(rows.size(), 2u);
  for (auto& r : rows) EXPECT_TRUE(r.pass) << r.name;

  Config bad = parseConfig(hdllConfig("sky130_fd_sc_hdll__nand2_1, sky130_fd_sc_hdll__a21oi_2"), "inline");
  try {
    netlistSource(hdllKit(), bad, dir + "/bad", dir + "/cache");
    FAIL() << "a cell that fails LVS was handed to the decks";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("a21oi_2: LVS"), std::string::npos) << e.what();
  }
  size_t failed = 0;
  for (auto& r : readSummary(dir + "/bad/verify/summary.csv"))
    if (!r.pass) {
      ++failed;
      EXPECT_EQ(r.name, "lvs_sky130_fd_sc_hdll__a21oi_2_netgen_mismatch");
    }
  EXPECT_EQ(failed, 1u);
}
