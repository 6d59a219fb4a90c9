// A paired NLDM request (NldmRequest::paired: slews[k] with loads[k] only), which the off-grid check
// runs its points by rule with: its deck's loop, and its points against the same points of a
// product grid.
#include <gtest/gtest.h>

#include <algorithm>
#include <string>
#include <tuple>
#include <utility>

#include "TestRig.h"
#include "wudel/char/DriverWaveform.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/char/ReceiverLoad.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"

using namespace wudel;

namespace {

size_t count(const std::string& text, const std::string& what) {
  size_t n = 0;
  for (size_t at = text.find(what); at != std::string::npos; at = text.find(what, at + 1)) ++n;
  return n;
}

}  // namespace

// The paired block runs one load per slew row, that row's own; a product block keeps the loop over
// every load. A paired request that does not pair (lengths differ) or whose slews do not ascend
// (the stop-time search runs the last row as the slowest) is refused.
TEST(PairedPoints, DeckRunsOneLoadPerRowAndRefusesWhatDoesNotPair) {
  test::Rig r("paired-deck", 1);
  const Arc a = test::inv1Arc();
  const Corner c{"tt", 25, 1.8};
  NldmRequest paired{a, c, {0.02, 0.1, 0.4}, {0.03, 0.002, 0.01}};
  paired.paired = true;
  const NldmRequest product{a, c, {0.02, 0.1, 0.4}, {0.002, 0.01, 0.03}};
  auto dp = nldmDeck(r.kit, r.netlist, r.header, {paired}, "paired");
  auto dg = nldmDeck(r.kit, r.netlist, r.header, {product}, "product");
  EXPECT_EQ(dp.points, 3 + 1) << "three points and the stop time";
  EXPECT_EQ(dg.points, 9 + 1);
  const std::string tp = dp.deck.text(), tg = dg.deck.text();
  EXPECT_EQ(count(tp, "\nlet nl = 1\n"), 1u) << tp;
  EXPECT_EQ(count(tg, "\nlet nl = 1\n"), 0u);
  EXPECT_NE(tp.find("alter cl loads[i]"), std::string::npos);
  EXPECT_EQ(tp.find("alter cl loads[j]"), std::string::npos);
  EXPECT_NE(tg.find("alter cl loads[j]"), std::string::npos);
  // The search's settle load is the largest of the pairs (row 0's here), not the last row's.
  EXPECT_NE(tp.find("alter cl " + deckNumber(0.03 * r.header.capScale)), std::string::npos);

  NldmRequest uneven = paired;
  uneven.loads.pop_back();
  EXPECT_THROW(nldmDeck(r.kit, r.netlist, r.header, {uneven}, "uneven"), Error);
  NldmRequest descending = paired;
  std::reverse(descending.slews.begin(), descending.slews.end());
  EXPECT_THROW(nldmDeck(r.kit, r.netlist, r.header, {descending}, "descending"), Error);
}

// inv_1 at 1.80 V, driver edges, both loads (real receiving gates and the capacitor): the paired
// points (0.02 ns, 0.03 pF) and (0.4 ns, 0.002 pF) measure exactly what the 2 x 2 product grid of the
// same deck measures at those cells, [0][1] and [1][0] (same window: the search runs the largest
// slew and load in both); the paired tables' other entries are flagged, never given a value.
TEST(PairedPoints, MeasureAsTheProductGridAtTheirCells) {
  test::Rig r("paired-run", 2);
  const Arc a = test::inv1Arc();
  const Corner c{"tt", 25, 1.8};
  const std::vector<double> slews = {0.02, 0.4}, loads = {0.002, 0.03};
  NldmRequest paired{a, c, slews, {0.03, 0.002}};
  paired.paired = true;
  const NldmRequest product{a, c, slews, loads};
  std::vector<NldmRequest> req = {paired, product, paired, product};
  attachDriverEdges(r.engine, r.kit, r.header, req, req.size());
  attachReceiverLoads(r.engine, r.kit, r.netlist, r.header, req, 2, {{c.name(), receiverUnitJob(c, slews, loads)}});
  ASSERT_TRUE(req[0].receivers && req[1].receivers && !req[2].receivers && !req[3].receivers);
  auto t = characteriseNldm(r.engine, r.kit, r.netlist, r.header, req, "paired");
  ASSERT_EQ(t.size(), 4u);
  for (size_t g : {0u, 2u}) {
    const ArcTables &p = t[g], &q = t[g + 1];
    EXPECT_EQ(p.stopTimeSeconds, q.stopTimeSeconds) << g;
    ASSERT_EQ(p.tables.size(), 4u);
    for (auto& [name, pt] : p.tables) {
      const auto& qt = q.tables.at(name);
      ASSERT_EQ(pt.values.size(), 2u);
      ASSERT_EQ(pt.values[0].size(), 2u);
      for (auto [k, i, j] : {std::tuple{0, 0, 1}, std::tuple{1, 1, 0}}) {
        ASSERT_TRUE(pt.values[k][k].value) << name << " " << pt.values[k][k].flag;
        ASSERT_TRUE(qt.values[i][j].value) << name << " " << qt.values[i][j].flag;
        EXPECT_EQ(*pt.values[k][k].value, *qt.values[i][j].value) << (g ? "capacitor " : "receivers ") << name << " " << k;
      }
      for (auto [i, j] : {std::pair{0, 1}, std::pair{1, 0}}) {
        EXPECT_FALSE(pt.values[i][j].value) << name;
        EXPECT_EQ(pt.values[i][j].flag, kNotAPairedPoint) << name;
      }
    }
    // The two cells differ (a fast input into the larger load against a slow one into the smaller),
    // so a point read from the wrong row or column would show.
    EXPECT_NE(*p.tables.at("cell_fall").values[0][0].value, *p.tables.at("cell_fall").values[1][1].value);
  }
}
