#pragma once
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "wudel/device/DeviceModels.h"
#include "wudel/device/IvExtraction.h"
#include "wudel/device/IvSweep.h"

namespace wudel {

struct IvPoint {
  double vgs = 0, vds = 0, id = 0;  // magnitudes
};

// Fits on the given points (each model on the region it claims); a guess seeds the fit and
// carries the fixed fields (AlphaPower vdd; Subthreshold vth, wOverL, tempC).
// Relative current error is minimised (log error for the subthreshold model). Throws
// wudel::Error with the reason when the fit does not converge. `rms`, when given, receives the
// root mean square of the minimised residual at the solution.
ShockleyParams fitShockley(const std::vector<IvPoint>& pts, ShockleyParams guess, double* rms = nullptr);
// Id0, alpha and Vth on saturation on-currents: the points' vds is not read, each is taken as
// Id0 ((Vgs - Vth)/(VDD - Vth))^alpha. VD0 keeps the guess's value.
AlphaPowerParams fitAlphaPowerSaturation(const std::vector<IvPoint>& pts, AlphaPowerParams guess, double* rms = nullptr);
// VD0 alone, the other parameters held: it only shapes the current below saturation.
AlphaPowerParams fitAlphaPowerVd0(const std::vector<IvPoint>& pts, AlphaPowerParams fixed, double* rms = nullptr);
SubthresholdParams fitSubthreshold(const std::vector<IvPoint>& pts, SubthresholdParams guess, double* rms = nullptr);

// |model - measured| / measured over the points of one region.
struct RegionError {
  std::string region;    // sub, near, super (of Vgs = Vds against Vth, BiasRegion.h), or fit (the fit's own points)
  double vgsLo = 0, vgsHi = 0;
  int points = 0;
  double median = 0, worst = 0;
};
// The points with vgs in [lo, hi] and a positive current; none: zero points and no figures.
RegionError regionError(const std::string& region, double lo, double hi, const std::vector<IvPoint>& pts,
                        const std::function<double(const IvPoint&)>& model);

// One fit: its window in words, how many points it had and the RMS of the residual it minimised.
struct FitWindow {
  std::string name;      // fit, or fit_vd0 for the alpha-power law's second step
  std::string window;    // which points, in words
  std::string residual;  // relative (model/measured - 1) or log (ln(model/measured))
  int points = 0;
  double rms = 0;
};

struct ModelFitReport {
  std::string model;  // shockley, alpha_power, subthreshold
  std::vector<std::pair<std::string, double>> params;
  std::vector<FitWindow> windows;
  std::vector<RegionError> errors;  // sub, near, super on the Vgs = Vds sweep, then one per window
};

struct DeviceFits {
  ShockleyParams shockley;
  AlphaPowerParams alphaPower;
  SubthresholdParams subthreshold;
  // Regions of Vgs = Vds (BiasRegion.h) bounded by DeviceParams::vth; the sub region starts at
  // vgsFloor, where the Vgs = Vds current first exceeds floorCurrent, kFloorOverOffCurrent times
  // the current at Vgs = 0 (below it leakage, not the gate, sets the current).
  double vth = 0, vgsFloor = 0, floorCurrent = 0;
  std::vector<ModelFitReport> reports;
};

// Where each law is fitted (the data it describes):
//   square law, alpha-power law (Id0, alpha, Vth): saturation on-currents, Vgs = Vds in the super
//     region; the alpha-power law's VD0 then on the Id-Vds curves at gate biases in that region;
//   subthreshold law: Vgs in the sub region, above the leakage floor, at every drain bias from
//     kSubFitVdsMin up to Vth (the Id-Vgs curves and the Vgs = Vds sweep): the drain biases a
//     subthreshold stage has, for its DIBL term.
constexpr double kSubFitVdsMin = 0.1;  // V: below it the law's missing (1 - exp(-Vds/VT)) dominates
constexpr double kFloorOverOffCurrent = 100;  // the leakage floor over the current at Vgs = 0

DeviceFits fitDeviceModels(const DeviceSweep& sweep, const DeviceParams& params);

}  // namespace wudel
