#include "wudel/device/IvExtraction.h"

#include <cmath>
#include <cstdio>

#include "wudel/util/Error.h"

namespace wudel {

namespace {
std::string fmt(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.4g", v);
  return b;
}
}  // namespace

double constantCurrentVth(const IvCurve& c, double iCrit) {
  // The last upward crossing: leakage at Vgs = 0 can sit above a tiny criterion on a
  // non-monotonic floor, the channel current crosses it once for good.
  for (size_t i = c.x.size(); i-- > 1;) {
    if (c.id[i] >= iCrit && c.id[i - 1] < iCrit && c.id[i - 1] > 0) {
      double l0 = std::log(c.id[i - 1]), l1 = std::log(c.id[i]);
      return c.x[i - 1] + (std::log(iCrit) - l0) / (l1 - l0) * (c.x[i] - c.x[i - 1]);
    }
  }
  throw Error("device: Id-Vgs at Vds=" + fmt(c.fixedV) + " V never crosses the criterion current " + fmt(iCrit) + " A");
}

double maxGmVth(const IvCurve& c) {
  if (c.x.size() < 5) throw Error("device: too few points for the max-gm threshold");
  size_t best = 0;
  double gmMax = -1;
  for (size_t i = 1; i + 1 < c.x.size(); ++i) {
    double gm = (c.id[i + 1] - c.id[i - 1]) / (c.x[i + 1] - c.x[i - 1]);
    if (gm > gmMax) gmMax = gm, best = i;
  }
  if (gmMax <= 0) throw Error("device: Id-Vgs at Vds=" + fmt(c.fixedV) + " V has no positive gm");
  if (best + 2 >= c.x.size()) throw Error("device: gm still rising at the sweep's end; extend the Vgs range");
  return c.x[best] - c.id[best] / gmMax - c.fixedV / 2;
}

double subthresholdSwing(const IvCurve& c, double iLo, double iHi) {
  double sx = 0, sy = 0, sxx = 0, sxy = 0;
  int n = 0;
  for (size_t i = 0; i < c.x.size(); ++i) {
    if (c.id[i] < iLo || c.id[i] > iHi) continue;
    double y = std::log10(c.id[i]);
    sx += c.x[i], sy += y, sxx += c.x[i] * c.x[i], sxy += c.x[i] * y, ++n;
  }
  if (n < 4)
    throw Error("device: only " + std::to_string(n) + " points of Id-Vgs at Vds=" + fmt(c.fixedV) + " V between " + fmt(iLo) +
                " and " + fmt(iHi) + " A for the subthreshold swing");
  double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);  // decades per volt
  if (!(slope > 0)) throw Error("device: subthreshold current does not rise with Vgs");
  return 1.0 / slope;
}

DeviceParams extractDeviceParams(const DeviceSweep& s) {
  if (s.idVgs.size() < 2) throw Error("device: DIBL needs Id-Vgs at two drain biases at least");
  const IvCurve& lo = s.idVgs.front();
  const IvCurve& hi = s.idVgs.back();
  DeviceParams p;
  p.iCrit = kCritCurrentPerSquare * s.wUm / s.lUm;
  p.vdsLow = lo.fixedV;
  p.vdsHigh = hi.fixedV;
  if (s.idDiag.x.empty()) throw Error("device: no Id sweep at Vgs = Vds, which the threshold is read from");
  p.vth = constantCurrentVth(s.idDiag, p.iCrit);
  p.vthCcLow = constantCurrentVth(lo, p.iCrit);
  p.vthCcHigh = constantCurrentVth(hi, p.iCrit);
  p.vthGm = maxGmVth(lo);
  // The window sits decades below the criterion current, where the current is exponential in
  // Vgs, and well above the junction leakage floor.
  p.swing = subthresholdSwing(lo, p.iCrit / 1000, p.iCrit / 10);
  p.vt = thermalVoltage(s.tempC);
  p.m = p.swing / (p.vt * std::log(10.0));
  p.dibl = (p.vthCcLow - p.vthCcHigh) / (p.vdsHigh - p.vdsLow);
  return p;
}

}  // namespace wudel
