// The driver-shaped input edges (input_waveform: driver): captured by templates/driver_waveform.sp,
// replayed by the NLDM decks, declared by the library. Each capture is checked against a deck of
// this test's own (its own circuit text and .meas lines), not the characteriser's.
#include <gtest/gtest.h>

#include "wudel/config/Spec.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include "TestPaths.h"
#include "TestRig.h"
#include "wudel/char/DriverWaveform.h"
#include "wudel/char/EffectiveCapacitance.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/char/SlewRamp.h"
#include "wudel/config/Config.h"
#include "wudel/mc/McArcs.h"
#include "wudel/mc/McRun.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LibertyDriverWaveform.h"
#include "wudel/liberty/LibertyWriter.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/Engine.h"
#include "wudel/spice/NgspiceProcess.h"
#include "wudel/spice/RetryPolicy.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

struct Rig : test::Rig {
  explicit Rig(const std::string& tag) : test::Rig("dw-" + tag, 3) {}
};

Corner corner(double vdd) {
  Corner c;
  c.process = "tt";
  c.tempC = 25;
  c.vdd = vdd;
  return c;
}

// Time at which `times` (per level of `levels`) reaches `fraction`, linear between levels.
double at(const std::vector<double>& levels, const std::vector<double>& times, double fraction) {
  for (size_t m = 1; m < levels.size(); ++m)
    if (fraction <= levels[m])
      return times[m - 1] + (fraction - levels[m - 1]) / (levels[m] - levels[m - 1]) * (times[m] - times[m - 1]);
  return times.back();
}

// Runs a deck this test wrote and returns its "@@ name value" lines.
std::map<std::string, double> runOwnDeck(const std::string& dir, const std::string& text) {
  fs::create_directories(dir);
  writeFileAtomic(dir + "/own.sp", text);
  auto r = runNgspice(dir, "own.sp");
  std::map<std::string, double> out;
  std::istringstream in(r.output);
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("@@ ", 0) != 0) continue;
    std::istringstream ls(line.substr(3));
    std::string k;
    double v = NAN;
    if (ls >> k >> v) out[k] = v;
  }
  return out;
}

}  // namespace

TEST(InputEdges, CrossingInterpolatesBetweenLevels) {
  InputEdges e;
  e.levels = {0, 0.5, 1};
  e.rise = {{0, 2, 6}};
  e.fall = {{0, 1, 2}};
  EXPECT_DOUBLE_EQ(e.crossing(0, true, 0.5), 2);
  EXPECT_DOUBLE_EQ(e.crossing(0, true, 0.75), 4);
  EXPECT_DOUBLE_EQ(e.crossing(0, false, 0.25), 0.5);
  EXPECT_DOUBLE_EQ(e.crossing(0, true, 1), 6);
}

TEST(DriverWaveform, LevelsAreWrittenFromZeroToOneAndSampledInsideTheSwing) {
  auto& m = driverLevelsMeasured();
  auto& w = driverLevelsWritten();
  ASSERT_EQ(m.size(), w.size());
  EXPECT_GT(m.front(), 0);
  EXPECT_LT(m.back(), 1);
  EXPECT_EQ(w.front(), 0);
  EXPECT_EQ(w.back(), 1);
  for (size_t i = 1; i + 1 < m.size(); ++i) EXPECT_EQ(m[i], w[i]);
  for (size_t i = 1; i < m.size(); ++i) EXPECT_GT(m[i], m[i - 1]);
}

// The test's own scaled inverter: inv_1's two transistors (W 0.65 / 1.0 um, L 0.15 um, as the kit's
// netlist has them) with the multiplier m on each, a subckt parameter: the same as m inv_1 in
// parallel, written without the characteriser's `alter @device[m]`.
const char* const kOwnScaledInverter =
    ".subckt own_inv a y vp m=1\n"
    "X0 0 a y 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={m}\n"
    "X1 vp a y vp sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m={m}\n"
    ".ends\n";

// At 1.80 V the largest index slew (1.5 ns) needs many receivers on the chain; each captured edge's
// 20-80 % time is the slew, larger slews never need fewer receivers, and the same chain written out
// by the test as its own deck (two inv_1, each node loaded by f own scaled receivers with four times f on their outputs)
// gives the same edge within 1 %.
TEST(DriverWaveform, CapturedEdgesHitTheSlewAndTheTestsOwnChainDeckGivesTheSameEdge) {
  Rig r("capture");
  const std::vector<double> slews = {0.01, 0.1224745, 1.5};
  const Corner c = corner(1.8);
  auto w = captureDriverWaveforms(r.engine, r.kit, r.header, {{c, slews}}).at(0);
  ASSERT_EQ(w.flag(), "");
  const auto& lev = driverLevelsWritten();
  double lastFanout[2] = {-1, -1};
  for (size_t i = 0; i < slews.size(); ++i)
    for (bool rising : {true, false}) {
      const DriverEdge& e = w.edge(slews[i], rising);
      SCOPED_TRACE(std::string(rising ? "rise " : "fall ") + std::to_string(slews[i]) + " f " +
                   std::to_string(e.fanout));
      if (e.reached) EXPECT_NEAR(e.measuredSlewS / (slews[i] * 1e-9), 1, 2 * kDriverSlewTolerance);
      else EXPECT_LT(e.scale, 1) << "an edge not reached is slower than the target and compressed";
      for (size_t m = 1; m < e.times.size(); ++m) EXPECT_GT(e.times[m], e.times[m - 1]);
      double t20 = at(lev, e.times, 0.2), t80 = at(lev, e.times, 0.8);
      EXPECT_NEAR((t80 - t20) / (slews[i] * 1e-9), 1, 1e-3);
      EXPECT_GE(e.fanout, lastFanout[rising]);
      lastFanout[rising] = e.fanout;
    }
  EXPECT_TRUE(w.edge(0.1224745, true).reached);
  EXPECT_GT(w.edge(1.5, true).fanout, 10) << "a 1.5 ns edge needs many receivers";

  // The 122 ps rising edge, rebuilt: ramp of that slew into two inv_1, each node loaded by the
  // reported f; own measurement of the pin's level crossings (the last rising one of each level).
  const DriverEdge& e = w.edge(0.1224745, true);
  const double ramp = fullSwingRamp(0.1224745, r.header, true) * 1e-9;
  std::ostringstream d;
  d << "* the test's own chain deck\n.lib " << r.kit.combinedLib() << " tt\n.include " << r.kit.cellNetlist()
    << "\n.temp 25\n" << kOwnScaledInverter << "VDD vdd 0 1.8\nVR vr 0 1.8\nVIN in 0 PWL(0 0 10p 0 "
    << deckNumber(10e-12 + ramp) << " 1.8)\n"
    << "XS1 in 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_1\nXS2 n1 0 0 vdd vdd pin sky130_fd_sc_hd__inv_1\n"
    << "XR1 n1 r1 vr own_inv m=" << deckNumber(e.fanout) << "\nXQ1 r1 q1 vr own_inv m=" << deckNumber(4 * e.fanout)
    << "\nXR2 pin r2 vr own_inv m=" << deckNumber(e.fanout) << "\nXQ2 r2 q2 vr own_inv m=" << deckNumber(4 * e.fanout)
    << "\n.control\nstop after 2000000\ntran 0.1p 3n 0 0.1p\n";
  for (double f : {0.1, 0.5, 0.9})
    d << "meas tran t" << int(f * 100) << " when v(pin)=" << deckNumber(1.8 * f) << " rise=LAST\necho \"@@ t"
      << int(f * 100) << " $&t" << int(f * 100) << "\"\n";
  d << ".endc\n.end\n";
  auto own = runOwnDeck(r.dir + "/own", d.str());
  ASSERT_EQ(own.size(), 3u);
  // Captured times are scaled to the exact slew: undo that to compare with the raw circuit.
  double span = own.at("t90") - own.at("t10");
  double captured = (at(lev, e.times, 0.9) - at(lev, e.times, 0.1)) / e.scale;
  EXPECT_NEAR(captured / span, 1, 0.01);
  double rise50 = (own.at("t50") - own.at("t10")) / span;
  double cap50 = (at(lev, e.times, 0.5) - at(lev, e.times, 0.1)) / (at(lev, e.times, 0.9) - at(lev, e.times, 0.1));
  EXPECT_NEAR(cap50, rise50, 0.01) << "the edge's shape, not only its length";
}

// The library says which edges its tables were measured with: driver edges by name on every input
// pin, read by OpenSTA without a word; the ramp group holds the kit's own numbers for the kit's slews.
TEST(DriverWaveform, LibraryDeclaresItsEdgesAndTheRampGroupIsTheKits) {
  auto h = readLibertyHeader(test::kit().shippedLiberty("tt_025C_1v80"));
  DriverWaveformTable ramp = rampWaveformTable({0.01, 1.5}, h);
  // sky130_fd_sc_hd__tt_025C_1v80.lib: "0.0000000000, 0.0083333333, 0.0166666670" for 0.01 ns.
  EXPECT_NEAR(ramp.times[0][1], 0.0083333333, 1e-9);
  EXPECT_NEAR(ramp.times[0][2], 0.016666667, 1e-9);
  EXPECT_NEAR(ramp.times[1][2], 2.5, 1e-9);

  DriverWaveforms w;
  w.corner = corner(1.8);
  w.slews = {0.01, 0.1};
  for (auto* list : {&w.rise, &w.fall})
    for (double s : w.slews) {
      DriverEdge e;
      for (double l : driverLevelsWritten()) e.times.push_back(s * 1e-9 / 0.6 * (l + l * l) / 2);
      list->push_back(e);
    }
  auto tables = driverWaveformTables(w, h);
  ASSERT_EQ(tables.size(), 2u);
  EXPECT_EQ(tables[0].name, driverWaveformName(true));
  EXPECT_EQ(tables[1].name, driverWaveformName(false));
  EXPECT_NEAR(tables[0].times[1].back(), 0.1 / 0.6, 1e-12) << "written in the library's time unit";

  CellData d;
  d.cell = "sky130_fd_sc_hd__inv_1";
  d.corner = w.corner;
  d.functions = {{"sky130_fd_sc_hd__inv_1", "Y", "!A"}};
  d.area = 3.75;
  d.pinCaps = {{"A", 0.0023, 0.0024, ""}};
  d.driverWaveforms = tables;
  d.driverWaveformRise = driverWaveformName(true);
  d.driverWaveformFall = driverWaveformName(false);
  std::string text = writeLibrary(h, w.corner, {d}, "wudel_dw_test");
  EXPECT_NE(text.find("driver_waveform_rise : \"wudel_driver_rise\""), std::string::npos);
  EXPECT_NE(text.find("variable_2 : \"normalized_voltage\""), std::string::npos);
  std::string dir = test::freshDir("dw-lib");
  writeFileAtomic(dir + "/t.lib", text);
  writeFileAtomic(dir + "/r.tcl", "read_liberty " + dir + "/t.lib\nputs \"@@ read\"\n");
  std::string out;
  {
    std::string cmd = "sta -no_init -no_splash -exit " + dir + "/r.tcl 2>&1";
    FILE* p = popen(cmd.c_str(), "r");
    ASSERT_NE(p, nullptr);
    char buf[512];
    while (fgets(buf, sizeof buf, p)) out += buf;
    pclose(p);
  }
  EXPECT_NE(out.find("@@ read"), std::string::npos) << out;
  EXPECT_EQ(out.find("Warning"), std::string::npos) << out;
  EXPECT_EQ(out.find("Error"), std::string::npos) << out;

  // Read back as the path gates read it: the pin's names, the groups, a slew between index points.
  EXPECT_EQ(pinDriverWaveform(dir + "/t.lib", d.cell, "A", true), "wudel_driver_rise");
  EXPECT_EQ(pinDriverWaveform(dir + "/t.lib", d.cell, "A", false), "wudel_driver_fall");
  auto back = readDriverWaveforms(dir + "/t.lib");
  ASSERT_EQ(back.size(), 2u);
  EXPECT_EQ(back[0].levels, driverLevelsWritten());
  auto mid = waveformTimesAt(back[0], 0.055);
  for (size_t m = 0; m < mid.size(); ++m)
    EXPECT_NEAR(mid[m], (back[0].times[0][m] + back[0].times[1][m]) / 2, 1e-6 * (1 + mid[m]));
  fs::remove_all(dir);
}

// An NLDM point in driver mode is timed from the pin's own 50 % crossing of the replayed edge: a
// deck of this test's own, replaying the same edge by PWL, gives the same delay within 1 %. At 0.35 V
// the driver's edge makes inv_1 measurably slower than the ramp of the same slew.
TEST(NldmDriver, DelayFromThePinsCrossingMatchesAnOwnReplayAndDiffersFromTheRamp) {
  Rig r("nldm");
  const Arc a = test::inv1Arc();
  const Corner c = corner(0.35);
  const double slew = 60000, load = 0.0095;  // ns, pF: a mid-grid point at 0.35 V
  NldmRequest driver{a, c, {slew}, {load}};
  std::vector<NldmRequest> req = {driver};
  attachDriverEdges(r.engine, r.kit, r.header, req, 1);
  NldmRequest ramp{a, c, {slew}, {load}};
  req.push_back(ramp);
  auto t = characteriseNldm(r.engine, r.kit, r.netlist, r.header, req, "test");
  ASSERT_TRUE(t[0].tables.at("cell_fall").values[0][0].value) << t[0].tables.at("cell_fall").values[0][0].flag;
  ASSERT_TRUE(t[1].tables.at("cell_fall").values[0][0].value);
  double dDriver = *t[0].tables.at("cell_fall").values[0][0].value;
  double dRamp = *t[1].tables.at("cell_fall").values[0][0].value;
  EXPECT_GT(dDriver / dRamp, 1.03) << "driver " << dDriver << " ns, ramp " << dRamp << " ns";

  // Own replay of the rising input edge.
  const InputEdges& e = *req[0].edges;
  std::ostringstream d;
  d << "* replay of the test\n.lib " << r.kit.combinedLib() << " tt\n.include " << r.kit.cellNetlist()
    << "\n.temp 25\nVDD vdd 0 0.35\nVIN a 0 PWL(0 0";
  const double t0 = 1e-6;
  for (size_t m = 0; m < e.levels.size(); ++m) d << " " << deckNumber(t0 + e.rise[0][m]) << " " << deckNumber(0.35 * e.levels[m]);
  d << ")\nX1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\nCL y 0 " << deckNumber(load * 1e-12) << "\n.control\n"
    << "stop after 2000000\ntran 1n 3m 0 20n\nmeas tran ta when v(a)=0.175 rise=1\nmeas tran ty when v(y)=0.175 fall=1\n"
    << "echo \"@@ ta $&ta\"\necho \"@@ ty $&ty\"\n.endc\n.end\n";
  auto own = runOwnDeck(r.dir + "/own", d.str());
  ASSERT_EQ(own.size(), 2u);
  double replay = (own.at("ty") - own.at("ta")) / 1e-9;
  EXPECT_NEAR(dDriver / replay, 1, 0.01) << "table " << dDriver << " ns, replay " << replay << " ns";
}

// The load of a driver-mode table point is real receiving gates: a deck of this test's own (the same
// replayed edge, receivers written as the test's own scaled inverters, m = load / the unit, the
// engine's first simulator options) gives the point's delay and transition within 1 %; the unit is
// inv_1 A's delay-equivalent capacitance. At 0.35 V the rising output into real gates is slower to
// its rail than into the capacitor of the same delay-equivalent value (the receivers' late Miller
// charge): its transition is >= 10 % longer.
TEST(NldmReceivers, TablePointIntoRealGatesMatchesAnOwnDeckAndIsSlowerThanTheCapacitor) {
  Rig r("receivers");
  const Arc a = test::inv1Arc();
  const Corner c = corner(0.35);
  const std::vector<double> gridSlews = {5644.779, 69134.15, 846716.9}, gridLoads = {0.0005, 0.009520618, 0.1812843};
  const double slew = 60000, load = 0.0095;  // ns, pF: about eight inv_1 pins
  std::vector<NldmRequest> req = {{a, c, {slew}, {load}}};
  attachDriverEdges(r.engine, r.kit, r.header, req, 1);
  attachReceiverLoads(r.engine, r.kit, r.netlist, r.header, req, 1, {{c.name(), receiverUnitJob(c, gridSlews, gridLoads)}});
  ASSERT_TRUE(req[0].receivers);
  auto eff = measureEffectiveCapacitance(r.engine, r.kit, r.netlist, r.header,
                                         {PinCapJob{a.cell, c, {}, {gridSlews[1], gridLoads[0]}}});
  EXPECT_DOUBLE_EQ(req[0].receivers->unitRiseF, *eff.at(0).at(0).cap.rise * 1e-12);
  EXPECT_DOUBLE_EQ(req[0].receivers->unitFallF, *eff.at(0).at(0).cap.fall * 1e-12);
  NldmRequest capacitor = req[0];
  capacitor.receivers.reset();
  req.push_back(capacitor);
  auto t = characteriseNldm(r.engine, r.kit, r.netlist, r.header, req, "test");
  for (auto& x : t)
    for (const char* q : {"cell_rise", "rise_transition"})
      ASSERT_TRUE(x.tables.at(q).values[0][0].value) << x.tables.at(q).values[0][0].flag;
  const double dGates = *t[0].tables.at("cell_rise").values[0][0].value;
  const double sGates = *t[0].tables.at("rise_transition").values[0][0].value;
  const double sCap = *t[1].tables.at("rise_transition").values[0][0].value;
  EXPECT_GT(sGates / sCap, 1.10) << "gates " << sGates << " ns, capacitor " << sCap << " ns";

  // Own deck: the falling input edge replayed, the output rises, so the receivers' pins rise.
  const InputEdges& e = *req[0].edges;
  const double m = load * 1e-12 / req[0].receivers->unitRiseF;
  std::ostringstream d;
  d << "* receivers of the test\n.lib " << r.kit.combinedLib() << " tt\n.include " << r.kit.cellNetlist()
    << "\n.temp 25\n.option " << retryLadder().front().options << "\n" << kOwnScaledInverter
    << "VDD vdd 0 0.35\nVR vr 0 0.35\nVIN a 0 PWL(0 0.35";
  const double t0 = 1e-6;
  for (size_t k = 0; k < e.levels.size(); ++k)
    d << " " << deckNumber(t0 + e.fall[0][k]) << " " << deckNumber(0.35 * (1 - e.levels[k]));
  d << ")\nX1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\nXR y ry vr own_inv m=" << deckNumber(m)
    << "\nXQ ry qy vr own_inv m=" << deckNumber(4 * m) << "\n.control\nstop after 2000000\ntran 1n 3m 0 20n\n"
    << "meas tran ta when v(a)=0.175 fall=1\nmeas tran ty when v(y)=0.175 rise=1\n"
    << "meas tran tl when v(y)=" << deckNumber(0.35 * r.header.slewLowerPctRise / 100) << " rise=1\n"
    << "meas tran th when v(y)=" << deckNumber(0.35 * r.header.slewUpperPctRise / 100) << " rise=1\n"
    << "echo \"@@ ta $&ta\"\necho \"@@ ty $&ty\"\necho \"@@ th $&th\"\necho \"@@ tl $&tl\"\n.endc\n.end\n";
  auto own = runOwnDeck(r.dir + "/own", d.str());
  ASSERT_EQ(own.size(), 4u);
  double delay = (own.at("ty") - own.at("ta")) / 1e-9;
  double transition = (own.at("th") - own.at("tl")) / r.header.slewDerate / 1e-9;
  EXPECT_NEAR(dGates / delay, 1, 0.01) << "table " << dGates << " ns, own " << delay << " ns";
  EXPECT_NEAR(sGates / transition, 1, 0.01) << "table " << sGates << " ns, own " << transition << " ns";
}

// The Monte Carlo's nominal sample is the NLDM deck (the same edges, receiving gates, window and
// measurements): at a grid point of inv_1 it equals the driver-mode table within the spec's
// lvf_nominal, and so does the nominal on the samples' longer window, the mean shift's reference.
TEST(McDriver, NominalSampleMatchesTheDriverModeTable) {
  Rig r("mc");
  const Arc a = test::inv1Arc();
  const Corner c = corner(1.8);
  const double slew = 0.1224745, load = 0.009520618;
  std::vector<NldmRequest> req = {{a, c, {slew}, {load}}};
  attachDriverEdges(r.engine, r.kit, r.header, req, 1);
  attachReceiverLoads(r.engine, r.kit, r.netlist, r.header, req, 1, receiverUnitJobs(req, 1));
  auto t = characteriseNldm(r.engine, r.kit, r.netlist, r.header, req, "test");
  const Subckt& cell = r.netlist.cell(a.cell);
  McGrid grid{{slew}, {load}};
  auto run = runMcCell(r.engine, r.kit, r.netlist, r.header, cell, c, mcArcs(cell), grid, 1, 7, req[0].edges, req[0].receivers);
  ASSERT_TRUE(run.nldmNominal.at(0).ok) << run.nldmNominal.at(0).reason;
  for (const char* q : {"cell_fall", "cell_rise", "rise_transition", "fall_transition"}) {
    ASSERT_TRUE(t[0].tables.at(q).values[0][0].value);
    double table = *t[0].tables.at(q).values[0][0].value;
    for (auto* nominal : {&run.nldmNominal, &run.nominal}) {
      double mc = nominal->at(0).values.at(q) / 1e-9;
      EXPECT_NEAR(mc / table, 1, spec().bounds.lvfNominal) << q << ": MC nominal " << mc << " ns, NLDM " << table << " ns";
    }
  }
}

TEST(ConfigInputWaveform, DriverByDefaultRampOnRequestAnythingElseRejected) {
  const std::string base = "cells: [inv_1]\nprocesses: [tt]\nvdd: [1.8]\ntemperatures: [25]\nslews: [0.01, 0.1]\n"
                           "loads: [0.001, 0.01]\n";
  EXPECT_EQ(parseConfig(base, "t").inputWaveform, "driver");
  EXPECT_EQ(parseConfig(base + "input_waveform: ramp\n", "t").inputWaveform, "ramp");
  try {
    parseConfig(base + "input_waveform: sine\n", "t");
    FAIL() << "sine accepted";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("input_waveform"), std::string::npos) << e.what();
  }
}
