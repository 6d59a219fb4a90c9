// load_model: gates | capacitor. The configuration takes one of the two and nothing else; the library
// states which one its tables hold; the independent check builds its load from that statement (not
// from the configuration), and refuses a library that states none; verify refuses a library of the
// other model; the wire-dominated path loads each internal net with 4x its pins' capacitance.
#include <gtest/gtest.h>

#include <regex>

#include "TestPaths.h"
#include "wudel/char/CellData.h"
#include "wudel/config/Config.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LibertyWriter.h"
#include "wudel/liberty/LoadModelNote.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/WirePath.h"
#include "wudel/verify/independent/Arcs.h"
#include "wudel/verify/independent/Decks.h"
#include "wudel/verify/independent/LibraryCell.h"

using namespace wudel;

namespace {

const std::string kBase = "cells: [inv_1]\nprocesses: [tt]\nvdd: [1.8]\ntemperatures: [25]\nslews: [0.01, 0.1]\n"
                          "loads: [0.001, 0.01]\n";
const std::string kInv1 = "sky130_fd_sc_hd__inv_1";

std::string sample035() { return std::string(WUDEL_SOURCE_DIR) + "/samples/sky130_fd_sc_hd__inv_1__tt_025C_0v35.lib"; }

// The sample library (measured into gates) with its load_model line replaced by `line`.
std::string withStatement(const std::string& dir, const std::string& line) {
  std::string text = readFile(sample035());
  const std::regex statement(R"(/\* load_model : [^\n]*\n)");
  EXPECT_TRUE(std::regex_search(text, statement)) << "the sample states no load_model";
  std::string out = std::regex_replace(text, statement, line);
  makeDirs(dir);
  writeFileAtomic(dir + "/lib.lib", out);
  return dir + "/lib.lib";
}

// The arc deck's text for inv_1 from a library file, and its points' loads (F).
std::pair<std::string, std::vector<double>> arcDeck(const std::string& libPath) {
  Kit k = test::kit();
  auto nl = CellNetlist::readFile(k.cellNetlist());
  auto lib = independent::readLibraryCell(libPath, kInv1);
  auto arcs = independent::arcsFromFunctions(lib);
  auto d = independent::cellDecks(k, nl.cell(kInv1), nl.cell(kInv1), lib, arcs,
                                  {lib.pin("A")->riseCapacitance * lib.capUnit, lib.pin("A")->fallCapacitance * lib.capUnit}, "tt");
  std::vector<double> loads;
  // The timing runs, then the runs at the written limits (max_capacitance), in the deck's order.
  for (auto& r : d.arcRuns) loads.push_back(r.load);
  for (auto& r : d.limitRuns) loads.push_back(r.load);
  return {d.arcs.deck.text(), loads};
}

std::vector<double> numbersAfter(const std::string& text, const std::string& key) {
  std::vector<double> out;
  std::regex re(std::regex_replace(key, std::regex(R"([\[\]@])"), R"(\$&)") + R"(\s*=?\s*([-+0-9.eE]+))");
  for (auto it = std::sregex_iterator(text.begin(), text.end(), re); it != std::sregex_iterator(); ++it)
    out.push_back(std::stod((*it)[1].str()));
  return out;
}

}  // namespace

TEST(LoadModel, ConfigTakesGatesOrCapacitorAndNothingElse) {
  EXPECT_EQ(parseConfig(kBase, "t").loadModel, "gates");
  EXPECT_EQ(parseConfig(kBase + "load_model: capacitor\n", "t").loadModel, "capacitor");
  EXPECT_EQ(parseConfig(kBase + "load_model: gates\n", "t").loadModel, "gates");
  // Independent of the input edge: a ramp into gates and a driver edge into a capacitor are both taken.
  auto c = parseConfig(kBase + "input_waveform: ramp\nload_model: gates\n", "t");
  EXPECT_EQ(c.inputWaveform, "ramp");
  EXPECT_EQ(c.loadModel, "gates");
  for (const char* bad : {"load_model: wire\n", "load_model: [gates]\n", "load_model: Capacitor\n", "load_model:\n"}) {
    try {
      parseConfig(kBase + bad, "t");
      ADD_FAILURE() << bad << " accepted";
    } catch (const Error& e) {
      EXPECT_NE(std::string(e.what()).find("load_model"), std::string::npos) << e.what();
    }
  }
}

TEST(LoadModel, TheLibraryStatesItsModelAndAReaderRefusesAnyOtherStatement) {
  for (const char* m : {"gates", "capacitor"}) {
    std::string text = "/* Written by WUDEL ... */\n" + loadModelComment(m) + "library (\"x\") {\n}\n";
    EXPECT_EQ(loadModelOfText(text, "x"), m);
  }
  EXPECT_THROW(loadModelComment("wire"), Error);
  EXPECT_THROW(loadModelOfText("library (\"x\") {\n}\n", "x"), Error);                        // none
  EXPECT_THROW(loadModelOfText("/* load_model : wire -- */\nlibrary (\"x\") {}\n", "x"), Error);  // garbled
  EXPECT_THROW(loadModelOfText(loadModelComment("gates") + loadModelComment("capacitor"), "x"), Error);
  // A mention in prose is no statement.
  EXPECT_THROW(loadModelOfText("/* the load_model is unknown */\n", "x"), Error);
  // verify's refusal of a library of the other model (or of none), by path.
  const std::string dir = test::freshDir("load-model-require");
  writeFileAtomic(dir + "/g.lib", loadModelComment("gates") + "library (\"x\") {\n}\n");
  EXPECT_NO_THROW(requireLoadModel(dir + "/g.lib", "gates"));
  try {
    requireLoadModel(dir + "/g.lib", "capacitor");
    ADD_FAILURE() << "a gates library taken for capacitor";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find(dir + "/g.lib"), std::string::npos) << e.what();
  }
  writeFileAtomic(dir + "/n.lib", "library (\"x\") {\n}\n");
  EXPECT_THROW(requireLoadModel(dir + "/n.lib", "capacitor"), Error);
  std::filesystem::remove_all(dir);
}

TEST(LoadModel, TheWriterPutsTheCellsModelInTheLibraryAndRefusesAMix) {
  auto h = readLibertyHeader(test::kit().shippedLiberty("tt_025C_1v80"));
  Corner c{"tt", 25, 1.8};
  CellData d;
  d.cell = kInv1;
  d.corner = c;
  d.loadModel = "capacitor";
  std::string text = writeLibrary(h, c, {d}, "x");
  EXPECT_EQ(loadModelOfText(text, "written"), "capacitor");
  // The statement sits in the header, before the library group, where a person reads it first.
  EXPECT_LT(text.find("load_model"), text.find("library ("));
  CellData g = d;
  g.cell = "sky130_fd_sc_hd__nand2_1";
  g.loadModel = "gates";
  EXPECT_THROW(writeLibrary(h, c, {d, g}, "x"), Error);
}

// The independent check's load comes from the library's statement: the same tables stated as gates
// give k = C / unit receivers and no capacitor, stated as capacitor no receivers and a capacitor C.
TEST(LoadModel, TheIndependentCheckBuildsTheLoadTheLibraryStates) {
  const std::string dir = test::freshDir("load-model-independent");
  auto [gates, gLoads] = arcDeck(withStatement(dir + "/g", loadModelComment("gates")));
  auto [cap, cLoads] = arcDeck(withStatement(dir + "/c", loadModelComment("capacitor")));
  ASSERT_FALSE(gLoads.empty());
  ASSERT_EQ(gLoads, cLoads);
  auto gGain = numbersAfter(gates, "alter @flc[gain]"), cGain = numbersAfter(cap, "alter @flc[gain]");
  auto gCap = numbersAfter(gates, "alter cld"), cCap = numbersAfter(cap, "alter cld");
  ASSERT_EQ(gGain.size(), gLoads.size());
  ASSERT_EQ(cCap.size(), cLoads.size());
  for (size_t i = 0; i < gLoads.size(); ++i) {
    EXPECT_GT(gGain[i], 0.1) << "point " << i;
    EXPECT_LE(gCap[i], 1e-20) << "point " << i;
    EXPECT_EQ(cGain[i], 0) << "point " << i;
    EXPECT_NEAR(cCap[i] / cLoads[i], 1, 1e-9) << "point " << i;
  }
  // No statement, or a garbled one: the check cannot know its load and refuses the library.
  EXPECT_THROW(arcDeck(withStatement(dir + "/n", "")), Error);
  EXPECT_THROW(arcDeck(withStatement(dir + "/w", "/* load_model : wire -- */\n")), Error);
  std::filesystem::remove_all(dir);
}

// Each internal net of the wire path carries 4x the library capacitance of the pins on it; the
// output y and the open load outputs carry none; a library without a pin's capacitance is refused.
TEST(LoadModel, TheWirePathLoadsEachInternalNetWithFourTimesItsPins) {
  const std::string dir = test::freshDir("load-model-wire");
  auto cell = [](const std::string& name, const std::vector<std::pair<std::string, double>>& pins) {
    std::string t = "  cell (\"sky130_fd_sc_hd__" + name + "\") {\n";
    for (auto& [p, c] : pins) t += "    pin (\"" + p + "\") {\n      capacitance : " + std::to_string(c) + ";\n    }\n";
    return t + "  }\n";
  };
  std::string text = "library (\"x\") {\n" + cell("inv_1", {{"A", 0.002}}) +
                     cell("nand3_2", {{"A", 0.004}, {"B", 0.0041}, {"C", 0.0042}}) +
                     cell("nor4_1", {{"A", 0.0018}, {"B", 0.0019}, {"C", 0.0020}, {"D", 0.0021}}) +
                     cell("buf_8", {{"A", 0.006}}) + "}\n";
  writeFileAtomic(dir + "/lib.lib", text);
  auto n = pathNetlist(chainWirePath(), 2);
  auto loads = wireNetLoads(n, dir + "/lib.lib", kWireLoadFactor);
  // fanout 2: each internal net drives the next stage's pin and one more inv_1.
  ASSERT_EQ(loads.size(), 3u);
  EXPECT_EQ(loads[0].first, "n1");
  EXPECT_NEAR(loads[0].second, 4 * (0.004 + 0.002), 1e-12);
  EXPECT_EQ(loads[1].first, "n2");
  EXPECT_NEAR(loads[1].second, 4 * (0.0018 + 0.002), 1e-12);
  EXPECT_EQ(loads[2].first, "n3");
  EXPECT_NEAR(loads[2].second, 4 * (0.006 + 0.002), 1e-12);
  // nor4_1's A without its capacitance: refused, naming it.
  writeFileAtomic(dir + "/bad.lib", std::regex_replace(text, std::regex("capacitance : 0.001800"), "area : 1"));
  try {
    wireNetLoads(n, dir + "/bad.lib", kWireLoadFactor);
    ADD_FAILURE() << "a library without nor4_1 A's capacitance was taken";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("nor4_1 pin A"), std::string::npos) << e.what();
  }
  std::filesystem::remove_all(dir);
}
