// Parallel fingers merged into one device (kit/ParallelDevices.h): which transistors merge, that the
// engine gives the merged netlist only to decks that ask for it and never to a mismatch section,
// and that the merged netlist is the same circuit: buf_8 (22 transistors, 4 devices) measured from
// one NLDM deck both ways, every value within the step-accuracy bound of the other.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <regex>
#include <string>

#include "TestRig.h"
#include "wudel/char/DriverWaveform.h"
#include "wudel/char/IndexGrid.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/char/CellArcs.h"
#include "wudel/config/Spec.h"
#include "wudel/kit/ParallelDevices.h"
#include "wudel/util/Files.h"

using namespace wudel;

namespace {

std::string subcktOf(const std::string& text, const std::string& cell) {
  std::smatch m;
  std::regex re("\\.subckt " + cell + " [\\s\\S]*?\\.ends\\n");
  if (!std::regex_search(text, m, re)) return "";
  return m.str();
}

int count(const std::string& text, const std::string& what) {
  int n = 0;
  for (size_t at = text.find(what); at != std::string::npos; at = text.find(what, at + 1)) ++n;
  return n;
}

}  // namespace

TEST(ParallelDevices, TheKitsBuf8AndNand32MergeToOneDevicePerStageTypeAndNodes) {
  const Kit kit = test::kit();
  const std::string lib = readFile(kit.cellNetlist());
  auto buf8 = mergeParallelDevices(subcktOf(lib, "sky130_fd_sc_hd__buf_8"));
  EXPECT_EQ(buf8.devicesBefore, 22);
  EXPECT_EQ(buf8.devicesAfter, 4);
  // Output stage: 8 nfets and 8 pfets (some written with drain and source swapped); input stage 3 + 3.
  for (const char* line : {"\nX0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=8\n",
                           "\nX2 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=8\n",
                           "\nX13 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=3\n",
                           "\nX15 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=3\n"})
    EXPECT_NE(buf8.text.find(line), std::string::npos) << line << buf8.text;
  EXPECT_EQ(count(buf8.text, "\nX"), 4) << buf8.text;
  auto nand32 = mergeParallelDevices(subcktOf(lib, "sky130_fd_sc_hd__nand3_2"));
  EXPECT_EQ(nand32.devicesBefore, 12);
  EXPECT_EQ(nand32.devicesAfter, 6);
  EXPECT_EQ(count(nand32.text, "l=150000u m=2\n"), 6) << nand32.text;
  EXPECT_EQ(count(nand32.text, "\nX"), 6) << nand32.text;
  // inv_1 has no fingers: written as read.
  const std::string inv1 = subcktOf(lib, "sky130_fd_sc_hd__inv_1");
  auto m = mergeParallelDevices(inv1);
  EXPECT_EQ(m.devicesBefore, 2);
  EXPECT_EQ(m.devicesAfter, 2);
  EXPECT_EQ(m.text, inv1);
}

TEST(ParallelDevices, OnlyFingersThatNothingTellsApartMerge) {
  const std::string in =
      ".subckt c A VGND VNB VPB VPWR Y\n"
      "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
      "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"             // swapped, symmetric: joins X0
      "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"             // other width
      "X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=2\n"         // carries m already
      "X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=1 as=2\n"   // asymmetric
      "X5 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=1 as=2\n"   // the same, swapped: its own
      "X6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u\n"                      // continued on the next line
      "+ l=150000u\n"
      "X7 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"             // other gate
      "X8 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=650000u l=150000u\n"         // other model
      "R0 Y A 1k\n"
      ".ends\n";
  auto m = mergeParallelDevices(in);
  EXPECT_EQ(m.devicesBefore, 9);
  EXPECT_EQ(m.devicesAfter, 7);
  EXPECT_NE(m.text.find("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=3\n"), std::string::npos) << m.text;
  EXPECT_NE(m.text.find("* parallel fingers X0 X1 X6: one device, m=3\n"), std::string::npos) << m.text;
  EXPECT_EQ(m.text.find("\nX1 "), std::string::npos) << m.text;
  EXPECT_EQ(m.text.find("\nX6 "), std::string::npos) << m.text;
  for (const char* kept : {"\nX2 ", "\nX3 ", "\nX4 ", "\nX5 ", "\nX7 ", "\nX8 ", "\nR0 Y A 1k\n"})
    EXPECT_NE(m.text.find(kept), std::string::npos) << kept << "\n" << m.text;
  EXPECT_NE(m.text.find("\nX3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=2\n"), std::string::npos);  // its own m
  EXPECT_EQ(count(m.text, "l=150000u m=3\n"), 1);
}

TEST(ParallelDevices, TheEngineMergesForDecksThatAskAndNeverUnderAMismatchSection) {
  test::Rig r("parallel-devices-engine", 1);
  DeckJob j;
  j.label = "probe";
  j.deck = DeckTemplate::fromText(".include {{CELL_NETLIST}}\n* {{PROCESS}}\n.control\nstop after {{MAX_TIMEPOINTS}}\n.endc\n.end\n",
                                  "probe.sp");
  j.vars = {{"CELL_NETLIST", r.kit.cellNetlist()}, {"PROCESS", "tt"}};
  const std::string asWritten = ".include " + r.kit.cellNetlist() + "\n";
  EXPECT_NE(r.engine.expand(j, 0).find(asWritten), std::string::npos);  // not asked
  j.mergeParallelFingers = true;
  const std::string merged = r.engine.expand(j, 0);
  EXPECT_EQ(merged.find(asWritten), std::string::npos);
  EXPECT_NE(merged.find(".parallel-merged."), std::string::npos) << merged;
  for (const char* section : {"tt_mm", "ff_mm", "mc"}) {
    j.vars["PROCESS"] = section;
    EXPECT_NE(r.engine.expand(j, 0).find(asWritten), std::string::npos) << section;
  }
  j.vars.erase("PROCESS");
  j.deck = DeckTemplate::fromText(".include {{CELL_NETLIST}}\n* {{SECTION}}\n.control\nstop after {{MAX_TIMEPOINTS}}\n.endc\n.end\n",
                                  "probe.sp");
  j.vars["SECTION"] = "tt_mm";
  EXPECT_NE(r.engine.expand(j, 0).find(asWritten), std::string::npos);
}

TEST(ParallelDevices, ACacheKeyHoldsWhatTheDeckReadsNotWhereItLies) {
  test::Rig a("parallel-devices-key-a", 1);
  test::Rig b("parallel-devices-key-b", 1);
  DeckJob j;
  j.label = "probe";
  j.deck = DeckTemplate::fromText(".include {{CELL_NETLIST}}\n.control\nstop after {{MAX_TIMEPOINTS}}\n.endc\n.end\n", "probe.sp");
  j.vars = {{"CELL_NETLIST", a.kit.cellNetlist()}};
  j.mergeParallelFingers = true;
  const std::string ta = a.engine.expand(j, 0), tb = b.engine.expand(j, 0);
  EXPECT_NE(ta, tb);  // each run's merged netlist lies in its own folder
  EXPECT_EQ(a.engine.cacheKey(ta), b.engine.cacheKey(tb));
  // A netlist of other content is another key.
  const std::string other = a.dir + "/other.spice";
  writeFileAtomic(other, readFile(a.kit.cellNetlist()) + "\n* one more line\n");
  j.vars["CELL_NETLIST"] = other;
  EXPECT_NE(a.engine.cacheKey(a.engine.expand(j, 0)), a.engine.cacheKey(ta));
}

// The same NLDM deck of buf_8 (its one arc, driver edges into receiving gates, 3 x 3 of the CI
// grid's first, middle and last rows and columns at 1.80 V) on the netlist as written and merged.
TEST(ParallelDevices, Buf8TablesOnTheMergedNetlistMatchTheNetlistAsWritten) {
  test::Rig r("parallel-devices-buf8", 2);
  const double bound = spec().bounds.stepAccuracy;
  Corner c{"tt", 25, 1.80};
  // Library units, ns and pF.
  NldmRequest q{cellArcs(r.netlist.cell("sky130_fd_sc_hd__buf_8")).arcs.front(), c, {0.01, 0.1224745, 1.5},
                {0.0005, 0.009520618, 0.1812843}};
  std::vector<NldmRequest> req = {q};
  attachDriverEdges(r.engine, r.kit, r.header, req, 1);
  attachReceiverLoads(r.engine, r.kit, r.netlist, r.header, req, 1, receiverUnitJobs(req, 1));
  DeckJob merged = nldmDeck(r.kit, r.netlist, r.header, req, "buf_8 merged");
  ASSERT_TRUE(merged.mergeParallelFingers);
  DeckJob written = merged;
  written.label = "buf_8 as written";
  written.mergeParallelFingers = false;
  auto res = r.engine.runAll({merged, written}, "buf_8 both netlists");
  ASSERT_EQ(res.size(), 2u);
  ASSERT_EQ(res[0].points.size(), res[1].points.size());
  int compared = 0;
  for (size_t k = 0; k < res[0].points.size(); ++k) {
    const auto& a = res[0].points[k];
    const auto& b = res[1].points[k];
    ASSERT_TRUE(a.ok && b.ok) << k << ": " << a.reason << b.reason;
    for (const char* e : {"1", "2"}) {
      if (!a.values.count(std::string("d") + e)) continue;
      const double s = b.values.at(std::string("s") + e);
      const double d = b.values.at(std::string("d") + e);
      EXPECT_LE(std::abs(a.values.at(std::string("s") + e) - s), bound * s) << k << " s" << e;
      EXPECT_LE(std::abs(a.values.at(std::string("d") + e) - d), bound * std::max(std::abs(d), s)) << k << " d" << e;
      ++compared;
    }
  }
  EXPECT_EQ(compared, 18);
}
