#include "wudel/device/DeviceFits.h"

#include <algorithm>
#include <cmath>
#include <functional>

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

ShockleyParams fitShockley(const std::vector<IvPoint>& pts, ShockleyParams g) {
  requirePositive(pts, "shockley");
  auto model = [](const Eigen::VectorXd& x, const IvPoint& p) { return ShockleyParams{std::exp(x[0]), x[1]}.current(p.vgs); };
  Eigen::VectorXd x0(2);
  x0 << std::log(g.k), g.vth;
  auto out = lmFit(relative(pts, model), static_cast<int>(pts.size()), x0, "shockley");
  return {std::exp(out.x[0]), out.x[1]};
}

AlphaPowerParams fitAlphaPower(const std::vector<IvPoint>& pts, AlphaPowerParams g) {
  requirePositive(pts, "alpha_power");
  const double vdd = g.vdd;
  auto params = [vdd](const Eigen::VectorXd& x) { return AlphaPowerParams{std::exp(x[0]), std::exp(x[1]), x[2], x[3], vdd}; };
  auto model = [params](const Eigen::VectorXd& x, const IvPoint& p) { return params(x).current(p.vgs, p.vds); };
  Eigen::VectorXd x0(4);
  x0 << std::log(g.id0), std::log(g.vd0), g.alpha, g.vth;
  auto out = lmFit(relative(pts, model), static_cast<int>(pts.size()), x0, "alpha_power");
  return params(out.x);
}

SubthresholdParams fitSubthreshold(const std::vector<IvPoint>& pts, SubthresholdParams g) {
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
  auto out = lmFit(fn, static_cast<int>(pts.size()), x0, "subthreshold");
  return params(out.x);
}

DeviceFits fitDeviceModels(const DeviceSweep& s, const DeviceParams& dp) {
  DeviceFits f;
  const IvCurve& sat = s.idVgs.back();
  const double vdd = sat.fixedV;
  f.vthRegions = dp.vthCcHigh;
  f.floorCurrent = dp.iCrit / 1e4;
  f.vgsFloor = -1;
  for (size_t i = 0; i < sat.x.size() && f.vgsFloor < 0; ++i)
    if (sat.id[i] >= f.floorCurrent) f.vgsFloor = sat.x[i];
  if (f.vgsFloor < 0) throw Error("device: Id-Vgs at Vds=VDD never exceeds the leakage floor");
  const double vSubHi = f.vthRegions - kNearHalfWidth, vSuperLo = f.vthRegions + kNearHalfWidth;
  const double vmax = sat.x.back();

  std::vector<IvPoint> satPts;
  for (size_t i = 0; i < sat.x.size(); ++i) satPts.push_back({sat.x[i], vdd, sat.id[i]});
  auto above = [](const std::vector<IvPoint>& v, double lo) {
    std::vector<IvPoint> o;
    for (auto& p : v)
      if (p.vgs > lo && p.id > 0) o.push_back(p);
    return o;
  };
  auto report = [&](const std::string& name, const std::string& fitRegion, const std::vector<IvPoint>& fitPts,
                    std::vector<std::pair<std::string, double>> params, std::function<double(const IvPoint&)> model) {
    ModelFitReport r{name, std::move(params), fitRegion, {}};
    r.errors.push_back(regionError("sub", f.vgsFloor, vSubHi - 1e-9, satPts, model));
    r.errors.push_back(regionError("near", vSubHi, vSuperLo, satPts, model));
    r.errors.push_back(regionError("super", vSuperLo + 1e-9, vmax, satPts, model));
    r.errors.push_back(regionError("fit", -1e9, 1e9, fitPts, model));
    r.errors.back().vgsLo = r.errors.back().vgsHi = 0;
    f.reports.push_back(std::move(r));
  };

  // Shockley claims saturation above threshold: Id-Vgs at VDD, super region.
  auto shPts = above(satPts, vSuperLo);
  double ov = vmax - dp.vthGm;
  f.shockley = fitShockley(shPts, {2 * sat.id.back() / (ov * ov), dp.vthGm});
  report("shockley", "Id-Vgs at Vds=VDD; Vgs > Vth+0.1", shPts, {{"K", f.shockley.k}, {"Vth", f.shockley.vth}},
         [&](const IvPoint& p) { return f.shockley.current(p.vgs); });

  // Alpha-power claims strong inversion in both regions: Id-Vgs at VDD and the Id-Vds family,
  // both above Vth+0.1 (Vds = 0, where the current is zero, left out).
  auto apPts = shPts;
  for (auto& c : s.idVds)
    if (c.fixedV > vSuperLo)
      for (size_t i = 0; i < c.x.size(); ++i)
        if (c.x[i] > 0 && c.id[i] > 0) apPts.push_back({c.fixedV, c.x[i], c.id[i]});
  f.alphaPower = fitAlphaPower(apPts, {sat.id.back(), 0.5 * vdd, 1.3, dp.vthGm, vdd});
  report("alpha_power", "Id-Vgs at Vds=VDD and Id-Vds at Vgs > Vth+0.1", apPts,
         {{"Id0", f.alphaPower.id0}, {"VD0", f.alphaPower.vd0}, {"alpha", f.alphaPower.alpha}, {"Vth", f.alphaPower.vth},
          {"VDD", f.alphaPower.vdd}},
         [&](const IvPoint& p) { return f.alphaPower.current(p.vgs, p.vds); });

  // Subthreshold claims weak inversion: every Id-Vgs curve with Vds >= 0.1 V (below that the
  // model's missing (1 - exp(-Vds/VT)) factor dominates), Vgs below the highest-Vth curve's
  // Vth - 0.1, current above the leakage floor.
  std::vector<IvPoint> subPts;
  const double subHi = dp.vthCcLow - kNearHalfWidth;
  for (auto& c : s.idVgs)
    if (c.fixedV >= 0.1 - 1e-9)
      for (size_t i = 0; i < c.x.size(); ++i)
        if (c.x[i] < subHi && c.id[i] >= f.floorCurrent) subPts.push_back({c.x[i], c.fixedV, c.id[i]});
  SubthresholdParams sg;
  sg.vth = dp.vthGm;
  sg.wOverL = s.wUm / s.lUm;
  sg.tempC = s.tempC;
  sg.n = dp.m;
  sg.eta = dp.dibl;
  // Seed the prefactor so that the model passes through the criterion current at vthCcLow.
  double vt = thermalVoltage(s.tempC);
  sg.mu0Cox = dp.iCrit / (sg.wOverL * vt * vt * std::exp((dp.vthCcLow - sg.vth + sg.eta * dp.vdsLow) / (sg.n * vt)));
  f.subthreshold = fitSubthreshold(subPts, sg);
  report("subthreshold", "Id-Vgs at Vds >= 0.1; Vgs < Vth(low Vds)-0.1; Id > floor", subPts,
         {{"mu0Cox", f.subthreshold.mu0Cox}, {"Vth_fixed", f.subthreshold.vth}, {"n", f.subthreshold.n},
          {"eta", f.subthreshold.eta}},
         [&](const IvPoint& p) { return f.subthreshold.current(p.vgs, p.vds); });
  return f;
}

}  // namespace wudel
