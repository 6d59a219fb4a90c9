#include "wudel/device/BiasRegion.h"

namespace wudel {

std::string biasRegion(double v, double vth) {
  if (v < vth) return "sub";
  if (v < vth + kNearBand) return "near";
  return "super";
}

}  // namespace wudel
