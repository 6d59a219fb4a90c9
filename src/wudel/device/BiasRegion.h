#pragma once
#include <string>

namespace wudel {

// The study's regions of operation, for a device's Vgs = Vds bias and for a chain's VDD alike,
// bounded by one threshold: the device's constant-current Vth on its Vgs = Vds sweep
// (DeviceParams::vth). A switching stage's device starts its edge with VDD on gate and drain, so
// the threshold that says whether the stage runs in weak or strong inversion is the one on that
// bias line; the constant-current criterion reads it off the measured current, with no tangent
// drawn and no law assumed.
//   sub:   v < Vth
//   near:  Vth <= v < Vth + kNearBand
//   super: v >= Vth + kNearBand
constexpr double kNearBand = 0.20;  // V
std::string biasRegion(double v, double vth);

}  // namespace wudel
