#include "wudel/compare/DelayModels.h"

#include <cmath>
#include <limits>

namespace wudel {

namespace {
// A prediction that underflowed to zero or a denormal has no value: it is not a delay of 0 s.
bool representable(double p) { return std::isfinite(p) && p >= std::numeric_limits<double>::min(); }
}  // namespace

const std::vector<DelayModel>& allDelayModels() {
  static const std::vector<DelayModel> all = {DelayModel::Shockley, DelayModel::AlphaPower,
                                              DelayModel::SubthresholdThesis, DelayModel::Subthreshold};
  return all;
}

std::string delayModelName(DelayModel m) {
  switch (m) {
    case DelayModel::Shockley: return "shockley";
    case DelayModel::AlphaPower: return "alpha_power";
    case DelayModel::SubthresholdThesis: return "subthreshold_thesis";
    case DelayModel::Subthreshold: return "subthreshold";
  }
  return "?";
}

double referenceVdd(DelayModel model) {
  return model == DelayModel::Shockley || model == DelayModel::AlphaPower ? 1.80 : 0.30;
}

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
