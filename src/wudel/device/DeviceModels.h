#pragma once
#include <string>

namespace wudel {

// VT = kT/q with T = tempC + 273.15 K. The one place in WUDEL where VT is computed.
double thermalVoltage(double tempC);

// All voltages and currents are magnitudes (a pfet's |Vgs|, |Vds|, |Id|).

// Shockley square law in saturation: Id = K/2 (Vgs - Vth)^2, 0 below Vth.
struct ShockleyParams {
  double k = 0;    // A/V^2
  double vth = 0;  // V
  double current(double vgs) const;
};

// Sakurai-Newton alpha-power law, as the thesis writes it (piecewise linear in Vds):
//   Id0' = Id0 ((Vgs-Vth)/(VDD-Vth))^alpha,  VD0' = VD0 ((Vgs-Vth)/(VDD-Vth))^(alpha/2)
//   Id = (Id0'/VD0') Vds below VD0', Id0' above, 0 below Vth.
struct AlphaPowerParams {
  double id0 = 0;    // A, saturation current at Vgs = VDD
  double vd0 = 0;    // V, saturation voltage at Vgs = VDD
  double alpha = 0;  // velocity saturation index
  double vth = 0;    // V
  double vdd = 0;    // V, the reference supply (fixed, not fitted)
  double current(double vgs, double vds) const;
};

// Subthreshold (thesis): Isub = mu0 Cox (W/L) Vt^2 exp((Vgs - Vth + eta Vds)/(n Vt)).
// mu0Cox and Vth only enter as a product with the exponential, so one of them must be fixed:
// Vth is fixed to the one extracted threshold (DeviceParams::vth) and mu0Cox is fitted (an effective value).
struct SubthresholdParams {
  double mu0Cox = 0;  // A/V^2
  double vth = 0;     // V (fixed at fit time)
  double n = 0;       // slope factor
  double eta = 0;     // DIBL, V/V
  double wOverL = 0;
  double tempC = 25;  // the temperature the parameters were fitted at
  double current(double vgs, double vds) const;
};

}  // namespace wudel
