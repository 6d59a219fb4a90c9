#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/device/DeviceModels.h"

namespace wudel {

// What the delay models need from the device that drives an edge (nfet_01v8 for a falling output,
// the cell's pfet, pfet_01v8_hvt in the hd cells, for a rising one). All magnitudes.
struct EdgeDevice {
  std::string model;          // sky130_fd_pr__nfet_01v8, ...
  double vthRegion = 0;       // V, extracted threshold bounding the VDD regions (max-gm Vth)
  double vthShockley = 0;     // V, Shockley fit
  double vthAlpha = 0;        // V, alpha-power fit
  double alpha = 0;           // alpha-power fit
  double m = 0;               // slope factor from the swing
  double dibl = 0;            // V/V, the thesis's lambda
  SubthresholdParams sub;     // n, eta, mu0Cox, vth of the subthreshold fit
};

// The analytic delay models compared against measured chain delays. Each gives the shape g(VDD)
// with delay proportional to g; a model is calibrated once at a reference VDD:
//   predicted(V) = measured(Vref) * g(V) / g(Vref).
enum class DelayModel {
  Shockley,           // g = V / (V - Vth)^2
  AlphaPower,         // g = V / (V - Vth)^alpha
  SubthresholdThesis, // thesis eq. 5.6: delay(V2)/delay(V1) = exp(-lambda (V2 - V1) / (2 m VT))
  Subthreshold,       // g = V / Isub(Vgs = Vds = V), Isub = mu0Cox W/L VT^2 exp((V - Vth + eta V)/(n VT))
};

const std::vector<DelayModel>& allDelayModels();
std::string delayModelName(DelayModel m);  // shockley, alpha_power, subthreshold_thesis, subthreshold

// g(V); empty where the model has no value (above-threshold models at VDD <= Vth).
std::optional<double> delayShape(DelayModel model, const EdgeDevice& dev, double vdd, double tempC);

// measured(Vref) * g(V)/g(Vref); empty when either shape is undefined.
std::optional<double> predictDelay(DelayModel model, const EdgeDevice& dev, double vdd, double vref,
                                   double measuredAtRef, double tempC);

// A perturbed point predicted from its nominal twin (the PVT study, thesis section 5.7):
//   measuredNominal * g(devPert, vPert, tPert) / g(devNom, vNom, tNom).
std::optional<double> predictPerturbed(DelayModel model, const EdgeDevice& devNom, const EdgeDevice& devPert,
                                       double vNom, double vPert, double tNom, double tPert, double measuredNominal);

// The thesis's analytic PVT ratios delay2/delay1 (section 5.7, eqs. 5.5-5.7 there), with n = m:
//   Vth: exp((Vt2 - Vt1)/(n VT));  VDD: (V1/V2) exp((V1 - V2)/(n VT));
//   temperature: (T1/T2)^(2+UTE) exp((Vt - KT1 - VDD)(T1 - T2) q/(n k T1 T2)), UTE = -1.85, KT1 = -0.25.
double thesisVthRatio(double dVth, double m, double tempC);
double thesisVddRatio(double v1, double v2, double m, double tempC);
double thesisTempRatio(double t1C, double t2C, double vth, double vdd, double m);

// The calibration VDD of each model (volts): the above-threshold laws in their own region,
// the subthreshold models in theirs.
double referenceVdd(DelayModel model);

}  // namespace wudel
