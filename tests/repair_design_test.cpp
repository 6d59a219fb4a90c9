// OpenROAD's repair_design reading the limits a library writes (sta/repair_design.tcl): the kit's own
// library gives no limit problem; the same library stripped of its limits, which OpenROAD repairs
// without a word, is counted; the parser fails an unfinished or garbled report.
#include <gtest/gtest.h>

#include <regex>

#include "TestPaths.h"
#include "wudel/config/Corner.h"
#include "wudel/mult/MultFlow.h"
#include "wudel/mult/RepairDesign.h"
#include "wudel/util/Files.h"

using namespace wudel;

namespace {

const char* kClean =
    "[WARNING EST-0027] no estimated parasitics. Using wire load models.\n"
    "    final |     +0.0% |       3 |       1 |             2 |         0\n"
    "@@ repair 3 1 2\n@@ violations 0 0 0\n@@ limits 1.46 0.021\n@@ done\n";

}  // namespace

TEST(RepairDesign, ParsesItsRowsAndCountsEveryLimitProblem) {
  auto clean = parseRepairDesign(kClean, 0);
  EXPECT_TRUE(clean.ran);
  EXPECT_EQ(clean.resized, 3);
  EXPECT_EQ(clean.buffers, 1);
  EXPECT_EQ(clean.netsRepaired, 2);
  EXPECT_TRUE(clean.limitWarnings.empty());  // the wire-load warning is not a limit's
  EXPECT_TRUE(repairDesignRow("c", "mult16", clean).pass);
  EXPECT_EQ(repairDesignRow("c", "mult16", clean).name, "openroad_repair_design_c_mult16_limit_problems");

  auto noCap = parseRepairDesign(std::regex_replace(kClean, std::regex("0\\.021"), "Inf"), 0);
  EXPECT_EQ(repairDesignRow("c", "m", noCap).figure, 1);
  auto garbled = parseRepairDesign(std::regex_replace(kClean, std::regex("1\\.46"), "1.4x6"), 0);
  EXPECT_EQ(repairDesignRow("c", "m", garbled).figure, 1);
  auto warned = parseRepairDesign(std::string("[WARNING RSZ-0021] no max slew limit for cell x\n") + kClean, 0);
  EXPECT_EQ(repairDesignRow("c", "m", warned).figure, 1);
  auto unfinished = parseRepairDesign(std::regex_replace(kClean, std::regex("@@ done\n"), ""), 0);
  EXPECT_FALSE(unfinished.ran);
  EXPECT_FALSE(repairDesignRow("c", "m", unfinished).pass);
  auto failed = parseRepairDesign(kClean, 1);
  EXPECT_FALSE(failed.ran);
  EXPECT_FALSE(repairDesignRow("c", "m", failed).pass);
  EXPECT_EQ(repairDesignRow("c", "m", parseRepairDesign("", 0)).figure, 3);  // not run, neither limit
}

TEST(RepairDesign, TheKitsLibraryPassesAndTheSameWithoutLimitsFails) {
  auto kit = test::kit();
  const std::string dir = test::freshDir("repair-design");
  const std::string lib = kit.shippedLiberty("tt_025C_1v80");
  auto map = yosysMapMult(lib, "mult4", dir + "/mult4.v", dir);
  ASSERT_TRUE(map.mapped);
  const Corner tt{"tt", 25.0, 1.8};
  auto clean = openroadRepairDesign(kit, tt, lib, dir + "/mult4.v", "mult4", 0.05, 0.005, dir + "/clean");
  EXPECT_TRUE(clean.ran) << clean.output;
  EXPECT_TRUE(repairDesignRow("tt_025C_1v80", "mult4", clean).pass) << clean.output;

  std::string text = readFile(lib);
  text = std::regex_replace(text, std::regex("\\n[^\\n]*(max_capacitance|max_transition)[^\\n]*"), "");
  writeFileAtomic(dir + "/nolimits.lib", text);
  auto stripped = openroadRepairDesign(kit, tt, dir + "/nolimits.lib", dir + "/mult4.v", "mult4", 0.05, 0.005, dir + "/stripped");
  EXPECT_TRUE(stripped.ran) << stripped.output;  // OpenROAD repairs without a word...
  EXPECT_FALSE(repairDesignRow("tt_025C_1v80", "mult4", stripped).pass);  // ...and the row sees it

  // A process the spec pairs with no RC rule is a problem, not a default technology.
  auto sf = openroadRepairDesign(kit, Corner{"sf", 25.0, 1.8}, lib, dir + "/mult4.v", "mult4", 0.05, 0.005, dir + "/sf");
  EXPECT_FALSE(sf.ran);
  EXPECT_FALSE(repairDesignRow("sf_025C_1v80", "mult4", sf).pass);
}
