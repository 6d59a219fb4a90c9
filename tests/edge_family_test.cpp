// The family of real drivers and their edges' shapes: src/wudel/edge/EdgeFamily.h.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <set>

#include "TestPaths.h"
#include "wudel/char/DriverWaveform.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/edge/EdgeFamily.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"

using namespace wudel;

// The cells at fanouts 1 to 8, each once.
TEST(EdgeFamily, TheCellsAtFanoutsOneToEight) {
  std::set<std::string> names;
  for (auto& m : edgeFamily()) names.insert(m.name());
  for (const char* c : {"inv_1", "inv_4", "buf_1", "nand2_1", "nor2_1"})
    for (int f : {1, 2, 4, 8}) EXPECT_TRUE(names.count(std::string(c) + "_fo" + std::to_string(f))) << c << " fo" << f;
  EXPECT_EQ(names.size(), edgeFamily().size());
}

// A linear ramp over the levels: 1 -> 20 % is 19/60 of its 20-80 % time, 80 -> 99 % 19/60,
// 99 -> 99.9 % 0.9/60. Times that do not increase, or of the wrong count, are refused.
TEST(EdgeFamily, ShapeOfALinearRampAndRefusedTimes) {
  std::vector<double> t;
  for (double l : driverLevelsMeasured()) t.push_back(2e-9 * l);
  auto s = edgeShape(t);
  EXPECT_NEAR(s.slewS, 1.2e-9, 1e-18);
  EXPECT_NEAR(s.head, 19.0 / 60, 1e-9);
  EXPECT_NEAR(s.tail, 19.0 / 60, 1e-9);
  EXPECT_NEAR(s.end, 0.9 / 60, 1e-9);
  auto flat = t;
  flat[12] = flat[11];
  EXPECT_THROW(edgeShape(flat), Error);
  t.pop_back();
  EXPECT_THROW(edgeShape(t), Error);
}

// A real run at 1.80 V, one slew both edges: inv_1 at fanout 1 and at fanout 8 reach the same
// 20-80 % slew, the light one on the slower ramp, and their edges differ where the slew does not
// look, as this test prints them (0.3 ns): the light one's last 0.9 % takes 2.2 / 0.83
// slews (rise / fall) against 0.46 / 0.32 (its slow input is still on its way when the output nears
// the rail), while its 80 -> 99 % is the shorter on the rising edge (0.54 against 0.64).
TEST(EdgeFamily, LightAndHeavyInv1AtOneSlewDifferInTheirTail) {
  auto kit = test::kit();
  auto cells = CellNetlist::readFile(kit.cellNetlist());
  auto h = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  auto dir = test::freshDir("edge-family");
  Engine engine(kit, dir + "/cache", dir + "/work", 2);
  std::vector<EdgeMember> members;
  for (auto& m : edgeFamily())
    if (m.name() == "inv_1_fo1" || m.name() == "inv_1_fo8") members.push_back(m);
  ASSERT_EQ(members.size(), 2u);
  const double slew = 0.3;   // ns: inv_1 at fanout 8 makes about 0.15 ns with a fast input at 1.80 V
  auto r = measureEdgeFamily(engine, kit, cells, h, Corner{"tt", 25, 1.8}, members, {slew});
  ASSERT_EQ(r.size(), 4u);
  for (auto& e : r) {
    ASSERT_TRUE(e.flag.empty()) << e.member << " " << e.edge << ": " << e.flag;
    std::printf("%s %s: slew %.4f ns ramp %.4f ns head %.3f tail %.3f end %.3f\n", e.member.c_str(), e.edge.c_str(),
                e.slewNs, e.rampNs, e.shape.head, e.shape.tail, e.shape.end);
    EXPECT_TRUE(e.reached) << e.member << " " << e.edge;
    EXPECT_NEAR(e.slewNs / slew, 1, 0.02) << e.member << " " << e.edge;
    EXPECT_GT(e.shape.tail, 0.1) << e.member << " " << e.edge;
  }
  // per edge: fo1 first, then fo8 (members in that order, slew, edge)
  for (int e = 0; e < 2; ++e) {
    EXPECT_GT(r[e].rampNs, r[2 + e].rampNs) << r[e].edge << ": the light member needs the slower ramp";
    EXPECT_GT(r[e].shape.end, 1.5 * r[2 + e].shape.end) << r[e].edge << ": the light member's end is longer";
    if (e == 0) EXPECT_LT(r[e].shape.tail, r[2 + e].shape.tail) << "rise: the heavy member's 80 -> 99 % is longer";
  }
  std::filesystem::remove_all(dir);
}
