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
// wudel::Error with the reason when the fit does not converge.
ShockleyParams fitShockley(const std::vector<IvPoint>& pts, ShockleyParams guess);
AlphaPowerParams fitAlphaPower(const std::vector<IvPoint>& pts, AlphaPowerParams guess);
SubthresholdParams fitSubthreshold(const std::vector<IvPoint>& pts, SubthresholdParams guess);

// |model - measured| / measured over the points of one region.
struct RegionError {
  std::string region;    // sub, near, super (of Vgs against Vth), or fit (the fit's own points)
  double vgsLo = 0, vgsHi = 0;
  int points = 0;
  double median = 0, worst = 0;
};
// The points with vgs in [lo, hi] and a positive current; none: zero points and no figures.
RegionError regionError(const std::string& region, double lo, double hi, const std::vector<IvPoint>& pts,
                        const std::function<double(const IvPoint&)>& model);

struct ModelFitReport {
  std::string model;  // shockley, alpha_power, subthreshold
  std::vector<std::pair<std::string, double>> params;
  std::string fitRegion;  // which points the fit used, in words
  std::vector<RegionError> errors;
};

struct DeviceFits {
  ShockleyParams shockley;
  AlphaPowerParams alphaPower;
  SubthresholdParams subthreshold;
  // Regions of Vgs on the Id-Vgs curve at the highest drain bias (VDD):
  //   sub  [vgsFloor, vth - nearHalfWidth), near [vth - w, vth + w], super (vth + w, vmax]
  // with vth the constant-current threshold at that Vds and vgsFloor where the current first
  // exceeds floorCurrent (below it junction leakage, not the channel, carries the current).
  double vthRegions = 0, vgsFloor = 0, floorCurrent = 0;
  std::vector<ModelFitReport> reports;
};

constexpr double kNearHalfWidth = 0.1;  // V

DeviceFits fitDeviceModels(const DeviceSweep& sweep, const DeviceParams& params);

}  // namespace wudel
