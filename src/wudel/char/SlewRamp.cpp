#include "wudel/char/SlewRamp.h"

namespace wudel {

double fullSwingRamp(double tableSlew, const LibertyHeader& h, bool rising) {
  double span = rising ? h.slewUpperPctRise - h.slewLowerPctRise : h.slewUpperPctFall - h.slewLowerPctFall;
  return tableSlew * h.slewDerate / (span / 100.0);
}

double tableTransition(double thresholdTime, const LibertyHeader& h) { return thresholdTime / h.slewDerate; }

}  // namespace wudel
