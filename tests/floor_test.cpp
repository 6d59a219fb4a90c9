#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>

#include "TestPaths.h"
#include "wudel/char/FunctionalFloor.h"
#include "wudel/char/Leakage.h"
#include "wudel/char/PinCapacitance.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Files.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {
const std::string kInv = "sky130_fd_sc_hd__inv_1";
const std::string kNor4 = "sky130_fd_sc_hd__nor4_1";
const std::string kNand3 = "sky130_fd_sc_hd__nand3_2";

std::string tempDir(const std::string& tag) { return test::freshDir("floor-" + tag); }

const CellNetlist& netlist() {
  static CellNetlist nl = CellNetlist::readFile(test::kit().cellNetlist());
  return nl;
}

const LibertyGroup& shippedTt() {
  static auto lib = parseLibertyFile(test::kit().shippedLiberty("tt_025C_1v80"));
  return *lib;
}

const FloorCheck* checkAt(const FloorResult& r, double vdd) {
  for (auto& c : r.checks)
    if (std::fabs(c.vdd - vdd) < 1e-9) return &c;
  return nullptr;
}
}  // namespace

TEST(TransferMargins, IdealInverterAndNoGain) {
  // A piecewise-linear inverter: flat at VDD until 0.4, gain -4 down to 0 at 0.65, flat after.
  double vdd = 1.0;
  std::vector<double> y;
  for (int k = 0; k <= 100; ++k) {
    double x = k / 100.0;
    y.push_back(x < 0.4 ? 1.0 : x > 0.65 ? 0.0 : 1.0 - 4.0 * (x - 0.4));
  }
  auto m = transferMargins(y, vdd);
  ASSERT_TRUE(m.valid);
  EXPECT_NEAR(m.vil, 0.4, 0.011);
  EXPECT_NEAR(m.vih, 0.65, 0.011);
  EXPECT_NEAR(m.vol, 0.0, 1e-12);
  EXPECT_NEAR(m.voh, 1.0, 1e-12);
  EXPECT_NEAR(m.margin(), 0.35, 0.011);
  // A stage with gain below one has no noise margin at all.
  std::vector<double> weak;
  for (int k = 0; k <= 100; ++k) weak.push_back(0.8 - 0.5 * k / 100.0);
  EXPECT_FALSE(transferMargins(weak, vdd).valid);
}

// nor4_1 at tt, 25 C with ngspice's default gmin (1e-12 S; the project runs at 1e-15 S, see the next
// test): the worst vector (all inputs low, output high through four series hvt pfets) holds only
// ~77 % of VDD at 0.30 V and ~39 % at 0.25 V, so its floor lies above 0.30 V.
TEST(FunctionalFloor, Nor4HighLevelCollapsesAndInverterKeepsItsMargin) {
  auto kit = test::kit();
  std::string dir = tempDir("floor");
  Engine engine(kit, dir + "/cache", dir + "/work", 2);
  auto floors = findFloors(engine, kit, netlist(), {kNor4, kInv}, {"tt"}, {25.0}, {0.25, 0.30, 0.35, 0.40, 0.60},
                           FloorOptions{1e-12});
  ASSERT_EQ(floors.size(), 2u);
  const FloorResult& nor = floors[0];
  const FloorResult& inv = floors[1];
  ASSERT_TRUE(nor.flag.empty()) << nor.flag;
  ASSERT_TRUE(inv.flag.empty()) << inv.flag;
  EXPECT_EQ(nor.pins.inputs.size(), 4u);
  EXPECT_EQ(nor.refOutputs.size(), 16u);
  EXPECT_TRUE(nor.refOutputs[0][0]) << "nor4 of all-low inputs is 1";
  EXPECT_FALSE(nor.refOutputs[5][0]);

  auto* c30 = checkAt(nor, 0.30);
  auto* c25 = checkAt(nor, 0.25);
  ASSERT_TRUE(c30 && c30->worstLevelPct && c25 && c25->worstLevelPct);
  EXPECT_NEAR(*c30->worstLevelPct, 77.0, 3.0);
  EXPECT_NEAR(*c25->worstLevelPct, 39.0, 3.0);
  EXPECT_EQ(c30->worstVector, "!A&!B&!C&!D -> Y");
  EXPECT_FALSE(c30->pass);
  ASSERT_TRUE(nor.floorVdd);
  EXPECT_GT(*nor.floorVdd, 0.30);
  std::string why;
  EXPECT_TRUE(belowFloor(floors, kNor4, Corner{"tt", 25, 0.30}, &why));
  EXPECT_NE(why.find("below functional floor"), std::string::npos) << why;
  EXPECT_FALSE(belowFloor(floors, kNor4, Corner{"tt", 25, 0.60}, &why)) << why;
  EXPECT_TRUE(belowFloor(floors, kNor4, Corner{"ss", 25, 0.60}, &why)) << "no search at ss is no permission";

  // inv_1 keeps full levels and a positive margin well into subthreshold.
  auto* i30 = checkAt(inv, 0.30);
  ASSERT_TRUE(i30 && i30->worstLevelPct && i30->noiseMargin);
  EXPECT_GT(*i30->worstLevelPct, 90.0);
  EXPECT_GT(*i30->noiseMargin, 0.0);
  EXPECT_LT(*i30->noiseMargin, 0.15);
  auto* i60 = checkAt(inv, 0.60);
  ASSERT_TRUE(i60 && i60->noiseMargin);
  EXPECT_GT(*i60->noiseMargin, *i30->noiseMargin) << "margin grows with VDD";
  ASSERT_TRUE(inv.floorVdd);
  EXPECT_LT(*inv.floorVdd, *nor.floorVdd);

  writeFloorCsv(dir, floors);
  std::string csv = readFile(dir + "/char/floor.csv");
  EXPECT_EQ(csv.rfind("cell,process,temp,floor_vdd,criterion,worst_vector,level_pct_0v60", 0), 0u) << csv;
  EXPECT_NE(csv.find(kNor4 + ",tt,25,"), std::string::npos);
  EXPECT_NE(csv.find("gmin=1e-12 S"), std::string::npos);
  if (!std::getenv("WUDEL_KEEP_TEST_DIRS")) fs::remove_all(dir);
}

// The 77 % / 39 % levels are gmin's doing, not the transistors': with gmin at 1e-15 S (converged:
// 1e-18 S gives the same to 0.1 %) nor4_1 holds ~99 % at 0.30 V and ~94 % at 0.25 V.
TEST(FunctionalFloor, Nor4LevelsAtConvergedGmin) {
  auto kit = test::kit();
  std::string dir = tempDir("floor-gmin");
  Engine engine(kit, dir + "/cache", dir + "/work", 2);
  auto floors = findFloors(engine, kit, netlist(), {kNor4}, {"tt"}, {25.0}, {0.25, 0.30}, FloorOptions{1e-15});
  ASSERT_EQ(floors.size(), 1u);
  ASSERT_TRUE(floors[0].flag.empty()) << floors[0].flag;
  auto* c30 = checkAt(floors[0], 0.30);
  auto* c25 = checkAt(floors[0], 0.25);
  ASSERT_TRUE(c30 && c30->worstLevelPct && c25 && c25->worstLevelPct);
  EXPECT_NEAR(*c30->worstLevelPct, 98.9, 1.0);
  EXPECT_NEAR(*c25->worstLevelPct, 94.0, 1.5);
  if (!std::getenv("WUDEL_KEEP_TEST_DIRS")) fs::remove_all(dir);
}

// Pin capacitance of inv_1 A against the kit's shipped rise/fall values, read from its Liberty.
TEST(PinCapacitance, Inverter1v8WithinAQuarterOfShipped) {
  auto kit = test::kit();
  std::string dir = tempDir("pincap");
  Engine engine(kit, dir + "/cache", dir + "/work", 2);
  auto header = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  PinCapJob job{kInv, Corner{"tt", 25, 1.8}, {}, PinCapSetup{}};
  auto caps = measurePinCapacitance(engine, kit, netlist(), header, {job});
  ASSERT_EQ(caps.size(), 1u);
  ASSERT_EQ(caps[0].size(), 1u);
  auto& a = caps[0][0];
  ASSERT_TRUE(a.rise && a.fall) << a.flag;
  auto* pin = shippedTt().child("cell", kInv)->child("pin", "A");
  ASSERT_TRUE(pin);
  double rise = std::stod(pin->value("rise_capacitance")), fall = std::stod(pin->value("fall_capacitance"));
  double cap = std::stod(pin->value("capacitance"));
  EXPECT_NEAR(*a.rise / rise, 1.0, 0.25) << *a.rise << " vs " << rise;
  EXPECT_NEAR(*a.fall / fall, 1.0, 0.25) << *a.fall << " vs " << fall;
  EXPECT_NEAR(cap, (rise + fall) / 2, 1e-6) << "the kit's capacitance is the mean of rise and fall";
  EXPECT_NEAR(*pinCapacitance(a), (*a.rise + *a.fall) / 2, 1e-15);
  EXPECT_GT(*a.rise, *a.fall) << "the Miller charge of a falling output adds to the rising input";
  if (!std::getenv("WUDEL_KEEP_TEST_DIRS")) fs::remove_all(dir);
}

// Leakage per state of inv_1 against the shipped values; nand3_2 has a state per input vector.
TEST(Leakage, InverterStatesNearShippedAndNand3HasEightStates) {
  auto kit = test::kit();
  std::string dir = tempDir("leak");
  Engine engine(kit, dir + "/cache", dir + "/work", 2);
  auto header = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  Corner tt{"tt", 25, 1.8};
  auto leaks = measureLeakage(engine, kit, netlist(), header, {{kInv, tt}, {kNand3, tt}});
  ASSERT_EQ(leaks.size(), 2u);
  auto& inv = leaks[0];
  ASSERT_EQ(inv.states.size(), 2u);
  EXPECT_EQ(inv.states[0].when, "!A");
  EXPECT_EQ(inv.states[1].when, "A");
  std::map<std::string, double> shipped;
  for (auto* lp : shippedTt().child("cell", kInv)->children("leakage_power"))
    shipped[lp->value("when")] = std::stod(lp->value("value"));
  ASSERT_EQ(shipped.size(), 2u);
  for (auto& s : inv.states) ASSERT_TRUE(s.value) << s.when << ": " << s.flag;
  // !A (off nfet, output high) agrees with the kit: 0.22 pW against 0.196 pW.
  double offN = *inv.states[0].value, offP = *inv.states[1].value;
  EXPECT_GT(offN / shipped.at("!A"), 0.5) << offN << " nW vs shipped " << shipped.at("!A");
  EXPECT_LT(offN / shipped.at("!A"), 2.0) << offN << " nW vs shipped " << shipped.at("!A");
  // A (off hvt pfet, output low): these models give 2.7 pW against the kit's 10.5 pW, a gap of
  // 3.8x that neither gmin (converged at 1e-15 S), drain areas nor temperature explains; the
  // kit's 100 C file is 178x above these models. Reported, not hidden by a wider bound: only
  // the ordering both agree on is asserted here.
  EXPECT_GT(offP, 5 * offN) << "the off hvt pfet leaks more than the off nfet";
  EXPECT_GT(shipped.at("A"), 5 * shipped.at("!A"));
  auto& nand = leaks[1];
  ASSERT_EQ(nand.states.size(), 8u);
  EXPECT_EQ(nand.states[6].when, "A&B&!C");
  ASSERT_TRUE(nand.cellLeakage);
  double sum = 0;
  for (auto& s : nand.states) sum += s.value.value();
  EXPECT_NEAR(*nand.cellLeakage, sum / 8, 1e-12);
  // All inputs high: the three parallel off pfets leak most (the kit's largest state too).
  for (auto& s : nand.states) EXPECT_LE(*s.value, *nand.states[7].value) << s.when;
  if (!std::getenv("WUDEL_KEEP_TEST_DIRS")) fs::remove_all(dir);
}

// One deck for pin capacitance and leakage gives what the two decks of their own give: the
// leakage operating points after the edges see the same circuit and the same abstol.
TEST(PinCapAndLeakage, OneDeckMatchesTheSeparateDecks) {
  auto kit = test::kit();
  std::string dir = tempDir("statics");
  Engine engine(kit, dir + "/cache", dir + "/work", 2);
  auto header = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  Corner c{"tt", 25, 0.4};
  PinCapJob job{kNand3, c, {}, PinCapSetup{2.0, 0.0005}};
  auto both = measurePinCapAndLeakage(engine, kit, netlist(), header, {job});
  auto caps = measurePinCapacitance(engine, kit, netlist(), header, {job});
  auto leaks = measureLeakage(engine, kit, netlist(), header, {{kNand3, c}});
  ASSERT_EQ(both.size(), 1u);
  ASSERT_EQ(both[0].caps.size(), 3u);
  for (size_t i = 0; i < 3; ++i) {
    auto& a = both[0].caps[i];
    auto& b = caps[0][i];
    ASSERT_TRUE(a.rise && a.fall && b.rise && b.fall) << a.flag << b.flag;
    EXPECT_EQ(*a.rise, *b.rise) << a.pin;
    EXPECT_EQ(*a.fall, *b.fall) << a.pin;
  }
  ASSERT_EQ(both[0].leakage.states.size(), 8u);
  for (size_t k = 0; k < 8; ++k) {
    auto& a = both[0].leakage.states[k];
    auto& b = leaks[0].states[k];
    ASSERT_TRUE(a.value && b.value) << a.when << ": " << a.flag << b.flag;
    EXPECT_NEAR(*a.value / *b.value, 1.0, 1e-3) << a.when << ": " << *a.value << " vs " << *b.value;
  }
  if (!std::getenv("WUDEL_KEEP_TEST_DIRS")) fs::remove_all(dir);
}

// fa_1 has two outputs, so the floor deck picks per input which output its sweep reads: the first
// vector with the input low (000) flips SUM and not COUT for every input. The caller checks the
// deck picked what the 1.8 V levels give, so a wrong pick would leave no noise margin.
TEST(FunctionalFloor, OneDeckPicksTheSensitisingOutputOfATwoOutputCell) {
  auto kit = test::kit();
  std::string dir = tempDir("floorfa");
  Engine engine(kit, dir + "/cache", dir + "/work", 2);
  auto floors = findFloors(engine, kit, netlist(), {"sky130_fd_sc_hd__fa_1"}, {"tt"}, {25.0}, {1.8, 0.5});
  EXPECT_EQ(engine.stats().ngspiceCalls, 1) << "levels and sweeps share one model load";
  ASSERT_EQ(floors.size(), 1u);
  const FloorResult& fa = floors[0];
  ASSERT_TRUE(fa.flag.empty()) << fa.flag;
  ASSERT_EQ(fa.pins.outputs.size(), 2u);
  size_t sum = fa.pins.outputs[0] == "SUM" ? 0 : 1;
  ASSERT_EQ(fa.pins.outputs[sum], "SUM");
  ASSERT_EQ(fa.sensitisingVector.size(), 3u);
  for (size_t j = 0; j < 3; ++j) {
    EXPECT_EQ(fa.sensitisingVector[j], 0) << fa.pins.inputs[j];
    int flipped = 1 << (2 - j);
    EXPECT_NE(fa.refOutputs[0][sum], fa.refOutputs[static_cast<size_t>(flipped)][sum]);
    EXPECT_EQ(fa.refOutputs[0][1 - sum], fa.refOutputs[static_cast<size_t>(flipped)][1 - sum]);
  }
  for (double v : {1.8, 0.5}) {
    auto* c = checkAt(fa, v);
    ASSERT_TRUE(c && c->noiseMargin) << v << " V: " << (c ? c->why : "no check");
    EXPECT_GT(*c->noiseMargin, 0.0) << v;
  }
  if (!std::getenv("WUDEL_KEEP_TEST_DIRS")) fs::remove_all(dir);
}
