#include "wudel/playback/DeviceLaw.h"

#include <cmath>

#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/DeckTemplate.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {
std::string num(double v) { return deckNumber(v); }
}  // namespace

const std::vector<DelayModel>& playedLaws() {
  static const std::vector<DelayModel> laws = {DelayModel::Shockley, DelayModel::AlphaPower, DelayModel::Subthreshold};
  return laws;
}

std::string lawSubckt(DelayModel law) {
  if (law == DelayModel::SubthresholdThesis || law == DelayModel::SubthresholdRestored || law == DelayModel::Oracle ||
      law == DelayModel::OracleSub)
    throw Error("playback: " + delayModelName(law) + " is a delay ratio, not a device law");
  return DeckTemplate::load("playback/" + delayModelName(law) + ".inc").text();
}

std::string lawInstance(DelayModel law, const Transistor& t, const DeviceFits& fit, double fitWUm, double fitLUm) {
  if (!(fitWUm > 0) || !(fitLUm > 0) || !(t.wUm > 0) || !(t.lUm > 0))
    throw Error("playback: " + t.name + " or its fitted sweep has no width or length");
  // Currents scale with W/L at the law's own length: the fit's prefactor times this ratio.
  const double scale = (t.wUm / t.lUm) / (fitWUm / fitLUm);
  std::string line = t.name + " " + t.drain + " " + t.gate + " " + t.source + " law_" + delayModelName(law) +
                     " pol=" + (t.isNmos() ? "1" : "-1");
  switch (law) {
    case DelayModel::Shockley:
      line += " k=" + num(fit.shockley.k * scale) + " vth=" + num(fit.shockley.vth) + " gleak=" + num(kLawLeakSiemens);
      break;
    case DelayModel::AlphaPower:
      line += " id0=" + num(fit.alphaPower.id0 * scale) + " vd0=" + num(fit.alphaPower.vd0) +
              " alpha=" + num(fit.alphaPower.alpha) + " vth=" + num(fit.alphaPower.vth) + " vdd=" + num(fit.alphaPower.vdd) +
              " gleak=" + num(kLawLeakSiemens);
      break;
    case DelayModel::Subthreshold:
      line += " mu0cox=" + num(fit.subthreshold.mu0Cox) + " wl=" + num(t.wUm / t.lUm) + " vth=" + num(fit.subthreshold.vth) +
              " n=" + num(fit.subthreshold.n) + " eta=" + num(fit.subthreshold.eta);
      break;
    case DelayModel::SubthresholdThesis:
    case DelayModel::SubthresholdRestored:
    case DelayModel::Oracle:
    case DelayModel::OracleSub:
      throw Error("playback: " + delayModelName(law) + " is a delay ratio, not a device law");
  }
  return line;
}

double lawDeviceCurrent(DelayModel law, const DeviceFits& fit, double vgs, double vds, double tempC) {
  switch (law) {
    case DelayModel::Shockley: {
      const double ov = vgs - fit.shockley.vth;
      double i = 0;
      if (ov > 0) i = vds < ov ? fit.shockley.k * (ov * vds - 0.5 * vds * vds) : fit.shockley.current(vgs);
      return i + kLawLeakSiemens * vds;
    }
    case DelayModel::AlphaPower:
      return fit.alphaPower.current(vgs, vds) + kLawLeakSiemens * vds;
    case DelayModel::Subthreshold: {
      SubthresholdParams p = fit.subthreshold;
      p.tempC = tempC;
      const double vt = thermalVoltage(tempC);
      const double x = (vgs - p.vth + p.eta * vds) / (p.n * vt);
      const double factor = 1 - std::exp(-vds / vt);
      if (x < kLawExpLimit) return p.current(vgs, vds) * factor;
      return p.mu0Cox * p.wOverL * vt * vt * std::exp(kLawExpLimit) * (1 + x - kLawExpLimit) * factor;
    }
    case DelayModel::SubthresholdThesis:
    case DelayModel::SubthresholdRestored:
    case DelayModel::Oracle:
    case DelayModel::OracleSub: break;
  }
  throw Error("playback: " + delayModelName(law) + " is a delay ratio, not a device law");
}

}  // namespace wudel
