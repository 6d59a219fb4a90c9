// Delay-equivalent pin capacitance (src/wudel/char/EffectiveCapacitance.h), judged on a circuit of
// this test's own: a driver driving four real gates against the same driver with four times the
// measured capacitance lumped, delays within 2 %; and the same check failing on a wrong capacitance.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "TestPaths.h"
#include "TestRig.h"
#include "wudel/char/CellArcs.h"
#include "wudel/char/EffectiveCapacitance.h"
#include "wudel/char/IndexGrid.h"
#include "wudel/char/PinCapacitance.h"
#include "wudel/config/Config.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

const std::string kInv = "sky130_fd_sc_hd__inv_1";
const std::string kNand3 = "sky130_fd_sc_hd__nand3_2";

struct Rig : test::Rig {
  explicit Rig(const std::string& tag) : test::Rig("pincapeff-" + tag) {}
};

// The check circuit. Not pin_cap_eff.sp: the drivers' input here is a real edge (an ideal ramp
// through an inv_1 pre-driver, which also drives three inv_1 besides the drivers), every copy of the
// driver hangs on that one node, and the window, thresholds and measures are this deck's own.
// Node p: the driver with four real receivers (pin A, other inputs at the given levels), each
// receiver's output loaded by four inv_1. Nodes l<k>: the same driver with capacitor CAPS[k].
// The ramp rises at td: a falls, the driven nodes rise; it falls at th: they fall.
const char* kCheckDeck = R"(* pincap_eff_test: four real receivers against lumped capacitors
.lib {{COMBINED_LIB}} tt
.include {{CELL_NETLIST}}
.temp 25
.option {{OPTIONS}}
VDD vdd 0 {{VDD}}
VIN in 0 PWL(0 0 1 0)
xpre in 0 0 vdd vdd a sky130_fd_sc_hd__inv_1
xpl1 a 0 0 vdd vdd a1 sky130_fd_sc_hd__inv_1
xpl2 a 0 0 vdd vdd a2 sky130_fd_sc_hd__inv_1
xpl3 a 0 0 vdd vdd a3 sky130_fd_sc_hd__inv_1
xd a 0 0 vdd vdd p sky130_fd_sc_hd__inv_1
{{RECEIVERS}}
{{LUMPED}}
.control
* Bounded by count, never by seconds.
stop after {{MAX_TIMEPOINTS}}
let vdd = {{VDD}}
let vh = vdd/2
let ramp = {{RAMP}}
compose wave values 0 0 0 0 0 {{VDD}} 0 {{VDD}} 0 0
let th = {{T0}}
let td = 0
let tend = 0
let tsim = 0
let mx = 0
let n = 0
let ok = 0
let y = 0
let f = 0
let plo = 0
let phi = 0
let olo = 0
let ohi = 0
alter @vin[pwl] = [ 0 0 1 0 ]
op
let plo = v(p)
let olo = v(o0)
alter @vin[pwl] = [ 0 {{VDD}} 1 {{VDD}} ]
op
let phi = v(p)
let ohi = v(o0)
destroy all
while n < 16
  let td = th/100
  let tend = 2*th
  let tsim = 1.01*tend
  let mx = th/400/{{MAXSTEP_DIVISOR}}
  let wave[2] = td
  let wave[4] = td + ramp
  let wave[6] = th
  let wave[8] = th + ramp
  alter @vin[pwl] = wave
  tran $&mx $&tsim 0 $&mx
  let ok = 1
  let y = -1e30
  meas tran y find v(p) at=$&th
  if abs(y - phi) > 0.005*vdd
    let ok = 0
  end
  let y = -1e30
  meas tran y find v(o0) at=$&th
  if abs(y - ohi) > 0.005*vdd
    let ok = 0
  end
  let y = -1e30
  meas tran y find v(p) at=$&tend
  if abs(y - plo) > 0.005*vdd
    let ok = 0
  end
  let y = -1e30
  meas tran y find v(o0) at=$&tend
  if abs(y - olo) > 0.005*vdd
    let ok = 0
  end
  if ok = 1
    break
  end
  destroy all
  let th = 2*th
  let n = n + 1
end
if ok = 1
  let f = ramp
  meas tran y trig v(p) val={{V20}} rise=1 targ v(p) val={{V80}} rise=1
  if y < f
    let f = y
  end
  meas tran y trig v(p) val={{V80}} fall=1 td=$&th targ v(p) val={{V20}} fall=1 td=$&th
  if y < f
    let f = y
  end
  let f = f/40/{{MAXSTEP_DIVISOR}}
  destroy all
  tran $&f $&tsim 0 $&f
{{MEASURES}}
else
  echo "Error: check circuit not settled after 16 doublings"
end
.endc
.end
)";

struct Check {
  double realRise = 0, realFall = 0;
  std::vector<double> rise, fall;  // per lumped capacitor
};

// Runs the check circuit of `cell` (pin A, side inputs `side`) with lumped totals `caps` (farads).
Check runCheck(Rig& r, const std::string& cell, const std::map<std::string, bool>& side, double vdd, double slewNs,
               const std::vector<double>& caps) {
  const Subckt& sc = r.netlist.cell(cell);
  std::string receivers, lumped, measures;
  for (int j = 0; j < 4; ++j) {
    std::string line = "xr" + std::to_string(j), o = "o" + std::to_string(j);
    for (auto& port : sc.ports) {
      if (port == "VPWR" || port == "VPB") line += " vdd";
      else if (port == "VGND" || port == "VNB") line += " 0";
      else if (port == "A") line += " p";
      else if (side.count(port)) line += side.at(port) ? " vdd" : " 0";
      else line += " " + o;  // the output (one-output cells only here)
    }
    receivers += line + " " + cell + "\n";
    for (int m = 0; m < 4; ++m)
      receivers += "xo" + std::to_string(j) + "_" + std::to_string(m) + " " + o + " 0 0 vdd vdd z" + std::to_string(j) +
                   "_" + std::to_string(m) + " sky130_fd_sc_hd__inv_1\n";
  }
  std::vector<std::string> names;
  std::vector<std::string> nodes = {"p"};
  for (size_t k = 0; k < caps.size(); ++k) {
    std::string l = "l" + std::to_string(k);
    lumped += "xd" + std::to_string(k) + " a 0 0 vdd vdd " + l + " sky130_fd_sc_hd__inv_1\nc" + std::to_string(k) + " " +
              l + " 0 " + deckNumber(caps[k]) + "\n";
    nodes.push_back(l);
  }
  for (auto& n : nodes) {
    measures += "  meas tran dr_" + n + " trig v(a) val=$&vh fall=1 targ v(" + n + ") val=$&vh rise=1\n";
    measures += "  meas tran df_" + n + " trig v(a) val=$&vh rise=1 td=$&th targ v(" + n + ") val=$&vh fall=1 td=$&th\n";
    measures += "  echo \"@@ 0 dr_" + n + " $&dr_" + n + "\"\n  echo \"@@ 0 df_" + n + " $&df_" + n + "\"\n";
    names.push_back("dr_" + n);
    names.push_back("df_" + n);
  }
  double ramp = slewNs * r.header.timeScale / 0.6;
  DeckJob job;
  job.label = "pincap_eff_test check " + cell + " " + deckNumber(vdd);
  job.deck = DeckTemplate::fromText(kCheckDeck, "pincap_eff_check.sp");
  job.vars = {{"COMBINED_LIB", r.kit.combinedLib()},
              {"CELL_NETLIST", r.kit.cellNetlist()},
              {"VDD", deckNumber(vdd)},
              {"RAMP", deckNumber(ramp)},
              {"T0", deckNumber(4 * ramp)},
              {"V20", deckNumber(0.2 * vdd)},
              {"V80", deckNumber(0.8 * vdd)},
              {"RECEIVERS", receivers},
              {"LUMPED", lumped},
              {"MEASURES", measures}};
  job.points = 1;
  job.measures = names;
  DeckResult res = r.engine.run(job);
  EXPECT_TRUE(res.points.at(0).ok) << res.points.at(0).reason;
  Check c;
  if (!res.points.at(0).ok) return c;
  auto& v = res.points[0].values;
  c.realRise = v.at("dr_p");
  c.realFall = v.at("df_p");
  for (size_t k = 0; k < caps.size(); ++k) {
    c.rise.push_back(v.at("dr_l" + std::to_string(k)));
    c.fall.push_back(v.at("df_l" + std::to_string(k)));
  }
  return c;
}

}  // namespace

TEST(PinCapEff, DeckHoldsTheRealReceiversAndBoundsItsSearchByCount) {
  // No simulation: nand3_2's deck at 1.80 V. Each pin has its own driver, four receivers with the
  // other inputs at the arc's levels (high for a nand), four inv_1 on each receiver's output, and two
  // lumped copies; the search and the window are bounded by counts the deck names.
  Rig r("deck");
  auto arcs = cellArcs(r.netlist.cell(kNand3)).arcs;
  PinCapJob job{kNand3, Corner{"tt", 25, 1.8}, sideInputsFromArcs(arcs), PinCapSetup{0.1224745, 0.0005}};
  DeckJob d = effectiveCapacitanceDeck(r.kit, r.netlist, r.header, job);
  std::string text = r.engine.expand(d, 0);
  EXPECT_EQ(d.points, 6);
  EXPECT_NE(text.find("stop after " + std::to_string(kMaxTimePoints)), std::string::npos);
  EXPECT_NE(text.find("while step < 12"), std::string::npos);
  EXPECT_NE(text.find("while it < 32"), std::string::npos);
  EXPECT_NE(text.find("let reltol = 0.001"), std::string::npos);
  // pin A's receivers: A on p0, B and C high; pin C's: A and B high, C on p2
  EXPECT_NE(text.find("xr0_3 p0 vdd vdd 0 0 vdd vdd o0_3_y sky130_fd_sc_hd__nand3_2"), std::string::npos);
  EXPECT_NE(text.find("xr2_0 vdd vdd p2 0 0 vdd vdd o2_0_y sky130_fd_sc_hd__nand3_2"), std::string::npos);
  EXPECT_EQ(text.find("xr0_4 "), std::string::npos);
  EXPECT_NE(text.find("xl1_2_y_3 o1_2_y"), std::string::npos);
  EXPECT_NE(text.find("cr2 lr2 0"), std::string::npos);
  EXPECT_NE(text.find("cf2 lf2 0"), std::string::npos);
  // The driver's input: a ramp of the Liberty slew (0.1224745 ns between 20 and 80 %).
  EXPECT_NE(text.find("let ramp = " + deckNumber(0.1224745e-9 / 0.6)), std::string::npos);
  EXPECT_TRUE(d.filler);
  EffectiveCapSetup bad;
  bad.maxSteps = 0;
  EXPECT_THROW(effectiveCapacitanceDeck(r.kit, r.netlist, r.header, job, bad), Error);
}

TEST(PinCapEff, AFlaggedEdgeKeepsNoValue) {
  std::vector<PinCapacitance> caps(1);
  caps[0].pin = "A";
  caps[0].rise = 0.0023;
  caps[0].fall = 0.0020;
  EffectivePinCap e;
  e.cap.pin = "A";
  e.cap.fall = 0.0016;
  e.cap.flag = "rise: lumped delay not within 0.001 (max_steps)";
  applyEffectiveCapacitance(caps, {e});
  EXPECT_FALSE(caps[0].rise);
  ASSERT_TRUE(caps[0].fall);
  EXPECT_EQ(*caps[0].fall, 0.0016);
  EXPECT_NE(caps[0].flag.find("max_steps"), std::string::npos);
  EXPECT_FALSE(pinCapacitance(caps[0]));
  std::string rows = pinCapacitanceCsvRows("inv_1", "tt_025C_1v80", 0.12, {PinCapacitance{"A", 0.0023, 0.0020, ""}}, {e});
  EXPECT_NE(rows.find("tt_025C_1v80,inv_1,A,fall,0.002,0.0016,0.8,0.12,"), std::string::npos) << rows;
  EXPECT_NE(rows.find("tt_025C_1v80,inv_1,A,rise,0.0023,,,0.12,"), std::string::npos) << rows;
}

TEST(PinCapEff, FourTimesTheCapacitanceReproducesTheDelayOfFourRealGatesWithin2Percent) {
  // inv_1 A and nand3_2 A (B = C = 1) at 1.80 V and 0.35 V, tt, 25 C, at the slew char uses: the
  // middle of each corner's index (configs/ci.yaml, scaled by the measured fo4 delay ratio).
  Rig r("delay");
  Config cfg = loadConfig(std::string(WUDEL_SOURCE_DIR) + "/configs/ci.yaml");
  auto grids = cornerGrids(r.engine, r.kit, cfg);
  std::vector<PinCapJob> jobs;
  for (auto& cell : {kInv, kNand3})
    for (double vdd : {1.8, 0.35}) {
      Corner c{"tt", 25, vdd};
      const CornerGrid& g = grids.at(c.name());
      ASSERT_TRUE(g.flag.empty()) << g.flag;
      jobs.push_back({cell, c, sideInputsFromArcs(cellArcs(r.netlist.cell(cell)).arcs),
                      PinCapSetup{g.slews[g.slews.size() / 2], g.loads.front()}});
    }
  auto eff = measureEffectiveCapacitance(r.engine, r.kit, r.netlist, r.header, jobs);
  auto charge = measurePinCapacitance(r.engine, r.kit, r.netlist, r.header, jobs);
  for (size_t n = 0; n < jobs.size(); ++n) {
    const PinCapJob& j = jobs[n];
    const EffectivePinCap& e = eff[n].at(0);
    const PinCapacitance& q = charge[n].at(0);
    ASSERT_EQ(e.cap.pin, "A");
    ASSERT_TRUE(e.cap.rise && e.cap.fall) << e.cap.flag;
    ASSERT_TRUE(q.rise && q.fall) << q.flag;
    const double s = r.header.capScale;
    // Lumped totals: 4 x effective, 4 x 1.5 x effective, 4 x the charge value (rise, then fall).
    std::vector<double> caps = {4 * *e.cap.rise * s, 4 * *e.cap.fall * s, 6 * *e.cap.rise * s,
                                6 * *e.cap.fall * s, 4 * *q.rise * s,    4 * *q.fall * s};
    auto side = j.sides.at("A");
    Check c = runCheck(r, j.cell, side, j.corner.vdd, j.setup.slewNs, caps);
    ASSERT_EQ(c.rise.size(), caps.size());
    auto err = [](double lumped, double real) { return lumped / real - 1; };
    double effRise = err(c.rise[0], c.realRise), effFall = err(c.fall[1], c.realFall);
    double bigRise = err(c.rise[2], c.realRise), bigFall = err(c.fall[3], c.realFall);
    double oldRise = err(c.rise[4], c.realRise), oldFall = err(c.fall[5], c.realFall);
    std::printf("%s A %s: effective rise %.6g fall %.6g pF (charge %.6g / %.6g); real delay rise %.6g fall %.6g s; "
                "lumped error effective %+.2f %% / %+.2f %%, x1.5 %+.2f %% / %+.2f %%, charge %+.2f %% / %+.2f %%\n",
                j.cell.c_str(), j.corner.name().c_str(), *e.cap.rise, *e.cap.fall, *q.rise, *q.fall, c.realRise,
                c.realFall, 100 * effRise, 100 * effFall, 100 * bigRise, 100 * bigFall, 100 * oldRise, 100 * oldFall);
    const std::string at = j.cell + " " + j.corner.name();
    EXPECT_LE(std::fabs(effRise), 0.02) << at << " rise";
    EXPECT_LE(std::fabs(effFall), 0.02) << at << " fall";
    // The check can fail: 1.5 x the capacitance is caught on both edges everywhere ...
    EXPECT_GT(std::fabs(bigRise), 0.02) << at << " rise";
    EXPECT_GT(std::fabs(bigFall), 0.02) << at << " fall";
    // ... and so is the ideal-ramp charge value (PinCapacitance.h) at 1.80 V on both edges and at
    // 0.35 V on the rising one (at 0.35 V the falling charge value is within 0.1 % of the
    // delay-equivalent one: the check passes it, as it should).
    EXPECT_GT(std::fabs(oldRise), 0.02) << at << " rise, charge value";
    if (j.corner.vdd > 1) {
      EXPECT_GT(std::fabs(oldFall), 0.02) << at << " fall, charge value";
    }
  }
}
