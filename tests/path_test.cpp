#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "TestPaths.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/Engine.h"
#include "wudel/verify/PathCheck.h"

using namespace wudel;

// The path machinery against the kit's own library at its own corner: OpenSTA with the shipped
// tables and our transistor-level run of the same chain. The shipped tables come from extracted
// layouts and our chain is the plain netlist, so the delay bound here is the plain-netlist bound of
// the shipped-corner check (25 %), not the path check's 10 % (which holds our own library against our own runs); measured
// here: STA 0.603 / 0.571 ns against SPICE 0.462 / 0.496 ns (rise / fall), i.e. -23.3 % / -13.0 %;
// output slew 0.0337 / 0.0253 ns against 0.0245 / 0.0195 ns. A wrong twin netlist, side input,
// ramp or threshold shows up as a far larger gap.
// This reads the shipped Liberty only as the reference.
TEST(PathCheck, ShippedLibraryAgreesWithTransistorLevelChainAt1v8) {
  auto kit = test::kit();
  auto nl = CellNetlist::readFile(kit.cellNetlist());
  auto h = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  auto dir = std::filesystem::temp_directory_path() / ("wudel-path-" + std::to_string(::getpid()));
  Engine engine(kit, (dir / "cache").string(), (dir / "work").string(), 1);
  auto res = checkPath(engine, kit, nl, h, {Corner{"tt", 25, 1.8}},
                       [&](const Corner& c) { return kit.shippedLiberty(c.name()); }, 0.1, 0.01);
  ASSERT_EQ(res.size(), 2u);
  for (auto& r : res) {
    ASSERT_TRUE(r.measured) << r.flag;
    EXPECT_GT(r.spiceNs, 0.2) << r.edge;
    EXPECT_LT(r.spiceNs, 1.5) << r.edge;
    std::printf("path4 %s: sta %.4f ns spice %.4f ns (%.1f %%), slew sta %.4f spice %.4f\n", r.edge.c_str(), r.staNs,
                r.spiceNs, 100 * r.relError(), r.staSlewNs, r.spiceSlewNs);
    // The shipped-corner check measures our figure against the shipped one, so the shipped (STA) value is the denominator.
    EXPECT_LT(std::fabs(r.spiceNs / r.staNs - 1), 0.25) << r.edge;
    EXPECT_GT(r.spiceSlewNs, 0.005) << r.edge;
    EXPECT_LT(r.spiceSlewNs, 0.1) << r.edge;
  }
  std::filesystem::remove_all(dir);
}
