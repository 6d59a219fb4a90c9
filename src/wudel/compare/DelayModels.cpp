#include "wudel/compare/DelayModels.h"

#include <cmath>
#include <limits>

namespace wudel {

namespace {
// A prediction that underflowed to zero or a denormal has no value: it is not a delay of 0 s.
bool representable(double p) { return std::isfinite(p) && p >= std::numeric_limits<double>::min(); }
}  // namespace

const std::vector<DelayModel>& allDelayModels() {
  static const std::vector<DelayModel> all = {DelayModel::Shockley,     DelayModel::AlphaPower,
                                              DelayModel::SubthresholdThesis, DelayModel::SubthresholdRestored,
                                              DelayModel::Subthreshold, DelayModel::Oracle,
                                              DelayModel::OracleSub};
  return all;
}

std::string delayModelName(DelayModel m) {
  switch (m) {
    case DelayModel::Shockley: return "shockley";
    case DelayModel::AlphaPower: return "alpha_power";
    case DelayModel::SubthresholdThesis: return "subthreshold_thesis";
    case DelayModel::Subthreshold: return "subthreshold";
    case DelayModel::SubthresholdRestored: return "thesis_restored";
    case DelayModel::Oracle: return "oracle";
    case DelayModel::OracleSub: return "oracle_sub";
  }
  return "?";
}

double referenceVdd(DelayModel model) {
  return model == DelayModel::Shockley || model == DelayModel::AlphaPower || model == DelayModel::Oracle ? 1.80 : 0.30;
}

std::string lawRegion(DelayModel model) {
  switch (model) {
    case DelayModel::Shockley:
    case DelayModel::AlphaPower: return "super";
    case DelayModel::SubthresholdThesis:
    case DelayModel::SubthresholdRestored:
    case DelayModel::Subthreshold: return "sub";
    case DelayModel::Oracle:
    case DelayModel::OracleSub: return "";
  }
  return "";
}

namespace {
// Log-linear between the sweep's points (0.01 V apart); empty outside the sweep or where the
// current is not positive.
std::optional<double> currentOnDiagonal(const IvCurve& c, double v) {
  for (size_t i = 0; i + 1 < c.x.size(); ++i) {
    if (v < c.x[i] - 1e-12 || v > c.x[i + 1] + 1e-12) continue;
    if (!(c.id[i] > 0) || !(c.id[i + 1] > 0)) return std::nullopt;
    double t = (v - c.x[i]) / (c.x[i + 1] - c.x[i]);
    return std::exp((1 - t) * std::log(c.id[i]) + t * std::log(c.id[i + 1]));
  }
  return std::nullopt;
}
}  // namespace

std::optional<double> delayShape(DelayModel model, const EdgeDevice& dev, double v, double tempC) {
  switch (model) {
    case DelayModel::Shockley: {
      double ov = v - dev.vthShockley;
      if (ov <= 0) return std::nullopt;
      return v / (ov * ov);
    }
    case DelayModel::AlphaPower: {
      double ov = v - dev.vthAlpha;
      if (ov <= 0) return std::nullopt;
      return v / std::pow(ov, dev.alpha);
    }
    case DelayModel::SubthresholdThesis: {
      double vt = thermalVoltage(tempC);
      return std::exp(-dev.dibl * v / (2 * dev.m * vt));
    }
    case DelayModel::Subthreshold: {
      // The fit's parameters belong to its temperature; only VT follows the chain's corner.
      SubthresholdParams p = dev.sub;
      p.tempC = tempC;
      double i = p.current(v, v);
      if (!(i > 0) || !std::isfinite(i)) return std::nullopt;
      return v / i;
    }
    case DelayModel::SubthresholdRestored: {
      const double vt = thermalVoltage(tempC), mvt = dev.m * vt, l = dev.dibl;
      if (!(l > 0) || !(dev.m > 1)) return std::nullopt;
      double b = (l * v / 2 + mvt) * std::exp(-l * v / (2 * mvt)) - (l * v + mvt) * std::exp(-l * v / mvt);
      double it = (dev.m - 1) * vt * vt * std::exp((v - dev.vthRegion) / mvt);
      double g = b / (l * l * v * it);
      if (!(g > 0) || !std::isfinite(g)) return std::nullopt;
      return g;
    }
    case DelayModel::Oracle:
    case DelayModel::OracleSub: {
      auto i = currentOnDiagonal(dev.diag, v);
      if (!i) return std::nullopt;
      return v / *i;
    }
  }
  return std::nullopt;
}

std::optional<double> predictDelay(DelayModel model, const EdgeDevice& dev, double vdd, double vref,
                                   double measuredAtRef, double tempC) {
  auto g = delayShape(model, dev, vdd, tempC);
  auto g0 = delayShape(model, dev, vref, tempC);
  if (!g || !g0 || !(*g0 > 0)) return std::nullopt;
  double p = measuredAtRef * *g / *g0;
  if (!representable(p)) return std::nullopt;
  return p;
}

std::optional<double> predictPerturbed(DelayModel model, const EdgeDevice& devNom, const EdgeDevice& devPert,
                                       double vNom, double vPert, double tNom, double tPert, double measuredNominal) {
  auto g = delayShape(model, devPert, vPert, tPert);
  auto g0 = delayShape(model, devNom, vNom, tNom);
  if (!g || !g0 || !(*g0 > 0)) return std::nullopt;
  double p = measuredNominal * *g / *g0;
  if (!representable(p)) return std::nullopt;
  return p;
}

double thesisVthRatio(double dVth, double m, double tempC) {
  return std::exp(dVth / (m * thermalVoltage(tempC)));
}

double thesisVddRatio(double v1, double v2, double m, double tempC) {
  return v1 / v2 * std::exp((v1 - v2) / (m * thermalVoltage(tempC)));
}

double thesisTempRatio(double t1C, double t2C, double vth, double vdd, double m) {
  const double ute = -1.85, kt1 = -0.25;
  double t1 = t1C + 273.15, t2 = t2C + 273.15;
  double qOverK = 1.0 / (thermalVoltage(0) / 273.15);  // q/k from the one VT function
  return std::pow(t1 / t2, 2 + ute) * std::exp((vth - kt1 - vdd) * (t1 - t2) * qOverK / (m * t1 * t2));
}

}  // namespace wudel
