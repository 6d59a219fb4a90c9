#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <random>

#include "TestPaths.h"
#include "wudel/device/DeviceCsv.h"
#include "wudel/device/DeviceFits.h"
#include "wudel/device/DeviceModels.h"
#include "wudel/device/DeviceRun.h"
#include "wudel/device/IvExtraction.h"
#include "wudel/device/IvSweep.h"
#include "wudel/device/LmFit.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {
// 1 % multiplicative noise with a fixed seed: the fits must see through it, not fit it.
struct Noise {
  std::mt19937 rng{12345};
  std::normal_distribution<double> d{0.0, 0.01};
  double operator()() { return 1.0 + d(rng); }
};

// A smooth weak-to-strong inversion device (EKV interpolation with mobility degradation):
// pure exponential with slope factor n and DIBL lambda deep below Vth; the degradation term
// (3 /V) makes gm peak above Vth as a real device's does.
double ekvCurrent(double vgs, double vds, double vth, double n, double lambda, double ispec, double vt) {
  double u = (vgs - vth + lambda * vds) / (2 * n * vt);
  double l = u > 40 ? u : std::log1p(std::exp(u));
  double d = 1 + 3.0 * 2 * n * vt * l;
  return ispec * l * l / (d * d);
}
}  // namespace

TEST(ThermalVoltage, FromKelvin) {
  EXPECT_NEAR(thermalVoltage(25.0), 0.0256926, 1e-6);
  EXPECT_NEAR(thermalVoltage(-40.0), 0.0200913, 1e-6);
  EXPECT_NEAR(thermalVoltage(0.0), 0.0235384, 1e-6) << "0 degrees C is 273.15 K, not zero";
}

TEST(DeviceFits, ShockleyRecoversKnownParameters) {
  ShockleyParams truth{2.5e-4, 0.47};
  Noise noise;
  std::vector<IvPoint> pts;
  for (double v = 0.6; v <= 1.8 + 1e-9; v += 0.02) pts.push_back({v, 1.8, truth.current(v) * noise()});
  auto fit = fitShockley(pts, {1e-4, 0.3});
  EXPECT_NEAR(fit.k / truth.k, 1.0, 0.02);
  EXPECT_NEAR(fit.vth, truth.vth, 0.005);
}

TEST(DeviceFits, AlphaPowerRecoversKnownParametersFromSaturationThenVd0) {
  AlphaPowerParams truth{3.1e-4, 0.55, 1.32, 0.42, 1.8};
  Noise noise;
  // Saturation on-currents at Vgs = Vds (vd0' < Vds there): Id0, alpha and Vth.
  std::vector<IvPoint> on;
  for (double v = 0.7; v <= 1.8 + 1e-9; v += 0.02) on.push_back({v, v, truth.current(v, v) * noise()});
  double rms = -1;
  auto sat = fitAlphaPowerSaturation(on, {1e-4, 0.9, 1.8, 0.3, 1.8}, &rms);
  EXPECT_NEAR(sat.id0 / truth.id0, 1.0, 0.02);
  EXPECT_NEAR(sat.alpha, truth.alpha, 0.03);
  EXPECT_NEAR(sat.vth, truth.vth, 0.01);
  EXPECT_EQ(sat.vd0, 0.9) << "the saturation fit leaves VD0 alone";
  EXPECT_EQ(sat.vdd, 1.8) << "VDD is the reference, not a fitted parameter";
  EXPECT_GT(rms, 0.005) << "the residual's RMS is the 1 % noise it saw";
  EXPECT_LT(rms, 0.02);
  // VD0 from the Id-Vds family, the other three held.
  std::vector<IvPoint> fam;
  for (double vg : {0.9, 1.2, 1.5, 1.8})
    for (double vd = 0.01; vd <= 1.8 + 1e-9; vd += 0.01) fam.push_back({vg, vd, truth.current(vg, vd) * noise()});
  auto full = fitAlphaPowerVd0(fam, sat);
  EXPECT_NEAR(full.vd0 / truth.vd0, 1.0, 0.03);
  EXPECT_EQ(full.alpha, sat.alpha);
  EXPECT_EQ(full.vth, sat.vth);
  EXPECT_EQ(full.id0, sat.id0);
}

TEST(DeviceFits, SubthresholdRecoversKnownParameters) {
  SubthresholdParams truth;
  truth.mu0Cox = 2.7e-4, truth.vth = 0.45, truth.n = 1.38, truth.eta = 0.06, truth.wOverL = 0.65 / 0.15, truth.tempC = 25;
  Noise noise;
  std::vector<IvPoint> pts;
  for (double vd : {0.1, 0.9, 1.8})
    for (double vg = 0.05; vg <= 0.3 + 1e-9; vg += 0.01) pts.push_back({vg, vd, truth.current(vg, vd) * noise()});
  SubthresholdParams guess = truth;
  guess.mu0Cox = 1e-3, guess.n = 1.0, guess.eta = 0.0;
  auto fit = fitSubthreshold(pts, guess);
  EXPECT_NEAR(fit.mu0Cox / truth.mu0Cox, 1.0, 0.05);
  EXPECT_NEAR(fit.n, truth.n, 0.01);
  EXPECT_NEAR(fit.eta, truth.eta, 0.002);
  EXPECT_EQ(fit.vth, truth.vth) << "Vth is fixed in the subthreshold fit";
}

TEST(DeviceFits, FailingFitRaisesWithReason) {
  std::vector<IvPoint> one{{1.0, 1.8, 1e-4}};
  EXPECT_THROW(fitShockley(one, {1e-4, 0.4}), Error);
  std::vector<IvPoint> neg{{1.0, 1.8, 1e-4}, {1.2, 1.8, -1e-6}, {1.4, 1.8, 2e-4}};
  EXPECT_THROW(fitShockley(neg, {1e-4, 0.4}), Error);
  // An evaluation budget too small to converge is a failure, not a result.
  ResidualFn rosen = [](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    r[0] = 10 * (x[1] - x[0] * x[0]);
    r[1] = 1 - x[0];
  };
  Eigen::VectorXd x0(2);
  x0 << -1.2, 1.0;
  try {
    lmFit(rosen, 2, x0, "rosenbrock", 3);
    FAIL() << "a fit stopped by its budget returned a value";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("did not converge"), std::string::npos) << e.what();
  }
  EXPECT_NEAR(lmFit(rosen, 2, x0, "rosenbrock").x[0], 1.0, 1e-6);
}

TEST(IvExtraction, RecoversSlopeFactorAndDiblFromSyntheticCurves) {
  const double vth = 0.48, n = 1.31, lambda = 0.045, vt = thermalVoltage(25);
  DeviceSweep s;
  s.wUm = 0.65, s.lUm = 0.15, s.tempC = 25;
  const double iCrit = kCritCurrentPerSquare * s.wUm / s.lUm;
  for (double vd : {0.05, 1.8}) {
    IvCurve c;
    c.fixedV = vd;
    for (int i = 0; i <= 180; ++i) {
      c.x.push_back(i * 0.01);
      c.id.push_back(ekvCurrent(i * 0.01, vd, vth, n, lambda, 20 * iCrit, vt));
    }
    s.idVgs.push_back(c);
  }
  for (int i = 0; i <= 180; ++i) {
    s.idDiag.x.push_back(i * 0.01);
    s.idDiag.id.push_back(ekvCurrent(i * 0.01, i * 0.01, vth, n, lambda, 20 * iCrit, vt));
  }
  auto p = extractDeviceParams(s);
  // The one threshold: where the Vgs = Vds current crosses the criterion, between the two
  // drain biases' (DIBL lowers it as Vds rises along the line).
  EXPECT_NEAR(p.vth, constantCurrentVth(s.idDiag, iCrit), 1e-12);
  EXPECT_LT(p.vth, p.vthCcLow);
  EXPECT_GT(p.vth, p.vthCcHigh);
  s.idDiag = {};
  EXPECT_THROW(extractDeviceParams(s), Error) << "no Vgs = Vds sweep, no threshold";
  EXPECT_NEAR(p.m, n, 0.02 * n);
  EXPECT_NEAR(p.dibl, lambda, 0.002);
  EXPECT_NEAR(p.swing, n * vt * std::log(10.0), 0.002);
  EXPECT_GT(p.vthCcLow, p.vthCcHigh);
  EXPECT_NEAR(p.vthGm, vth, 0.15);
}

// A synthetic sweep on the default bias plan: each law is fitted on the points of its own window,
// counted here from the window's rule, and device/fits.csv carries window, count and residual.
TEST(DeviceFits, EachLawIsFittedOnTheDataItDescribes) {
  const double vth0 = 0.48, n = 1.31, lambda = 0.045, vt = thermalVoltage(25);
  IvSweepPlan plan;
  DeviceSweep s;
  s.model = "sky130_fd_pr__nfet_01v8", s.process = "tt", s.wUm = 0.65, s.lUm = 0.15, s.tempC = 25;
  const double ispec = 20 * kCritCurrentPerSquare * s.wUm / s.lUm;
  // A leakage floor under the channel current: 1e-14 A, as the kit's devices have at Vgs = 0.
  auto id = [&](double vgs, double vds) { return ekvCurrent(vgs, vds, vth0, n, lambda, ispec, vt) + 1e-14; };
  auto curve = [&](double fixedV, bool gateSwept, bool diagonal) {
    IvCurve c;
    c.fixedV = fixedV;
    for (int i = 0; i <= 180; ++i) {
      double v = i * 0.01;
      c.x.push_back(v);
      c.id.push_back(diagonal ? id(v, v) : gateSwept ? id(v, fixedV) : id(fixedV, v));
    }
    return c;
  };
  for (double vd : plan.vdsList) s.idVgs.push_back(curve(vd, true, false));
  for (double vg : plan.vgsList) s.idVds.push_back(curve(vg, false, false));
  s.idDiag = curve(0, false, true);
  auto r = analyseSweep(s);
  ASSERT_TRUE(r.ok) << r.reason;
  const double vth = r.params.vth;
  const DeviceFits& f = r.fits;
  EXPECT_EQ(f.vth, vth);

  // The floor: 100 x the largest current at Vgs = 0 on the curves at drain biases below Vth.
  double off = 0;
  for (auto& c : s.idVgs)
    if (c.fixedV < vth) off = std::max(off, c.id.front());
  EXPECT_NEAR(f.floorCurrent, 100 * off, 1e-20);

  int on = 0, sub = 0, vd0 = 0;
  for (size_t i = 0; i < s.idDiag.x.size(); ++i) {
    double v = s.idDiag.x[i];
    on += v >= vth + 0.2;
    sub += v < vth && v >= 0.1 - 1e-9 && s.idDiag.id[i] >= f.floorCurrent;
  }
  for (auto& c : s.idVgs)
    if (c.fixedV >= 0.1 - 1e-9 && c.fixedV < vth)
      for (size_t i = 0; i < c.x.size(); ++i) sub += c.x[i] < vth && c.id[i] >= f.floorCurrent;
  for (auto& c : s.idVds)
    if (c.fixedV >= vth + 0.2) vd0 += static_cast<int>(c.x.size()) - 1;  // Vds = 0 left out
  ASSERT_EQ(f.reports.size(), 3u);
  auto window = [&](const std::string& model, const std::string& name) -> const FitWindow& {
    for (auto& m : f.reports)
      if (m.model == model)
        for (auto& w : m.windows)
          if (w.name == name) return w;
    throw Error("no window " + model + " " + name);
  };
  EXPECT_EQ(window("shockley", "fit").points, on);
  EXPECT_EQ(window("alpha_power", "fit").points, on);
  EXPECT_EQ(window("alpha_power", "fit_vd0").points, vd0);
  EXPECT_EQ(window("subthreshold", "fit").points, sub);
  EXPECT_EQ(window("subthreshold", "fit").residual, "log");
  EXPECT_EQ(window("shockley", "fit").residual, "relative");
  for (auto* m : {"shockley", "alpha_power", "subthreshold"}) EXPECT_GT(window(m, "fit").rms, 0) << m;
  EXPECT_EQ(f.subthreshold.vth, vth) << "the subthreshold law's Vth is the one threshold";

  auto csv = deviceFitsCsv({r});
  EXPECT_NE(csv.find("model,region,bias,vgs_lo_v,vgs_hi_v,points,median_rel_err,worst_rel_err,fit_window,fit_residual,"
                     "fit_residual_rms"),
            std::string::npos)
      << csv;
  EXPECT_NE(csv.find(",subthreshold,fit,fit points,,," + std::to_string(sub) + ","), std::string::npos) << csv;
  EXPECT_NE(csv.find(",alpha_power,fit_vd0,fit points,,," + std::to_string(vd0) + ","), std::string::npos) << csv;
}

TEST(IvExtraction, CurveBelowTheCriterionIsAnError) {
  IvCurve c;
  c.fixedV = 0.05;
  for (int i = 0; i < 20; ++i) c.x.push_back(i * 0.1), c.id.push_back(1e-12 * (i + 1));
  EXPECT_THROW(constantCurrentVth(c, 1e-7), Error);
}

TEST(IvSweep, GeometriesComeFromTheCellNetlists) {
  auto kit = test::kit();
  auto nl = CellNetlist::readFile(kit.cellNetlist());
  auto plans = devicePlans(nl, {"sky130_fd_sc_hd__inv_1"});
  ASSERT_EQ(plans.size(), 3u);
  ASSERT_EQ(plans[0].model, "sky130_fd_pr__nfet_01v8");
  ASSERT_EQ(plans[0].geometries.size(), 1u);
  EXPECT_DOUBLE_EQ(plans[0].geometries[0].first, 0.65);
  EXPECT_DOUBLE_EQ(plans[0].geometries[0].second, 0.15);
  EXPECT_DOUBLE_EQ(plans[2].geometries[0].first, 1.0);
  auto job = ivSweepJob(plans[2], kit.combinedLib(), "tt", 25);
  EXPECT_NE(job.vars.at("DEVICES").find("sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"), std::string::npos);
  EXPECT_EQ(job.vars.at("POLARITY"), "-1");
  EXPECT_EQ(job.points, 181 * 17) << "9 drain biases, 7 gate biases and the Vgs = Vds sweep";
  EXPECT_EQ(plans[2].sweeps(), 17);
}

// One real deck: nfet_01v8 at tt, 25 C. Plausible ranges for a 0.15 um, 1.8 V device:
// Vth 0.5-0.85 V, m 1.1-1.8, DIBL 0.005-0.2 V/V. The Vth range is not the textbook 0.3-0.6 V:
// at W = 0.65 um, L = 0.15 um the model's own operating-point vth (@m...[vth]) is 0.766 V at
// tt, 25 C (narrow-width effect), and every extraction method here lands near it.
TEST(DeviceSweepSpice, NfetAtTtRoomTemperatureIsPlausible) {
  auto kit = test::kit();
  auto dir = fs::temp_directory_path() / ("wudel-device-" + std::to_string(::getpid()));
  fs::remove_all(dir);
  Engine engine(kit, (dir / "cache").string(), (dir / "work").string(), 1);
  IvSweepPlan plan;
  plan.model = "sky130_fd_pr__nfet_01v8";
  plan.geometries = {{0.65, 0.15}};
  auto deck = engine.run(ivSweepJob(plan, kit.combinedLib(), "tt", 25));
  auto sweeps = ivSweepResult(plan, "tt", 25, deck);
  ASSERT_EQ(sweeps.size(), 1u);
  EXPECT_EQ(sweeps[0].flaggedPoints, 0) << sweeps[0].flagReason;
  auto r = analyseSweep(sweeps[0]);
  ASSERT_TRUE(r.ok) << r.reason;
  auto& p = r.params;
  EXPECT_FALSE(sweeps[0].idDiag.x.empty());
  for (double v : {p.vth, p.vthCcLow, p.vthCcHigh, p.vthGm}) {
    EXPECT_GT(v, 0.5);
    EXPECT_LT(v, 0.85);
  }
  EXPECT_GT(p.m, 1.1);
  EXPECT_LT(p.m, 1.8);
  EXPECT_GT(p.dibl, 0.005);
  EXPECT_LT(p.dibl, 0.2);
  // The fitted subthreshold slope factor describes the same device as the extracted one.
  EXPECT_NEAR(r.fits.subthreshold.n, p.m, 0.15 * p.m);
  // Saturation current at Vgs = Vds = 1.8 V, W = 0.65 um: a few hundred uA.
  double idsat = sweeps[0].idVgs.back().id.back();
  EXPECT_GT(idsat, 1e-4);
  EXPECT_LT(idsat, 1e-3);
  fs::remove_all(dir);
}
