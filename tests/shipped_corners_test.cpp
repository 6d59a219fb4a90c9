// The kit's shipped corners as configuration corners: found on disk, named one by one beside the
// product, floors over VDDs that are no grid, and each written header against its shipped file.
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>

#include "TestPaths.h"
#include "wudel/char/FunctionalFloor.h"
#include "wudel/config/Config.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LibertyHeaderWriter.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {
const std::vector<std::string> kShipped = {
    "ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
    "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44",
    "ss_n40C_1v60", "ss_n40C_1v76", "tt_025C_1v80", "tt_100C_1v80"};

const char* kBase =
    "cells: [inv_1]\nprocesses: [tt]\nvdd: [1.80, 0.35]\ntemperatures: [25]\nslews: [0.01, 0.1]\nloads: [0.001, 0.01]\n";

std::vector<std::string> names(const std::vector<Corner>& cs) {
  std::vector<std::string> out;
  for (auto& c : cs) out.push_back(c.name());
  return out;
}
}  // namespace

// Sixteen on disk; the two _ccsnoise files are twins of ff_n40C_1v95 and ss_n40C_1v60, not corners.
TEST(ShippedCorners, TheKitShipsSixteen) { EXPECT_EQ(test::kit().shippedCorners(), kShipped); }

// The tables of every corner are measured by one header's thresholds and derate: that is only right
// while the kit's sixteen agree on them (and on the units the tables are written in).
TEST(ShippedCorners, EveryShippedHeaderHasTheTypicalThresholdsDerateAndUnits) {
  auto tt = readLibertyHeader(test::kit().shippedLiberty("tt_025C_1v80"));
  for (auto& c : kShipped) {
    auto h = readLibertyHeader(test::kit().shippedLiberty(c));
    EXPECT_EQ(h.inputThresholdPctRise, tt.inputThresholdPctRise) << c;
    EXPECT_EQ(h.inputThresholdPctFall, tt.inputThresholdPctFall) << c;
    EXPECT_EQ(h.outputThresholdPctRise, tt.outputThresholdPctRise) << c;
    EXPECT_EQ(h.outputThresholdPctFall, tt.outputThresholdPctFall) << c;
    EXPECT_EQ(h.slewLowerPctRise, tt.slewLowerPctRise) << c;
    EXPECT_EQ(h.slewUpperPctFall, tt.slewUpperPctFall) << c;
    EXPECT_EQ(h.slewDerate, tt.slewDerate) << c;
    EXPECT_EQ(h.timeUnit, tt.timeUnit) << c;
    EXPECT_EQ(h.capacitiveLoadUnit, tt.capacitiveLoadUnit) << c;
    EXPECT_EQ(h.leakagePowerUnit, tt.leakagePowerUnit) << c;
  }
}

TEST(ShippedCorners, ConfigurationNamesThemBesideTheProduct) {
  auto c = parseConfig(std::string(kBase) + "corners: [ss_n40C_1v60, ff_100C_1v95]\n", "named");
  EXPECT_EQ(names(c.corners()), (std::vector<std::string>{"tt_025C_1v80", "tt_025C_0v35", "ss_n40C_1v60", "ff_100C_1v95"}));
  // all: the sixteen, tt_025C_1v80 once (the product has it already).
  auto all = parseConfig(std::string(kBase) + "shipped_corners: all\n", "all");
  auto n = names(all.corners());
  EXPECT_EQ(n.size(), 17u);  // the product's two and the fifteen others
  for (auto& s : kShipped) EXPECT_EQ(std::count(n.begin(), n.end(), s), 1) << s;
}

TEST(ShippedCorners, BadNamedCornersAreRefusedInOneLine) {
  struct Bad {
    const char* yaml;
    const char* says;
  };
  for (auto& b : {Bad{"corners: [tt_025C_1v80]\n", "corners: tt_025C_1v80: listed twice"},
                  Bad{"corners: [ss_n40C_1v60, ss_n40C_1v60]\n", "listed twice"},
                  Bad{"corners: [ss_n40C]\n", "not a corner name"},
                  Bad{"corners: [xx_025C_1v80]\n", "unknown process xx"},
                  Bad{"corners: [tt_150C_1v80]\n", "temperature outside"},
                  Bad{"corners: [tt_025C_2v10]\n", "VDD outside"},
                  Bad{"corners: []\n", "non-empty list"},
                  Bad{"shipped_corners: some\n", "must be all"}}) {
    try {
      parseConfig(std::string(kBase) + b.yaml, "bad");
      ADD_FAILURE() << b.yaml << " was accepted";
    } catch (const Error& e) {
      std::string m = e.what();
      EXPECT_EQ(m.find('\n'), std::string::npos) << m;
      EXPECT_NE(m.find(b.says), std::string::npos) << b.yaml << ": " << m;
    }
  }
}

// Each written header against its shipped file: operating conditions, nominal values, units,
// thresholds and the kit's own defines (ss's clk_width) come through for every corner.
TEST(ShippedCorners, EachWrittenHeaderMatchesItsShippedFile) {
  auto dir = test::freshDir("shipped-headers");
  for (auto& name : kShipped) {
    auto shipped = readLibertyHeader(test::kit().shippedLiberty(name));
    Corner c = parseCornerName(name);
    std::string text = writeLibertyHeader(shipped, c, "sky130_fd_sc_hd__wudel_" + name, {{2, 2}}, 1.5, {}) + "}\n";
    std::string path = dir + "/" + name + ".lib";
    writeFileAtomic(path, text);
    auto ours = readLibertyHeader(path);
    EXPECT_EQ(ours.operatingConditionsName, shipped.operatingConditionsName) << name;
    EXPECT_DOUBLE_EQ(ours.ocVoltage, shipped.ocVoltage) << name;
    EXPECT_DOUBLE_EQ(ours.ocTemperature, shipped.ocTemperature) << name;
    EXPECT_DOUBLE_EQ(ours.ocProcess, shipped.ocProcess) << name;
    EXPECT_EQ(ours.ocTreeType, shipped.ocTreeType) << name;
    EXPECT_DOUBLE_EQ(ours.nomVoltage, shipped.nomVoltage) << name;
    EXPECT_DOUBLE_EQ(ours.nomTemperature, shipped.nomTemperature) << name;
    EXPECT_DOUBLE_EQ(ours.nomProcess, shipped.nomProcess) << name;
    EXPECT_EQ(ours.timeUnit, shipped.timeUnit) << name;
    EXPECT_EQ(ours.capacitiveLoadUnit, shipped.capacitiveLoadUnit) << name;
    EXPECT_EQ(ours.slewDerate, shipped.slewDerate) << name;
    EXPECT_EQ(ours.inputThresholdPctRise, shipped.inputThresholdPctRise) << name;
    EXPECT_EQ(ours.slewUpperPctRise, shipped.slewUpperPctRise) << name;
    bool shippedClk = false, oursClk = false;
    for (auto& s : shipped.statements) shippedClk |= s.name == "clk_width";
    for (auto& s : ours.statements) oursClk |= s.name == "clk_width";
    EXPECT_EQ(oursClk, shippedClk) << name;
  }
  fs::remove_all(dir);
}

// Floors over corners that are no product: tt at 25 C on two VDDs, ss at -40 C on one; one deck per
// cell and pair, each judged at its own VDDs only.
TEST(ShippedCorners, FloorsOfNamedCornersAreJudgedAtTheirOwnVdds) {
  auto kit = test::kit();
  auto dir = test::freshDir("shipped-floors");
  Engine engine(kit, dir + "/cache", dir + "/work", 2);
  auto netlist = CellNetlist::readFile(kit.cellNetlist());
  std::vector<Corner> corners = {{"tt", 25, 1.8}, {"tt", 25, 0.35}, {"ss", -40, 1.6}};
  auto floors = findFloors(engine, kit, netlist, {"sky130_fd_sc_hd__inv_1"}, corners);
  ASSERT_EQ(floors.size(), 2u);
  EXPECT_EQ(floors[0].process, "tt");
  EXPECT_EQ(floors[1].process, "ss");
  EXPECT_DOUBLE_EQ(floors[1].tempC, -40);
  ASSERT_EQ(floors[0].checks.size(), 2u);
  ASSERT_EQ(floors[1].checks.size(), 1u);
  EXPECT_DOUBLE_EQ(floors[1].checks[0].vdd, 1.6);
  for (auto& c : corners) {
    std::string why;
    EXPECT_FALSE(belowFloor(floors, "sky130_fd_sc_hd__inv_1", c, &why)) << c.name() << ": " << why;
  }
  fs::remove_all(dir);
}
