// Real pre-drivers at the path gates' input: src/wudel/verify/PreDriver.h.
#include <gtest/gtest.h>

#include <map>
#include <string>

#include "PathGateEdges.h"
#include "wudel/util/Error.h"
#include "wudel/verify/PreDriver.h"

using namespace wudel;

namespace {
// net -> (input pins on it, drivers of it)
std::map<std::string, std::pair<int, int>> netUse(const GateNetlist& n) {
  std::map<std::string, std::pair<int, int>> use;
  for (auto& g : n.instances)
    for (auto& [pin, net] : g.pins) (pin == "Y" || pin == "X" ? use[net].second : use[net].first)++;
  return use;
}
}  // namespace

// The gate's pre-driver is the path's first cell at the path's fanout; its two stages load their
// nodes alike: p1 drives p2 and fanout - 1 more copies, a gets fanout - 1 copies besides the path.
TEST(PreDriver, TwoLikeStagesEachNodeAtTheFanout) {
  for (auto& path : {chainPath(), inv5Path()})
    for (int f : pathGateFanouts()) {
      PreDriver d = ownPreDriver({path, f});
      EXPECT_EQ(d.stage.cell, path.stages.front().cell);
      EXPECT_EQ(d.fanout, f);
      EXPECT_EQ(d.name(), "inv_1_fo" + std::to_string(f));
      auto n = preDriverNetlist(d);
      EXPECT_EQ(n.instances.size(), static_cast<size_t>(2 * f));
      auto use = netUse(n);
      EXPECT_EQ(use["in"], std::make_pair(1, 0));
      EXPECT_EQ(use["p1"], std::make_pair(f, 1));
      EXPECT_EQ(use["a"], std::make_pair(f - 1, 1)) << "the path's first cell is a's last input";
      for (auto& g : n.instances) EXPECT_EQ(g.cell, "sky130_fd_sc_hd__inv_1");
    }
  // The family's ends lie beside every path fanout: lighter and heavier than each.
  auto fam = preDriverFamilyFanouts();
  ASSERT_EQ(fam.size(), 2u);
  EXPECT_LT(fam.front(), 2);
  EXPECT_GT(fam.back(), 4);
}

// A cell with held pins: every copy holds them at the tie ports, as the path's own stage does.
TEST(PreDriver, HeldPinsGoToTheTiePorts) {
  PathStage nand = chainPath().stages.at(1);
  auto n = preDriverNetlist({nand, 3});
  for (auto& g : n.instances) {
    EXPECT_EQ(g.pins.at("B"), "tie1") << g.name;
    EXPECT_EQ(g.pins.at("C"), "tie1") << g.name;
  }
  EXPECT_THROW(preDriverNetlist({nand, 0}), Error);
}

// An unmeasured pre-driver edge fails its row and says why; a path with no cell in the library
// fails it naming the cells.
TEST(PreDriver, UnmeasuredEdgesFailTheRowNamingWhy) {
  auto ok = test::pathEdge("rise", 1, 1);
  auto flagged = test::pathEdge("fall", 1, 1);
  flagged.measured = false;
  flagged.flag = "no ramp into the pre-driver gave slew";
  auto row = preDriverGateRow({ok, flagged});
  EXPECT_EQ(row.name, "paths_predriver_tt_025C_0v35_chain_fo2_flagged");
  EXPECT_FALSE(row.pass);
  auto sta = flagged;
  sta.staFailed = true;
  EXPECT_EQ(preDriverGateRow({ok, sta}).name, "paths_predriver_tt_025C_0v35_chain_fo2_sta_failed");
  auto missing = flagged;
  missing.missingCells = "nor4_1";
  EXPECT_EQ(preDriverGateRow({missing, ok}).name, "paths_predriver_tt_025C_0v35_chain_fo2_missing_nor4_1");
  EXPECT_FALSE(preDriverGateRow({missing, ok}).pass);
}
