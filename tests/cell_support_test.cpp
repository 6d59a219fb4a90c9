// Which cells the configuration check refuses, judged from the kit's netlist (never from a name).
#include <gtest/gtest.h>

#include <map>

#include "TestPaths.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/logic/CellSupport.h"

using namespace wudel;

namespace {
const CellNetlist& kitNetlist() {
  static CellNetlist nl = CellNetlist::readFile(test::kit().cellNetlist());
  return nl;
}
CellSupport supportOf(const std::string& shortName) {
  return combinationalSupport(kitNetlist().cell("sky130_fd_sc_hd__" + shortName));
}
bool says(const CellSupport& s, const std::string& what) { return !s.supported && s.reason.find(what) != std::string::npos; }
}  // namespace

TEST(CellSupport, TheProjectsCellsAreTaken) {
  for (auto* c : {"inv_1", "nand2_1", "nand3_2", "nor4_1", "a21oi_2", "o2bb2ai_1", "xor2_1", "mux2i_4", "fa_1", "maj3_1",
                  "buf_8", "a2111o_1", "mux4_1", "ha_1", "dlygate4sd3_1", "clkbuf_1", "xnor3_1", "o311ai_0"}) {
    auto s = supportOf(c);
    EXPECT_TRUE(s.supported) << c << ": " << s.reason;
    EXPECT_TRUE(s.reason.empty()) << c;
  }
}

TEST(CellSupport, EachKindTheCharacteriserCannotTakeIsNamedFromItsNetlist) {
  for (auto* c : {"dfxtp_1", "dfrtp_1", "dlxtp_1", "dlclkp_1", "sdlclkp_1", "sdfxtp_1", "edfxtp_1"})
    EXPECT_TRUE(says(supportOf(c), "loop of stages")) << c << ": " << supportOf(c).reason;
  for (auto* c : {"ebufn_1", "einvn_1", "einvp_1"}) EXPECT_TRUE(says(supportOf(c), "tristate")) << c << ": " << supportOf(c).reason;
  EXPECT_TRUE(says(supportOf("einvn_1"), "undetermined at A=0 TE_B=1"));
  EXPECT_TRUE(says(supportOf("lpflow_decapkapwr_3"), "no input"));
  for (auto* c : {"fill_1", "tapvpwrvgnd_1", "diode_2", "conb_1"}) EXPECT_TRUE(says(supportOf(c), "no transistors")) << c;
  EXPECT_TRUE(says(supportOf("decap_4"), "no signal port"));
  EXPECT_TRUE(says(supportOf("lpflow_clkbufkapwr_1"), "KAPWR"));
}

// The whole kit at 2026-12-17 (src/wudel/logic/CellSupport.cpp on sky130_fd_sc_hd.spice): 313 of its 437
// cells are taken; 68 hold state, 24 float or stay unresolved, 12 have no transistors (conb_1 among them: its
// ties are resistors), 7 have a body on a supply of their own, 5 are decaps, 5 (KAPWR decaps) have no input
// and 3 have no output on a channel. A rule that lets a flop through, or
// refuses a gate, moves these counts.
TEST(CellSupport, TheKitSplitsAsMeasured) {
  std::map<std::string, int> kinds;
  size_t taken = 0;
  for (auto& n : kitNetlist().names()) {
    auto s = combinationalSupport(kitNetlist().cell(n));
    if (s.supported) ++taken;
    for (auto* k : {"loop of stages", "tristate", "no transistors", "not on VPB or VNB", "(a decap cell)", "no input", "no output"})
      if (says(s, k)) ++kinds[k];
  }
  EXPECT_EQ(taken, 313u);
  EXPECT_EQ(kinds["loop of stages"], 68);
  EXPECT_EQ(kinds["tristate"], 24);
  EXPECT_EQ(kinds["no transistors"], 12);
  EXPECT_EQ(kinds["not on VPB or VNB"], 7);
  EXPECT_EQ(kinds["(a decap cell)"], 5);
  EXPECT_EQ(kinds["no input"], 5);
  EXPECT_EQ(kinds["no output"], 3);
}

// Planted netlists: two inverters driving each other (a keeper) beside a plain inverter, and an
// inverter whose pull-down is gated by an enable (its output floats at EN=0).
TEST(CellSupport, PlantedLoopAndFloatingOutput) {
  auto nl = CellNetlist::parse(
      ".subckt latchy A VGND VNB VPB VPWR Y\n"
      "X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
      "X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
      "X2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
      "X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u\n"
      "X4 n1 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
      "X5 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
      "X6 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
      ".ends\n"
      ".subckt floaty A EN VGND VNB VPB VPWR Y\n"
      "X0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
      "X1 Y EN m VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
      "X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
      ".ends\n",
      "planted");
  auto loop = combinationalSupport(nl.cell("latchy"));
  EXPECT_TRUE(says(loop, "loop of stages")) << loop.reason;
  auto floaty = combinationalSupport(nl.cell("floaty"));
  EXPECT_TRUE(says(floaty, "undetermined at A=1 EN=0")) << floaty.reason;
}
