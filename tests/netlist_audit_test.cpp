// The netlist the decks simulate against the kit's CDL view (src/wudel/verify/NetlistAudit.h).
#include <gtest/gtest.h>

#include <regex>

#include "TestPaths.h"
#include "wudel/kit/CdlNetlist.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/util/Error.h"
#include "wudel/verify/NetlistAudit.h"

using namespace wudel;

namespace {
const CellNetlist& spice() {
  static CellNetlist n = CellNetlist::readFile(test::kit().cellNetlist());
  return n;
}
const std::map<std::string, Subckt>& cdl() {
  static auto c = readCdlFile(test::kit().cellCdl());
  return c;
}
}  // namespace

// The two views differ in device names, stacking and m=, never in what each input drives: every
// cell of both configurations audits clean, input by input and whole.
TEST(NetlistAudit, TheKitsSpiceAndCdlAgreeOnEveryStudiedCell) {
  for (const char* c : {"inv_1", "nand2_1", "nand3_2", "nor4_1", "a21oi_2", "o2bb2ai_1", "xor2_1", "mux2i_4", "fa_1",
                        "maj3_1", "buf_8"}) {
    const std::string cell = std::string("sky130_fd_sc_hd__") + c;
    ASSERT_TRUE(cdl().count(cell)) << cell;
    auto rows = auditNetlist(spice().cell(cell), cdl().at(cell));
    ASSERT_GE(rows.size(), 2u) << cell;
    EXPECT_EQ(rows.back().pin, "") << cell;
    for (auto& r : rows) EXPECT_EQ(r.widthDifferenceUm, 0) << cell << " " << (r.pin.empty() ? "devices" : r.pin);
  }
}

// a21oi_2's two nfets gated by A1 at twice their length: A1's row shows their 2 x 0.65 um moved to
// another device kind (1.3 um at 0.15 um missing, 1.3 um at 0.30 um extra: 2.6), A2's and B1's stay
// clean, and so does the pfet side; one nfet at double width instead shows as 0.65 um.
TEST(NetlistAudit, ADoubledLengthOnOneInputShowsOnThatInputAlone) {
  Subckt bad = spice().cell("sky130_fd_sc_hd__a21oi_2");
  int changed = 0;
  for (auto& t : bad.transistors)
    if (t.gate == "A1" && t.isNmos()) t.lUm *= 2, ++changed;
  ASSERT_EQ(changed, 2);
  auto rows = auditNetlist(bad, cdl().at("sky130_fd_sc_hd__a21oi_2"));
  std::map<std::string, double> by;
  for (auto& r : rows) by[r.pin] = r.widthDifferenceUm;
  EXPECT_NEAR(by.at("A1"), 2.6, 1e-9);
  EXPECT_EQ(by.at("A2"), 0);
  EXPECT_EQ(by.at("B1"), 0);
  EXPECT_NEAR(by.at(""), 2.6, 1e-9);
  Subckt wide = spice().cell("sky130_fd_sc_hd__a21oi_2");
  for (auto& t : wide.transistors)
    if (t.name == "X5") t.wUm *= 2;
  for (auto& r : auditNetlist(wide, cdl().at("sky130_fd_sc_hd__a21oi_2")))
    EXPECT_NEAR(r.widthDifferenceUm, r.pin == "B1" || r.pin.empty() ? 0.65 : 0.0, 1e-9) << r.pin;
}

TEST(NetlistAudit, CdlCardsAreReadWithTheirMultiplierAndContinuations) {
  auto cells = parseCdl(".SUBCKT c A Y VGND VNB\nMMN0 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1\n+ sa=0.265\n.ENDS c\n", "t");
  ASSERT_EQ(cells.at("c").transistors.size(), 1u);
  auto& t = cells.at("c").transistors[0];
  EXPECT_EQ(t.model, "sky130_fd_pr__nfet_01v8");
  EXPECT_NEAR(t.wUm, 1.3, 1e-12);
  EXPECT_NEAR(t.lUm, 0.15, 1e-12);
  EXPECT_THROW(parseCdl(".SUBCKT c A Y VGND VNB\nMMN0 Y A VGND VNB nfet_01v8 m=2 l=0.15\n.ENDS c\n", "t"), Error);
  EXPECT_THROW(parseCdl("+ w=1\n", "t"), Error);
}
