#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/device/DeviceModels.h"
#include "wudel/device/IvSweep.h"

namespace wudel {

// What the delay models need from the device that drives an edge (nfet_01v8 for a falling output,
// the cell's pfet, pfet_01v8_hvt in the hd cells, for a rising one). All magnitudes.
struct EdgeDevice {
  std::string model;          // sky130_fd_pr__nfet_01v8, ...
  double vthRegion = 0;       // V, the one threshold bounding the VDD regions (DeviceParams::vth)
  double vthShockley = 0;     // V, Shockley fit
  double vthAlpha = 0;        // V, alpha-power fit
  double alpha = 0;           // alpha-power fit
  double m = 0;               // slope factor from the swing
  double dibl = 0;            // V/V, the thesis's lambda
  SubthresholdParams sub;     // n, eta, mu0Cox, vth of the subthreshold fit
  IvCurve diag;               // the device's own simulated Id at Vgs = Vds (the oracle's current)
};

// The analytic delay models compared against measured chain delays. Each gives the shape g(VDD)
// with delay proportional to g; a model is calibrated once at a reference VDD:
//   predicted(V) = measured(Vref) * g(V) / g(Vref).
enum class DelayModel {
  Shockley,           // g = V / (V - Vth)^2
  AlphaPower,         // g = V / (V - Vth)^alpha
  SubthresholdThesis, // thesis eq. 5.6: delay(V2)/delay(V1) = exp(-lambda (V2 - V1) / (2 m VT))
  Subthreshold,       // g = V / Isub(Vgs = Vds = V), Isub = mu0Cox W/L VT^2 exp((V - Vth + eta V)/(n VT))
  // Thesis eq. 5.4 with its current kept a function of VDD (our restoration: the thesis's eq. 5.5
  // holds It constant while It = mu Cox W/L (m-1) VT^2 exp((VGS - Vth)/(m VT)) has VGS = VDD):
  //   g = B(V) / (lambda^2 V It(V)),  B = (lambda V/2 + m VT) e^(-lambda V/(2 m VT)) - (lambda V + m VT) e^(-lambda V/(m VT))
  SubthresholdRestored,
  // No law: g = V / Id(V, V) with Id the device's own simulated current at Vgs = Vds = V
  // (EdgeDevice::diag). delay = C V / I with C constant: what any law of the current can reach.
  // Calibrated where the above-threshold laws are (Oracle) and where the subthreshold laws are
  // (OracleSub), so that each law has the floor of its own calibration beside it.
  Oracle,
  OracleSub,
};

const std::vector<DelayModel>& allDelayModels();
// shockley, alpha_power, subthreshold_thesis, subthreshold, thesis_restored, oracle, oracle_sub
std::string delayModelName(DelayModel m);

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

// The calibration VDD of each model (volts), inside the region the model claims (lawRegion): the
// above-threshold laws at the top of the grid, the subthreshold laws at its bottom. The oracle
// claims every region: oracle is calibrated where the above-threshold laws are, oracle_sub where
// the subthreshold laws are.
double referenceVdd(DelayModel model);
// The VDD region (BiasRegion.h) a model claims to describe; "" for the oracles, which claim all.
std::string lawRegion(DelayModel model);

}  // namespace wudel
