#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <unistd.h>

#include "TestPaths.h"
#include "wudel/char/SwitchingEnergy.h"
#include "wudel/spice/DeckTemplate.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Files.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

// Stated tolerance of the energy integration: 1 % of C VDD^2.
constexpr double kTolerance = 0.01;

struct RcRun {
  double vdd;
  EdgeWindow rise, fall;
  double vhigh;
};

// tests/cases/decks/rc_energy.sp through the engine (render, ngspice, parse), windows as that deck sets them.
RcRun runRcDeck(double vdd) {
  auto kit = test::kit();
  std::string dir = (fs::temp_directory_path() / ("wudel-energy-" + std::to_string(::getpid()))).string();
  fs::remove_all(dir);
  Engine engine(kit, dir + "/cache", dir + "/work", 1);
  DeckJob job;
  job.label = "rc energy";
  job.deck = DeckTemplate::fromText(readFile(test::casePath("decks/rc_energy.sp")), "rc_energy.sp");
  char v[32];
  std::snprintf(v, sizeof v, "%g", vdd);
  job.vars = {{"VDD", v}};
  job.points = 1;
  job.measures = {"q1", "q2", "ilo", "ihi", "vhigh"};
  auto r = engine.run(job);
  fs::remove_all(dir);
  EXPECT_EQ(r.points.size(), 1u);
  EXPECT_TRUE(r.points.at(0).ok) << r.points.at(0).reason;
  auto& m = r.points.at(0).values;
  const double th = 1e-6, td = th / 100, load = 100e-15, tau = 10e3 * load;
  // The output crosses half VDD ln 2 RC after the control edge.
  RcRun out{vdd,
            {vdd, m.at("q1"), td, td + tau * std::log(2.0), th, m.at("ilo"), m.at("ihi"), load},
            {vdd, m.at("q2"), th, th + tau * std::log(2.0), 2 * th, m.at("ihi"), m.at("ilo"), load},
            m.at("vhigh")};
  return out;
}

}  // namespace

TEST(SwitchingEnergy, LeakageIsSplitAtTheOutputCrossing) {
  EdgeWindow w{2.0, 0, 0, 3e-9, 10e-9, -1e-6, -4e-6, 1e-15};
  // 2 uW for 3 ns, then 8 uW for 7 ns
  EXPECT_NEAR(leakageEnergy(w), 2e-6 * 3e-9 + 8e-6 * 7e-9, 1e-24);
  w.cross = 20e-9;  // clamped into the window: the state before leaks throughout
  EXPECT_NEAR(leakageEnergy(w), 2e-6 * 10e-9, 1e-24);
  EXPECT_DOUBLE_EQ(loadSwitchingEnergy(1e-15, 2.0), 2e-15);
  EXPECT_DOUBLE_EQ(supplyEnergy(-1e-15, 2.0), 2e-15) << "ngspice's sign: negative charge is delivered";
}

// A known capacitor charged from a constant supply through a switched 10 kohm resistor and
// discharged through another, with 100 Mohm of leakage across it: the supply delivers C VDD^2 on
// the rise (half stored, half lost in the resistor) and nothing on the fall, within 1 %.
TEST(SwitchingEnergy, RcDeckGivesCV2FromTheSupplyAndHalfOfItAsInternalEnergy) {
  for (double vdd : {1.0, 0.35}) {
    SCOPED_TRACE(vdd);
    RcRun r = runRcDeck(vdd);
    const double c = 100e-15, cv2 = c * vdd * vdd;
    // The leakage resistor divides the final level (10 k against 100 M).
    const double vFinal = vdd * 100e6 / (100e6 + 10e3);
    EXPECT_NEAR(r.vhigh, vFinal, 1e-3 * vdd);
    // The leakage is not small here (10 % of C VDD^2 over the window), so it must be taken out.
    double leak = leakageEnergy(r.rise);
    EXPECT_NEAR(leak, vdd * vdd / (100e6 + 10e3) * (r.rise.end - r.rise.cross), 1e-3 * leak);
    EXPECT_GT(leak, 0.09 * cv2);
    double supplied = supplyEnergy(r.rise.charge, vdd) - leak;
    EXPECT_NEAR(supplied, c * vdd * vFinal, kTolerance * cv2) << "E_supply = C VDD^2";
    EXPECT_NEAR(0.5 * c * r.vhigh * r.vhigh, 0.5 * cv2, kTolerance * cv2) << "stored C VDD^2 / 2";
    // Liberty internal energy: the pull-up's loss (C VDD^2 / 2) on the rise, -C VDD^2 / 2 on the
    // fall (nothing supplied, the switching energy taken out); an ideal inverter's cycle costs nothing beyond C VDD^2.
    EXPECT_NEAR(internalEnergy(r.rise), 0.5 * cv2, kTolerance * cv2);
    EXPECT_NEAR(internalEnergy(r.fall), -0.5 * cv2, kTolerance * cv2);
    EXPECT_NEAR(internalEnergy(r.rise) + internalEnergy(r.fall), 0.0, kTolerance * cv2);
    // Without the leakage taken out the rise would be 10 % off: the check can fail.
    EXPECT_GT(supplyEnergy(r.rise.charge, vdd) - loadSwitchingEnergy(c, vdd) - 0.5 * cv2, 5 * kTolerance * cv2);
  }
}

#include "wudel/energy/CellEnergy.h"
#include "wudel/kit/LibertyAst.h"

namespace {

// A made-up cell (TEST FIXTURE, not a measurement): tables linear in slew and load.
CellPowerData fixtureCell(double delayScale, double leakage) {
  auto table = [](double base, double perSlew, double perLoad) {
    NldmTable t;
    t.index1 = {0.1, 1.0, 10.0};
    t.index2 = {0.001, 0.01, 0.1};
    for (double s : t.index1) {
      t.values.emplace_back();
      for (double c : t.index2) t.values.back().push_back(TablePoint{base + perSlew * s + perLoad * c, ""});
    }
    return t;
  };
  CellPowerData d;
  d.cell = "sky130_fd_sc_hd__x";
  ArcTables a;
  a.tables["cell_rise"] = table(0.02 * delayScale, 0.1, 5 * delayScale);
  a.tables["cell_fall"] = table(0.02 * delayScale, 0.1, 5 * delayScale);
  // transition = 0.5 + 50 x load, independent of slew: the chain's slew is that at the load
  a.tables["rise_transition"] = table(0.5, 0, 50);
  a.tables["fall_transition"] = table(0.5, 0, 50);
  a.power["rise_power"] = table(0.003, 0, 0.5);
  a.power["fall_power"] = table(0.001, 0, -0.5);
  d.arcs.push_back(a);
  d.inputCaps = {0.002, 0.004};
  d.cellLeakage = leakage;
  return d;
}

}  // namespace

TEST(CellEnergy, StatedPointAndEnergyPerOperation) {
  EnergySettings s;
  Corner c{"tt", 25, 1.0};
  auto e = cellEnergy(fixtureCell(1, 2.0), c, s, 1e-9, 1e-12, 1e-9);
  ASSERT_TRUE(e.flag.empty()) << e.flag;
  EXPECT_NEAR(e.loadF, 4 * 0.003e-12, 1e-20);                // 4 x mean input capacitance
  EXPECT_NEAR(e.slewS, (0.5 + 50 * 0.012) * 1e-9, 1e-15);   // its own transition at that load
  double delayNs = 0.02 + 0.1 * 1.1 + 5 * 0.012;
  EXPECT_NEAR(e.delayS, delayNs * 1e-9, 1e-15);
  EXPECT_NEAR(e.internalJ, 0.002e-12, 1e-20);                // mean of rise and fall: the load terms cancel
  EXPECT_NEAR(e.switchingJ, 0.5 * 0.012e-12, 1e-20);
  EXPECT_NEAR(e.perOperationJ, 0.1 * (0.002e-12 + 0.006e-12) + 2e-9 * 20 * delayNs * 1e-9, 1e-22);
  EXPECT_NEAR(e.edpJs, e.perOperationJ * 20 * delayNs * 1e-9, 1e-35);

  auto noPower = fixtureCell(1, 2.0);
  noPower.arcs[0].power.clear();
  EXPECT_NE(cellEnergy(noPower, c, s, 1e-9, 1e-12, 1e-9).flag, "");
}

TEST(CellEnergy, MinimumIsTheLeastEnergyPerOperationAndSaysWhenItIsAtTheLowestVdd) {
  EnergySettings s;
  std::vector<CellEnergy> rows;
  // Lower VDD: less switching energy but (much) slower, so leakage x cycle grows.
  const double vdd[] = {1.8, 0.8, 0.5, 0.3}, slow[] = {1, 10, 1e3, 1e6};
  for (int k = 0; k < 4; ++k) rows.push_back(cellEnergy(fixtureCell(slow[k], 50.0), Corner{"tt", 25, vdd[k]}, s, 1e-9, 1e-12, 1e-9));
  auto m = minimumEnergy(rows);
  ASSERT_EQ(m.size(), 1u);
  ASSERT_TRUE(m[0].best);
  size_t best = 0;
  for (size_t i = 1; i < rows.size(); ++i)
    if (rows[i].perOperationJ < rows[best].perOperationJ) best = i;
  EXPECT_EQ(*m[0].best, best);
  EXPECT_NE(best, 0u);
  EXPECT_NE(best, 3u) << "the fixture's minimum lies inside the grid";
  EXPECT_FALSE(m[0].atLowestVdd);
  EXPECT_EQ(*m[0].reference, 0u);
  EXPECT_EQ(m[0].points, 4u);
  rows.pop_back();
  rows.pop_back();
  auto m2 = minimumEnergy(rows);
  EXPECT_TRUE(m2[0].atLowestVdd == (*m2[0].best == 1));
}

// A related pin with one timing group per sense and no `when` (xor2_1's A and B) writes two
// internal_power groups alike: the n-th belongs to the n-th timing group. Read as the last for
// every group, xor2_1's energy per edge was 5.7 % (1.80 V) and 7.3 % (0.35 V) below its own deck's
// (the report's figures against decks of their own, on the CI set's libraries at e195223).
TEST(CellEnergy, EachTimingGroupTakesItsOwnInternalPowerGroup) {
  auto table = [](double v) {
    return "index_1 (\"0.1, 1\"); index_2 (\"0.01, 0.1\"); values (\"" + std::to_string(v) + ", " + std::to_string(v) +
           "\", \"" + std::to_string(v) + ", " + std::to_string(v) + "\");";
  };
  auto timing = [&](const char* sense) {
    return std::string("timing () { related_pin : \"A\"; timing_sense : \"") + sense + "\"; cell_rise (t) { " + table(1) +
           " } cell_fall (t) { " + table(1) + " } rise_transition (t) { " + table(0.5) + " } fall_transition (t) { " +
           table(0.5) + " } }\n";
  };
  // Without `when`, and with the `when` of each sense's states the writer now puts on them.
  for (auto [whenPositive, whenNegative] : std::vector<std::pair<std::string, std::string>>{{"", ""}, {"!B", "B"}}) {
    auto power = [&](double rise, double fall, const std::string& when) {
      return "internal_power () { related_pin : \"A\"; " + (when.empty() ? "" : "when : \"" + when + "\"; ") + "rise_power (p) { " +
             table(rise) + " } fall_power (p) { " + table(fall) + " } }\n";
    };
    const std::string text = "library (x) {\ncell (sky130_fd_sc_hd__x) {\ncell_leakage_power : 1;\n"
                             "pin (A) { direction : input; capacitance : 0.002; }\n"
                             "pin (X) { direction : output;\n" +
                             power(0.010, 0.002, whenPositive) + power(0.030, 0.006, whenNegative) + timing("positive_unate") +
                             timing("negative_unate") + "}\n}\n}\n";
    auto lib = parseLiberty(text, "x.lib");
    auto d = readCellPower(*lib->child("cell", "sky130_fd_sc_hd__x"));
    ASSERT_EQ(d.arcs.size(), 2u);
    EXPECT_DOUBLE_EQ(d.arcs[0].power.at("rise_power").values[0][0].value.value(), 0.010) << whenPositive;
    EXPECT_DOUBLE_EQ(d.arcs[1].power.at("rise_power").values[0][0].value.value(), 0.030) << whenPositive;
    EXPECT_DOUBLE_EQ(d.arcs[1].power.at("fall_power").values[1][1].value.value(), 0.006) << whenPositive;
  }
}
