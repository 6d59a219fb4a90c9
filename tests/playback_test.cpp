// The device laws played back in ngspice (src/wudel/playback/) and their gate in wudel verify
// (src/wudel/verify/PlaybackGate.h).
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <regex>
#include <sstream>

#include "TestRig.h"
#include "wudel/config/Spec.h"
#include "wudel/playback/DeviceLaw.h"
#include "wudel/playback/PlaybackRun.h"
#include "wudel/playback/PlayedCell.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/DeckTemplate.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/report/PlaybackSection.h"
#include "wudel/report/Plots.h"
#include "wudel/verify/PlaybackGate.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

// nfet_01v8 w=0.65 l=0.15, tt, 25 C, as `wudel device` fitted it on this kit (device/fits.csv,
// configs/ci.yaml's device step at e195223).
DeviceFits nfetFits() {
  DeviceFits f;
  f.shockley = {0.000492994, 0.578189};
  f.alphaPower = {0.000301017, 0.570956, 1.76776, 0.644797, 1.8};
  f.subthreshold = SubthresholdParams{0.00110201, 0.73881, 1.5235, 0.0425975, 0.65 / 0.15, 25};
  return f;
}

Transistor nfet() {
  Transistor t;
  t.name = "XN";
  t.drain = "dn";
  t.gate = "gn";
  t.source = "0";
  t.model = "sky130_fd_pr__nfet_01v8";
  t.wUm = 0.65;
  t.lUm = 0.15;
  return t;
}

struct Bias {
  double vgs, vds;
};

// Subthreshold, near and above threshold, linear and saturated, and drain and source swapped.
const std::vector<Bias> kBiases = {{0.20, 0.30}, {0.35, 0.10}, {0.60, 0.60}, {0.80, 0.05}, {0.90, 0.90},
                                   {1.20, 0.20}, {1.80, 0.40}, {1.80, 1.80}, {1.00, -0.30}, {0.45, -0.45}};

// The worst |ngspice / formula - 1| of the law's device (text `lawText`, nfet and its pfet mirror)
// over kBiases at 25 C, the formula being lawDeviceCurrent; with Vds < 0 the terminals swap.
double worstDeviceMismatch(test::Rig& rig, DelayModel law, const std::string& lawText) {
  DeviceFits f = nfetFits();
  std::string inst = lawInstance(law, nfet(), f, 0.65, 0.15);
  inst = inst.substr(inst.find("law_"));  // the template names the instance and its nodes
  std::string instP = std::regex_replace(inst, std::regex("pol=1"), "pol=-1");
  std::vector<double> vgs, vds, forward;
  for (auto& b : kBiases) vgs.push_back(b.vgs), vds.push_back(std::fabs(b.vds)), forward.push_back(b.vds >= 0);
  DeckJob job;
  job.label = "law iv " + delayModelName(law);
  job.deck = DeckTemplate::load("playback/law_iv.sp");
  job.vars = {{"LAW", lawText}, {"TEMP", "25"}, {"INSTANCE_N", inst}, {"INSTANCE_P", instP},
              {"VGS", deckNumbers(vgs)}, {"VDS", deckNumbers(vds)}, {"FORWARD", deckNumbers(forward)}};
  job.points = static_cast<int>(kBiases.size());
  job.measures = {"id_n", "id_p"};
  auto r = rig.engine.run(job);
  double worst = 0;
  for (size_t i = 0; i < kBiases.size(); ++i) {
    EXPECT_TRUE(r.points.at(i).ok) << r.points.at(i).reason;
    if (!r.points.at(i).ok) return INFINITY;
    auto [g, d] = kBiases[i];
    double want = d >= 0 ? lawDeviceCurrent(law, f, g, d, 25) : -lawDeviceCurrent(law, f, g - d, -d, 25);
    for (const char* q : {"id_n", "id_p"}) {
      double got = r.points[i].values.at(q);
      worst = std::max(worst, std::fabs(got / want - 1));
    }
  }
  return worst;
}

}  // namespace

// Each law's device in ngspice carries the law's own current (the formula of DeviceModels.h with
// the completions the device states), in both polarities and with drain and source swapped.
TEST(Playback, LawDevicesInNgspiceCarryTheFittedLaws) {
  test::Rig rig("playback-iv");
  for (DelayModel law : playedLaws()) {
    double worst = worstDeviceMismatch(rig, law, lawSubckt(law));
    EXPECT_LT(worst, 1e-4) << delayModelName(law);
  }
}

// The thermal voltage from degrees Celsius in the subthreshold device (the planted fault's bug,
// tests/faults/celsius_thermal_voltage_playback.patch): the device no longer carries the law.
TEST(Playback, CelsiusThermalVoltageInTheDeviceIsNotTheLaw) {
  test::Rig rig("playback-celsius");
  std::string text = lawSubckt(DelayModel::Subthreshold);
  ASSERT_NE(text.find("(temper + 273.15)"), std::string::npos);
  text = std::regex_replace(text, std::regex("\\(temper \\+ 273\\.15\\)"), "(temper)");
  EXPECT_GT(worstDeviceMismatch(rig, DelayModel::Subthreshold, text), 0.5);
}

TEST(Playback, PlayedCellReplacesOneNetworkWithTheLaw) {
  auto kit = test::kit();
  auto netlist = CellNetlist::readFile(kit.cellNetlist());
  const Subckt& inv = netlist.cell("sky130_fd_sc_hd__inv_1");
  DeviceResult d;
  d.ok = true;
  d.sweep.model = "sky130_fd_pr__nfet_01v8";
  d.sweep.wUm = 0.65;
  d.sweep.lUm = 0.15;
  d.fits = nfetFits();
  auto p = playedCell(inv, DelayModel::Shockley, true, [&](const Transistor&) -> const DeviceResult& { return d; });
  EXPECT_EQ(p.cell.name, "law_shockley_nfet_inv_1");
  EXPECT_EQ(p.cell.ports, inv.ports);
  EXPECT_NE(p.text.find(".subckt law_shockley d g s"), std::string::npos);
  EXPECT_NE(p.text.find(".subckt law_shockley_nfet_inv_1 A VGND VNB VPB VPWR Y"), std::string::npos);
  EXPECT_NE(p.text.find("X0 VGND A Y law_shockley pol=1 k=0.000492994 vth=0.578189 gleak=1e-15"), std::string::npos)
      << p.text;
  EXPECT_NE(p.text.find("X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt"), std::string::npos) << "the pfet stays the kit's";
  EXPECT_EQ(p.text.find("sky130_fd_pr__nfet_01v8 w="), std::string::npos) << "no kit nfet left";
  // A transistor twice as wide carries twice the law's current.
  Transistor wide = nfet();
  wide.wUm = 1.3;
  EXPECT_NE(lawInstance(DelayModel::AlphaPower, wide, d.fits, 0.65, 0.15).find("id0=0.000602034"), std::string::npos);
  d.ok = false;
  d.reason = "fit did not converge";
  EXPECT_THROW(playedCell(inv, DelayModel::Shockley, true, [&](const Transistor&) -> const DeviceResult& { return d; }),
               Error);
}

TEST(Playback, PlayedWhereTheLawHasCurrentAndTheSubthresholdLawBelowSuperthreshold) {
  EdgeDevice dev;
  dev.vthRegion = 0.74;
  dev.vthShockley = 0.578;
  dev.vthAlpha = 0.645;
  dev.alpha = 1.77;
  dev.sub = nfetFits().subthreshold;
  const std::vector<double> grid = {1.80, 1.00, 0.95, 0.85, 0.60, 0.30};
  EXPECT_EQ(playedVdds(DelayModel::Shockley, dev, grid, 25), (std::vector<double>{1.80, 1.00, 0.95, 0.85, 0.60}));
  EXPECT_EQ(playedVdds(DelayModel::AlphaPower, dev, grid, 25), (std::vector<double>{1.80, 1.00, 0.95, 0.85}));
  EXPECT_EQ(playedVdds(DelayModel::Subthreshold, dev, grid, 25), (std::vector<double>{0.85, 0.60, 0.30}));
  // The reference VDD alone (the planted faults' grid for the alpha-power law) is not played.
  EXPECT_TRUE(playedVdds(DelayModel::AlphaPower, dev, {1.80, 0.60, 0.30}, 25).empty());
}

// The played-back prediction is calibrated as the formula is: kit(Vref) played(V) / played(Vref).
TEST(Playback, CalibratedAtTheFormulasReferenceVdd) {
  ChainOutcome kit;
  kit.spec.name = "inv_1";
  kit.spec.arc.cell = "sky130_fd_sc_hd__inv_1";
  for (auto [v, t] : std::vector<std::pair<double, double>>{{0.60, 4e-8}, {0.45, 4e-7}, {0.30, 8e-6}})
    kit.points.push_back(ChainPoint{v, true, t, 2 * t, 0, ""});
  EdgeDevice dev;
  dev.vthRegion = 0.74;
  std::vector<double> vdds = {0.60, 0.45, 0.30};
  std::vector<ChainPoint> played = {{0.60, true, 1e-8, 0, 0, ""}, {0.45, true, 2e-7, 0, 0, ""}, {0.30, true, 4e-6, 0, 0, ""}};
  auto pts = playbackPoints(DelayModel::Subthreshold, "fall", kit, dev, vdds, played);
  ASSERT_EQ(pts.size(), 3u);
  EXPECT_TRUE(pts[2].calibration);
  EXPECT_DOUBLE_EQ(pts[2].referenceVdd, 0.30);
  EXPECT_DOUBLE_EQ(*pts[0].predicted, 8e-6 * 1e-8 / 4e-6);
  EXPECT_DOUBLE_EQ(*pts[0].error(), (2e-8 - 4e-8) / 4e-8);
  EXPECT_DOUBLE_EQ(*pts[1].error(), 0.0);
  EXPECT_EQ(pts[0].region, "sub");
  // The played-back reference flagged: no prediction anywhere, and the reason says why.
  played[2].ok = false;
  played[2].reason = "meas tphl failed";
  pts = playbackPoints(DelayModel::Subthreshold, "fall", kit, dev, vdds, played);
  for (auto& p : pts) EXPECT_FALSE(p.predicted.has_value());
  EXPECT_NE(pts[0].reason.find("reference point flagged: meas tphl failed"), std::string::npos) << pts[0].reason;
}

// The gate's decision, just inside and just past each bound.
TEST(JustPast, PlaybackDelayFactorAndSignFloor) {
  const double b = spec().playback.delayFactor, z = spec().playback.signFloor;
  // Predictions a factor 1 + b apart, either way, pass; a hair more fails.
  EXPECT_TRUE(judgePlayback(0.0, b * 0.999).pass);
  EXPECT_FALSE(judgePlayback(0.0, b * 1.001).pass);
  EXPECT_TRUE(judgePlayback(b * 0.999, 0.0).pass);
  EXPECT_FALSE(judgePlayback(b * 1.001, 0.0).pass);
  // Opposite signs just below the floor are near zero: passes; just past it on both: fails.
  EXPECT_TRUE(judgePlayback(z * 0.99, -z * 0.99).pass);
  auto j = judgePlayback(z * 1.01, -z * 1.01);
  EXPECT_TRUE(j.signDiffers);
  EXPECT_FALSE(j.pass);
  EXPECT_TRUE(judgePlayback(-z * 1.01, -z * 1.01 * 1.1).pass);
  // A value on one side only diverges; none on either is no divergence.
  EXPECT_FALSE(judgePlayback(0.1, std::nullopt).pass);
  EXPECT_FALSE(judgePlayback(std::nullopt, 0.1).pass);
  EXPECT_TRUE(judgePlayback(std::nullopt, std::nullopt).pass);
  // Rows: a worst factor just past the bound fails its row.
  auto rows = playbackRows({[&] {
    auto x = judgePlayback(0.0, b * 1.001);
    x.law = "subthreshold", x.edge = "fall", x.region = "sub";
    return x;
  }()});
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_EQ(rows[0].name, "playback_subthreshold_fall_sub_worst_delay_factor");
  EXPECT_FALSE(rows[0].pass);
  EXPECT_EQ(rows[0].bound, b);
  EXPECT_TRUE(rows[1].pass);
  EXPECT_TRUE(rows[2].pass);
}

namespace {

// A comparison and a playback of each law and edge at four VDDs, and each law's two devices at
// one bias each (played current `device` A against the law's 1.1e-9 A); `played` are the played-back
// errors of subthreshold fall at 0.60, 0.45, 0.35 (the formula's: +0.10, -0.20, +0.30), 0.30 V
// being the calibration.
void writeCase(const std::string& dir, const std::vector<std::string>& played, const std::string& device = "1.1e-9") {
  std::ostringstream iv;
  iv << "law,device,w_um,region,vgs_v,vds_v,transistor_a,formula_a,played_a,played_mirror_a,formula_error,error,reason\n";
  for (const char* law : {"shockley", "alpha_power", "subthreshold"})
    for (const char* d : {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}) {
      bool planted = std::string(law) == "subthreshold" && std::string(d) == "sky130_fd_pr__nfet_01v8";
      iv << law << "," << d << ",1,sub,0.5,1.8,1e-9,1.1e-9," << (planted ? device : "1.1e-9") << ",1.1e-9,0.1,0.1,\n";
    }
  fs::create_directories(dir);
  writeFileAtomic(dir + "/playback_iv.csv", iv.str());
  fs::create_directories(dir);
  std::ostringstream f, p;
  f << "chain,cell,arc,corner,perturbation,vdd,edge,region,measured_s,model,reference_vdd,calibration,predicted_s,rel_error,reason\n";
  p << "law,cell,chain,corner,edge,vdd,region,reference_vdd,calibration,transistor_delay_s,played_delay_s,played_predicted_s,error,reason\n";
  const std::vector<std::string> vdd = {"0.6", "0.45", "0.35", "0.3"}, fe = {"0.1", "-0.2", "0.3", "0"};
  for (size_t i = 0; i < vdd.size(); ++i) {
    std::string cal = i == 3 ? "true" : "false";
    for (const char* law : {"shockley", "alpha_power", "subthreshold"})
      for (const char* edge : {"fall", "rise"}) {
        bool planted = std::string(law) == "subthreshold" && std::string(edge) == "fall";
        f << "inv_1,sky130_fd_sc_hd__inv_1,A->Y,tt_025C_" << vdd[i] << ",," << vdd[i] << "," << edge << ",sub,1e-6," << law
          << ",0.3," << cal << ",1e-6," << fe[i] << ",\n";
        p << law << ",sky130_fd_sc_hd__inv_1,inv_1,tt_025C_" << vdd[i] << "," << edge << "," << vdd[i] << ",sub,0.3," << cal
          << ",1e-6,1e-7,1e-6," << (planted && i < 3 ? played[i] : fe[i]) << ",\n";
      }
    // the comparison's other models and perturbations are not read
    f << "inv_1,sky130_fd_sc_hd__inv_1,A->Y,tt,vdd+50mV," << vdd[i] << ",fall,sub,1e-6,subthreshold,0.3,false,1e-6,5,\n";
  }
  writeFileAtomic(dir + "/points.csv", f.str());
  writeFileAtomic(dir + "/playback.csv", p.str());
}

}  // namespace

// One point of many past the bound fails its law, edge and region, and verify/playback.csv names it.
TEST(OneOfMany, OnePlayedBackPointJustPastTheBoundIsTheOneNamed) {
  const std::string dir = test::freshDir("playback-one");
  const double b = spec().playback.delayFactor;
  // 0.45 V: formula -0.20, played back a factor 1 + b * 1.001 faster (the same sign).
  const std::string slow = deckNumber(0.8 / (1 + b * 1.001) - 1);
  writeCase(dir, {"0.1", slow, "0.3"});
  std::vector<PlaybackJudgement> judged;
  std::string why;
  auto rows = playbackGateRows(dir, judged, why);
  EXPECT_EQ(why, "");
  ASSERT_EQ(judged.size(), 24u) << "three points of each law and edge, the calibration left out, and 6 device points";
  int failing = 0;
  for (auto& r : rows) {
    if (r.pass) continue;
    ++failing;
    EXPECT_EQ(r.name, "playback_subthreshold_fall_sub_worst_delay_factor");
  }
  EXPECT_EQ(failing, 1);
  std::string csv = playbackJudgementsCsv(judged);
  EXPECT_NE(csv.find("subthreshold,fall,sub,0.45,-0.2," + slow.substr(0, 6)), std::string::npos) << csv;
  EXPECT_EQ(std::count(csv.begin(), csv.end(), '\n') - 1, 24);
  // Just inside: every row passes.
  writeCase(dir, {"0.1", deckNumber(0.8 / (1 + b * 0.999) - 1), "0.3"});
  rows = playbackGateRows(dir, judged, why);
  for (auto& r : rows) EXPECT_TRUE(r.pass) << r.name;
  // A played-back point with no delay where the formula has one: its points_without_value row fails.
  writeCase(dir, {"0.1", "", "0.3"});
  rows = playbackGateRows(dir, judged, why);
  for (auto& r : rows) EXPECT_EQ(r.pass, r.name != "playback_subthreshold_fall_sub_points_without_value") << r.name;
}

// A device whose current is its law's to just inside the current bound passes; just past it, in
// either direction, fails its law, device and region, and only that row.
TEST(OneOfMany, OneDeviceCurrentJustPastTheBoundIsTheOneNamed) {
  const std::string dir = test::freshDir("playback-device");
  const double c = spec().playback.currentFactor;
  std::vector<PlaybackJudgement> judged;
  std::string why;
  for (double k : {1 + c * 0.99, 1 / (1 + c * 0.99)}) {
    writeCase(dir, {"0.1", "-0.2", "0.3"}, deckNumber(1.1e-9 * k));
    for (auto& r : playbackGateRows(dir, judged, why)) EXPECT_TRUE(r.pass) << r.name;
  }
  for (double k : {1 + c * 1.01, 1 / (1 + c * 1.01)}) {
    writeCase(dir, {"0.1", "-0.2", "0.3"}, deckNumber(1.1e-9 * k));
    int failing = 0;
    for (auto& r : playbackGateRows(dir, judged, why)) {
      if (r.pass) continue;
      ++failing;
      EXPECT_EQ(r.name, "playback_subthreshold_nfet_01v8_iv_sub_worst_current_factor");
      EXPECT_EQ(r.bound, c);
    }
    EXPECT_EQ(failing, 1);
  }
  // The thermal voltage from Celsius leaves a subthreshold device e^100 and more off its law.
  writeCase(dir, {"0.1", "-0.2", "0.3"}, "1e-60");
  bool seen = false;
  for (auto& r : playbackGateRows(dir, judged, why))
    if (r.name == "playback_subthreshold_nfet_01v8_iv_sub_worst_current_factor") {
      seen = true;
      EXPECT_GT(r.figure, 1e40);
    }
  EXPECT_TRUE(seen);
  // A current so far off that the factor is past any double: a failing row, not a crash or a pass.
  writeCase(dir, {"0.1", "-0.2", "0.3"}, "1e-320");
  int failing = 0;
  for (auto& r : playbackGateRows(dir, judged, why)) {
    if (r.pass) continue;
    ++failing;
    EXPECT_EQ(r.name, "playback_subthreshold_nfet_01v8_iv_sub_factor_not_finite");
  }
  EXPECT_EQ(failing, 1);
}

// A check that cannot run fails: a missing or garbled input is a failing row, never a pass.
TEST(Playback, MissingOrGarbledInputsFailTheGate) {
  const std::string dir = test::freshDir("playback-garbled");
  std::vector<PlaybackJudgement> judged;
  std::string why;
  auto failsUnreadable = [&](const std::string& what) {
    auto rows = playbackGateRows(dir, judged, why);
    ASSERT_EQ(rows.size(), 1u) << what;
    EXPECT_EQ(rows[0].name, "playback_inputs_unreadable") << what;
    EXPECT_FALSE(rows[0].pass) << what;
    EXPECT_FALSE(why.empty()) << what;
  };
  failsUnreadable("no files");
  writeCase(dir, {"0.1", "-0.2", "0.3"});
  fs::remove(dir + "/playback.csv");
  failsUnreadable("no playback.csv");
  writeCase(dir, {"0.1", "-0.2", "0.3"});
  fs::remove(dir + "/playback_iv.csv");
  failsUnreadable("no playback_iv.csv");
  writeCase(dir, {"0.1", "-0.2", "0.3"}, "1.1e-9x");
  failsUnreadable("a garbled device current");
  writeCase(dir, {"0.1", "-0.2x", "0.3"});
  failsUnreadable("a garbled error");
  writeCase(dir, {"0.1", "-0.2", "0.3"});
  std::string p = readFile(dir + "/playback.csv");
  writeFileAtomic(dir + "/playback.csv", std::regex_replace(p, std::regex(",error,"), ",err,"));
  failsUnreadable("a missing column");
  writeCase(dir, {"0.1", "-0.2", "0.3"});
  p = readFile(dir + "/playback.csv");
  writeFileAtomic(dir + "/playback.csv", p.substr(0, p.find('\n') + 1));
  failsUnreadable("no row");
  // The comparison without the played-back point's twin.
  writeCase(dir, {"0.1", "-0.2", "0.3"});
  std::string f = readFile(dir + "/points.csv");
  writeFileAtomic(dir + "/points.csv", std::regex_replace(f, std::regex("\n[^\n]*,0.45,fall,sub,1e-6,shockley,[^\n]*"), ""));
  failsUnreadable("a point the comparison lacks");
  // A law and edge with no judged point is a failing row of its own.
  writeCase(dir, {"0.1", "-0.2", "0.3"});
  p = readFile(dir + "/playback.csv");
  writeFileAtomic(dir + "/playback.csv", std::regex_replace(p, std::regex("\nalpha_power,[^\n]*,rise,[^\n]*"), ""));
  auto rows = playbackGateRows(dir, judged, why);
  int failing = 0;
  for (auto& r : rows) {
    if (r.pass) continue;
    ++failing;
    EXPECT_EQ(r.name, "playback_alpha_power_rise_no_judged_points");
  }
  EXPECT_EQ(failing, 1);
}

// The report's section puts the formula's and the played-back median |error| side by side per law,
// edge and region, and the playback's histograms are plots of their own kind.
TEST(Playback, ReportSectionAndHistogramsFromTheRunsFiles) {
  const std::string out = test::freshDir("playback-report");
  EXPECT_EQ(playbackSection(out), "(not run: no errors/playback.csv)\n");
  writeCase(out + "/errors", {"0.1", "-0.25", "0.3"});
  std::vector<PlaybackJudgement> judged;
  std::string why;
  playbackGateRows(out + "/errors", judged, why);
  fs::create_directories(out + "/verify");
  writeFileAtomic(out + "/verify/playback.csv", playbackJudgementsCsv(judged));
  std::string md = playbackSection(out);
  // subthreshold fall sub: formula |errors| 0.1, 0.2, 0.3 (median 20 %), played 0.1, 0.25, 0.3 (25 %);
  // the worst factor 0.80 / 0.75 - 1 at 0.45 V.
  EXPECT_NE(md.find("| subthreshold | fall | sub | 3 | 20 % | 25 % | 6.67 % | 0 |"), std::string::npos) << md;
  EXPECT_NE(md.find("| subthreshold | nfet_01v8_iv | sub | 1 | 10 % | 10 % | 0 % | 0 |"), std::string::npos) << md;
  // The point table holds the chain's points, not the devices'.
  EXPECT_NE(md.find("| subthreshold | fall | sub | 0.45 | -20 % | -25 % |"), std::string::npos) << md;
  EXPECT_EQ(md.find("| subthreshold | nfet_01v8_iv | sub | 0.5 |"), std::string::npos) << md;
  writeFileAtomic(out + "/errors/hist_playback_subthreshold.csv", "model,edge,region,rel_error_lo,rel_error_hi,count\n"
                                                                  "playback_subthreshold,fall,sub,0,0.1,1\n");
  writeFileAtomic(out + "/errors/hist_subthreshold.csv", "model,edge,region,rel_error_lo,rel_error_hi,count\n"
                                                         "subthreshold,fall,sub,0,0.1,1\n");
  auto all = plannedPlots(out);
  std::vector<Plot> plots;  // the histograms (errors/points.csv brings its delay-against-VDD figures too)
  for (auto& p : all)
    if (p.kind != PlotKind::DelayVsVdd) plots.push_back(p);
  ASSERT_EQ(plots.size(), 2u);
  EXPECT_EQ(plots[0].kind, PlotKind::PlaybackHistogram);
  EXPECT_EQ(plots[0].png, "errors/hist_playback_subthreshold.png");
  EXPECT_EQ(plots[1].kind, PlotKind::ErrorHistogram);
}
