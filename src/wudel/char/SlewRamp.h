#pragma once
#include "wudel/kit/LibertyHeader.h"

namespace wudel {

// Liberty slew definition: a table slew is the time between the slew thresholds divided by
// slew_derate_from_library. A linear full-swing ramp therefore lasts
//   slew * derate / ((upper - lower) / 100),
// 1/0.6 of the table value with sky130's 20 %/80 % thresholds; a full-swing ramp equal to the
// table slew would drive every point with a 40 % too steep edge.
double fullSwingRamp(double tableSlew, const LibertyHeader& h, bool rising);

// The table value of a measured threshold-to-threshold output transition (same time unit).
double tableTransition(double thresholdTime, const LibertyHeader& h);

}  // namespace wudel
