#include "wudel/device/DeviceFits.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>

#include "wudel/device/BiasRegion.h"
#include "wudel/device/LmFit.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {

ResidualFn relative(const std::vector<IvPoint>& pts, std::function<double(const Eigen::VectorXd&, const IvPoint&)> model) {
  return [&pts, model](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    for (size_t i = 0; i < pts.size(); ++i) r[i] = model(x, pts[i]) / pts[i].id - 1.0;
  };
}

void requirePositive(const std::vector<IvPoint>& pts, const std::string& what) {
  for (auto& p : pts)
    if (!(p.id > 0)) throw Error("fit " + what + ": a point with non-positive current");
}

void storeRms(const ResidualFn& fn, const Eigen::VectorXd& x, int n, double* rms) {
  if (!rms) return;
  Eigen::VectorXd r(n);
  fn(x, r);
  *rms = std::sqrt(r.squaredNorm() / n);
}

std::string volts(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3g V", v);
  return b;
}

}  // namespace

RegionError regionError(const std::string& name, double lo, double hi, const std::vector<IvPoint>& pts,
                        const std::function<double(const IvPoint&)>& model) {
  RegionError e{name, lo, hi, 0, 0, 0};
  std::vector<double> errs;
  for (auto& p : pts)
    if (p.vgs >= lo && p.vgs <= hi && p.id > 0) errs.push_back(std::fabs(model(p) / p.id - 1.0));
  e.points = static_cast<int>(errs.size());
  if (errs.empty()) return e;
  std::sort(errs.begin(), errs.end());
  size_t n = errs.size();
  e.median = n % 2 ? errs[n / 2] : 0.5 * (errs[n / 2 - 1] + errs[n / 2]);
  e.worst = errs.back();
  return e;
}

ShockleyParams fitShockley(const std::vector<IvPoint>& pts, ShockleyParams g, double* rms) {
  requirePositive(pts, "shockley");
  auto model = [](const Eigen::VectorXd& x, const IvPoint& p) { return ShockleyParams{std::exp(x[0]), x[1]}.current(p.vgs); };
  Eigen::VectorXd x0(2);
  x0 << std::log(g.k), g.vth;
  auto fn = relative(pts, model);
  const int n = static_cast<int>(pts.size());
  auto out = lmFit(fn, n, x0, "shockley");
  storeRms(fn, out.x, n, rms);
  return {std::exp(out.x[0]), out.x[1]};
}

AlphaPowerParams fitAlphaPowerSaturation(const std::vector<IvPoint>& pts, AlphaPowerParams g, double* rms) {
  requirePositive(pts, "alpha_power");
  auto params = [g](const Eigen::VectorXd& x) { return AlphaPowerParams{std::exp(x[0]), g.vd0, x[1], x[2], g.vdd}; };
  auto model = [params](const Eigen::VectorXd& x, const IvPoint& p) {
    auto a = params(x);
    double ov = p.vgs - a.vth;
    return ov <= 0 ? 0.0 : a.id0 * std::pow(ov / (a.vdd - a.vth), a.alpha);
  };
  Eigen::VectorXd x0(3);
  x0 << std::log(g.id0), g.alpha, g.vth;
  auto fn = relative(pts, model);
  const int n = static_cast<int>(pts.size());
  auto out = lmFit(fn, n, x0, "alpha_power");
  storeRms(fn, out.x, n, rms);
  return params(out.x);
}

AlphaPowerParams fitAlphaPowerVd0(const std::vector<IvPoint>& pts, AlphaPowerParams a, double* rms) {
  requirePositive(pts, "alpha_power VD0");
  auto params = [a](const Eigen::VectorXd& x) {
    AlphaPowerParams p = a;
    p.vd0 = std::exp(x[0]);
    return p;
  };
  auto model = [params](const Eigen::VectorXd& x, const IvPoint& p) { return params(x).current(p.vgs, p.vds); };
  Eigen::VectorXd x0(1);
  x0 << std::log(a.vd0);
  auto fn = relative(pts, model);
  const int n = static_cast<int>(pts.size());
  auto out = lmFit(fn, n, x0, "alpha_power VD0");
  storeRms(fn, out.x, n, rms);
  return params(out.x);
}

SubthresholdParams fitSubthreshold(const std::vector<IvPoint>& pts, SubthresholdParams g, double* rms) {
  requirePositive(pts, "subthreshold");
  auto params = [g](const Eigen::VectorXd& x) {
    SubthresholdParams s = g;
    s.mu0Cox = std::exp(x[0]);
    s.n = x[1];
    s.eta = x[2];
    return s;
  };
  ResidualFn fn = [&pts, params](const Eigen::VectorXd& x, Eigen::VectorXd& r) {
    auto s = params(x);
    for (size_t i = 0; i < pts.size(); ++i) r[i] = std::log(s.current(pts[i].vgs, pts[i].vds) / pts[i].id);
  };
  Eigen::VectorXd x0(3);
  x0 << std::log(g.mu0Cox), g.n, g.eta;
  const int n = static_cast<int>(pts.size());
  auto out = lmFit(fn, n, x0, "subthreshold");
  storeRms(fn, out.x, n, rms);
  return params(out.x);
}

DeviceFits fitDeviceModels(const DeviceSweep& s, const DeviceParams& dp) {
  DeviceFits f;
  const IvCurve& diag = s.idDiag;
  const IvCurve& sat = s.idVgs.back();
  const double vdd = sat.fixedV;
  f.vth = dp.vth;
  // The floor: two decades above the largest current at Vgs = 0 (junction leakage and the channel's
  // off current) on the Id-Vgs curves at the drain biases a subthreshold stage has (up to Vth).
  // Above it the gate sets the current; the sub-region chains run down there (0.30 V: a few pA).
  double off = 0;
  for (auto& c : s.idVgs)
    if (c.fixedV < f.vth && !c.x.empty() && c.x.front() < 1e-9) off = std::max(off, c.id.front());
  if (!(off > 0)) throw Error("device: no current at Vgs = 0 on an Id-Vgs curve below Vth, which the leakage floor is read from");
  f.floorCurrent = kFloorOverOffCurrent * off;
  f.vgsFloor = -1;
  for (size_t i = 0; i < diag.x.size() && f.vgsFloor < 0; ++i)
    if (diag.id[i] >= f.floorCurrent) f.vgsFloor = diag.x[i];
  if (f.vgsFloor < 0) throw Error("device: Id at Vgs = Vds never exceeds the leakage floor");
  const double vSuper = f.vth + kNearBand;
  const double vmax = diag.x.back();

  std::vector<IvPoint> diagPts;
  for (size_t i = 0; i < diag.x.size(); ++i) diagPts.push_back({diag.x[i], diag.x[i], diag.id[i]});
  auto report = [&](const std::string& name, std::vector<FitWindow> windows, std::vector<std::vector<IvPoint>> fitPts,
                    std::vector<std::pair<std::string, double>> params, std::function<double(const IvPoint&)> model) {
    ModelFitReport r{name, std::move(params), windows, {}};
    r.errors.push_back(regionError("sub", f.vgsFloor, f.vth - 1e-9, diagPts, model));
    r.errors.push_back(regionError("near", f.vth, vSuper - 1e-9, diagPts, model));
    r.errors.push_back(regionError("super", vSuper, vmax, diagPts, model));
    for (size_t w = 0; w < windows.size(); ++w) {
      r.errors.push_back(regionError(windows[w].name, -1e9, 1e9, fitPts[w], model));
      r.errors.back().vgsLo = r.errors.back().vgsHi = 0;
    }
    f.reports.push_back(std::move(r));
  };

  // The square and alpha-power laws describe strong inversion in saturation: Vgs = Vds in the super
  // region, where a switching stage's device starts its edge above threshold.
  std::vector<IvPoint> onPts;
  for (auto& p : diagPts)
    if (p.vgs >= vSuper && p.id > 0) onPts.push_back(p);
  const std::string onWindow = "Id at Vgs = Vds from Vth + " + volts(kNearBand) + " (" + volts(vSuper) + ") to " + volts(vmax);

  double ov = vmax - f.vth;
  FitWindow sw{"fit", onWindow, "relative", static_cast<int>(onPts.size()), 0};
  f.shockley = fitShockley(onPts, {2 * diag.id.back() / (ov * ov), f.vth}, &sw.rms);
  report("shockley", {sw}, {onPts}, {{"K", f.shockley.k}, {"Vth", f.shockley.vth}},
         [&](const IvPoint& p) { return f.shockley.current(p.vgs); });

  FitWindow aw{"fit", onWindow + "; Id0, alpha, Vth", "relative", static_cast<int>(onPts.size()), 0};
  f.alphaPower = fitAlphaPowerSaturation(onPts, {diag.id.back(), 0.5 * vdd, 1.3, f.vth, vdd}, &aw.rms);
  // VD0 below saturation: the Id-Vds curves at gate biases of the super region (Vds = 0, no
  // current, left out).
  std::vector<IvPoint> vd0Pts;
  for (auto& c : s.idVds)
    if (c.fixedV >= vSuper)
      for (size_t i = 0; i < c.x.size(); ++i)
        if (c.x[i] > 0 && c.id[i] > 0) vd0Pts.push_back({c.fixedV, c.x[i], c.id[i]});
  FitWindow vw{"fit_vd0", "Id-Vds at Vgs >= " + volts(vSuper) + ", Vds 0 to " + volts(vmax) + "; VD0 with Id0, alpha, Vth held",
               "relative", static_cast<int>(vd0Pts.size()), 0};
  f.alphaPower = fitAlphaPowerVd0(vd0Pts, f.alphaPower, &vw.rms);
  report("alpha_power", {aw, vw}, {onPts, vd0Pts},
         {{"Id0", f.alphaPower.id0}, {"VD0", f.alphaPower.vd0}, {"alpha", f.alphaPower.alpha}, {"Vth", f.alphaPower.vth},
          {"VDD", f.alphaPower.vdd}},
         [&](const IvPoint& p) { return f.alphaPower.current(p.vgs, p.vds); });

  // The subthreshold law describes weak inversion: Vgs below Vth, current above the leakage floor,
  // at the drain biases a subthreshold stage has (kSubFitVdsMin up to Vth), the Vgs = Vds sweep
  // among them.
  std::vector<IvPoint> subPts;
  auto addSub = [&](double vgs, double vds, double id) {
    if (vgs < f.vth && vds >= kSubFitVdsMin - 1e-9 && vds < f.vth && id >= f.floorCurrent) subPts.push_back({vgs, vds, id});
  };
  for (auto& c : s.idVgs)
    for (size_t i = 0; i < c.x.size(); ++i) addSub(c.x[i], c.fixedV, c.id[i]);
  for (auto& p : diagPts) addSub(p.vgs, p.vds, p.id);
  SubthresholdParams sg;
  sg.vth = f.vth;
  sg.wOverL = s.wUm / s.lUm;
  sg.tempC = s.tempC;
  sg.n = dp.m;
  sg.eta = dp.dibl;
  // Seed the prefactor so that the model passes through the criterion current at Vth on Vgs = Vds.
  double vt = thermalVoltage(s.tempC);
  sg.mu0Cox = dp.iCrit / (sg.wOverL * vt * vt * std::exp(sg.eta * f.vth / (sg.n * vt)));
  FitWindow bw{"fit",
               "Id-Vgs at Vds " + volts(kSubFitVdsMin) + " up to Vth and Id at Vgs = Vds: Vgs < Vth (" + volts(f.vth) +
                   "), Id above the leakage floor",
               "log", static_cast<int>(subPts.size()), 0};
  f.subthreshold = fitSubthreshold(subPts, sg, &bw.rms);
  report("subthreshold", {bw}, {subPts},
         {{"mu0Cox", f.subthreshold.mu0Cox}, {"Vth_fixed", f.subthreshold.vth}, {"n", f.subthreshold.n},
          {"eta", f.subthreshold.eta}},
         [&](const IvPoint& p) { return f.subthreshold.current(p.vgs, p.vds); });
  return f;
}

}  // namespace wudel
