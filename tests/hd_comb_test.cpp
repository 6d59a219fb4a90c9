// `cells: all_combinational` and configs/hd_comb.yaml: every cell the kit's shipped library times
// without state, the characteriser's cells among them taken, the rest left out by name with the
// reason their netlist gives, and each of those on UNMET.md. A shipped-corner miss names its tables.
#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <map>
#include <set>

#include "TestPaths.h"
#include "wudel/char/ShippedCompare.h"
#include "wudel/config/Config.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/ShippedCells.h"
#include "wudel/util/Files.h"

using namespace wudel;

namespace {
const std::string kPrefix = "sky130_fd_sc_hd__";

const Config& hdComb() {
  static Config c = loadConfig(std::string(WUDEL_SOURCE_DIR) + "/configs/hd_comb.yaml");
  return c;
}

const LeftOutCell* leftOut(const std::string& shortName) {
  for (auto& l : hdComb().leftOut)
    if (l.cell == kPrefix + shortName) return &l;
  return nullptr;
}
}  // namespace

// The kit at 2026-12-17: tt_025C_1v80 times 345 cells without state (of 428; 69 hold state, 14 have
// no timing); the characteriser takes 313 of them, and 32 are left out: 13 tristate outputs, fah_1's
// pass-transistor loop, 11 KAPWR cells whose output is a supply pin, 7 with a body on a supply of
// their own. A rule that lets a flop through or drops a cell silently moves these counts.
TEST(AllCombinational, IsEveryCellTheKitTimesWithoutState) {
  auto library = parseLibertyFile(test::kit().shippedLiberty("tt_025C_1v80"));
  auto shipped = shippedCombinationalCells(*library);
  EXPECT_EQ(shipped.size(), 345u);
  const Config& c = hdComb();
  EXPECT_EQ(c.cells.size(), 313u);
  EXPECT_EQ(c.leftOut.size(), 32u);
  std::set<std::string> seen;
  for (auto& n : c.cells) EXPECT_TRUE(seen.insert(n).second) << n << " twice";
  for (auto& l : c.leftOut) EXPECT_TRUE(seen.insert(l.cell).second) << l.cell << " both taken and left out";
  EXPECT_EQ(seen, std::set<std::string>(shipped.begin(), shipped.end()));
  for (auto* held : {"dfxtp_1", "dlxtp_1", "sdlclkp_1", "fill_1", "decap_4", "conb_1"})
    EXPECT_EQ(seen.count(kPrefix + held), 0u) << held;
  for (auto* taken : {"inv_1", "mux4_1", "xnor3_1", "fa_1", "ha_1", "dlygate4sd3_1", "lpflow_isobufsrc_1", "a2111oi_0"})
    EXPECT_NE(std::find(c.cells.begin(), c.cells.end(), kPrefix + taken), c.cells.end()) << taken;
}

TEST(AllCombinational, EachCellLeftOutHasItsNetlistsReason) {
  auto says = [](const char* cell, const char* what) {
    auto* l = leftOut(cell);
    return l && l->reason.find(what) != std::string::npos;
  };
  for (auto* c : {"ebufn_1", "einvn_0", "einvp_8"}) EXPECT_TRUE(says(c, "tristate")) << c;
  EXPECT_TRUE(says("fah_1", "loop of stages"));
  EXPECT_TRUE(says("lpflow_clkbufkapwr_1", "KAPWR"));
  EXPECT_TRUE(says("lpflow_lsbuf_lh_isowell_4", "not on VPB or VNB"));
  std::map<std::string, int> kinds;
  for (auto& l : hdComb().leftOut) {
    EXPECT_FALSE(l.reason.empty()) << l.cell;
    for (auto* k : {"tristate", "loop of stages", "KAPWR", "not on VPB or VNB"})
      if (l.reason.find(k) != std::string::npos) ++kinds[k];
  }
  EXPECT_EQ(kinds["tristate"], 13 + 11);  // the KAPWR outputs read as unresolved outputs too
  EXPECT_EQ(kinds["loop of stages"], 1);
  EXPECT_EQ(kinds["KAPWR"], 11);
  EXPECT_EQ(kinds["not on VPB or VNB"], 7);
}

// The one list names every cell the run leaves out.
TEST(AllCombinational, EachCellLeftOutStandsOnUnmet) {
  std::string unmet = readFile(std::string(WUDEL_SOURCE_DIR) + "/UNMET.md");
  auto named = [&](const std::string& name) {
    auto word = [](char ch) { return std::isalnum(static_cast<unsigned char>(ch)) || ch == '_'; };
    for (size_t at = unmet.find(name); at != std::string::npos; at = unmet.find(name, at + 1))
      if ((at == 0 || !word(unmet[at - 1])) && (at + name.size() == unmet.size() || !word(unmet[at + name.size()])))
        return true;
    return false;
  };
  for (auto& l : hdComb().leftOut) EXPECT_TRUE(named(l.cell.substr(kPrefix.size()))) << l.cell << " is not named on UNMET.md";
}

// A planted library: only the timed cells without state are combinational.
TEST(ShippedCells, TimedCellsWithoutStateOnly) {
  auto lib = parseLiberty(R"(library (x) {
  cell ("x__and2") { pin ("A") { direction : input; } pin ("X") { direction : output; timing () { related_pin : "A"; } } }
  cell ("x__dff") { ff ("IQ", "IQN") { next_state : "D"; clocked_on : "CLK"; }
    pin ("Q") { direction : output; timing () { related_pin : "CLK"; } } }
  cell ("x__latch") { latch ("IQ", "IQN") { data_in : "D"; enable : "G"; }
    pin ("Q") { direction : output; timing () { related_pin : "G"; } } }
  cell ("x__clkgate") { statetable ("CLK GATE", "M") { table : "L L : - : L"; }
    pin ("GCLK") { direction : output; timing () { related_pin : "CLK"; } } }
  cell ("x__decap") { pin ("VPWR") { direction : inout; } }
  cell ("x__buf") { pin ("A") { direction : input; } pin ("X") { direction : output; timing () { related_pin : "A"; } } }
}
)", "planted");
  EXPECT_EQ(shippedCombinationalCells(*lib), (std::vector<std::string>{"x__and2", "x__buf"}));
}

// One table of four misses its bound: the reason names it alone, with its figure and worst arc;
// a table short of points misses too; every table within its bound gives no reason.
TEST(ShippedMissReason, NamesEachTableThatMissesAndNoOther) {
  auto cmp = [](const char* table, double median, bool pass, size_t missing = 0) {
    ShippedComparison c;
    c.table = table;
    c.medianRelError = median;
    c.worstArc = "S0->X";
    c.bound = 0.25;
    c.pass = pass;
    c.missing = missing;
    return c;
  };
  std::vector<ShippedComparison> four = {cmp("cell_rise", 0.12, true), cmp("cell_fall", 0.29, false),
                                         cmp("rise_transition", 0.08, true), cmp("fall_transition", 0.2, true)};
  EXPECT_EQ(shippedMissReason(four), "cell_fall 29.0 % (S0->X)");
  four[3] = cmp("fall_transition", 0.1, false, 3);
  EXPECT_EQ(shippedMissReason(four), "cell_fall 29.0 % (S0->X), fall_transition 10.0 % (S0->X, 3 points missing)");
  four[1].pass = true;
  four[3].pass = true;
  four[3].missing = 0;
  EXPECT_EQ(shippedMissReason(four), "");
}
