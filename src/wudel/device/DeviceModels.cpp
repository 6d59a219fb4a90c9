#include "wudel/device/DeviceModels.h"

#include <cmath>

namespace wudel {

namespace {
constexpr double kBoltzmann = 1.380649e-23;   // J/K (exact, SI 2019)
constexpr double kElectron = 1.602176634e-19;  // C (exact, SI 2019)
constexpr double kZeroCelsius = 273.15;        // K
}  // namespace

double thermalVoltage(double tempC) {
  return kBoltzmann * (tempC + kZeroCelsius) / kElectron;
}

double ShockleyParams::current(double vgs) const {
  double ov = vgs - vth;
  return ov <= 0 ? 0.0 : 0.5 * k * ov * ov;
}

double AlphaPowerParams::current(double vgs, double vds) const {
  double ov = vgs - vth;
  if (ov <= 0 || vds <= 0) return 0.0;
  double r = ov / (vdd - vth);
  double idsat = id0 * std::pow(r, alpha);
  double vdsat = vd0 * std::pow(r, alpha / 2);
  return vds < vdsat ? idsat / vdsat * vds : idsat;
}

double SubthresholdParams::current(double vgs, double vds) const {
  double vt = thermalVoltage(tempC);
  return mu0Cox * wOverL * vt * vt * std::exp((vgs - vth + eta * vds) / (n * vt));
}

}  // namespace wudel
