#include "wudel/char/SwitchingEnergy.h"

#include <algorithm>

namespace wudel {

double supplyEnergy(double charge, double vdd) { return -charge * vdd; }

double leakageEnergy(const EdgeWindow& w) {
  double c = std::clamp(w.cross, w.start, w.end);
  return supplyEnergy(w.currentBefore, w.vdd) * (c - w.start) + supplyEnergy(w.currentAfter, w.vdd) * (w.end - c);
}

double loadSwitchingEnergy(double loadF, double vdd) { return 0.5 * loadF * vdd * vdd; }

double internalEnergy(const EdgeWindow& w) {
  return supplyEnergy(w.charge, w.vdd) - leakageEnergy(w) - loadSwitchingEnergy(w.loadF, w.vdd);
}

}  // namespace wudel
