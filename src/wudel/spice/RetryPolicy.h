#pragma once
#include <string>
#include <vector>

namespace wudel {

// The ladder a failed deck climbs: each rung tightens the integration. Templates place {{OPTIONS}}
// on an .option line and divide their tran maxstep by {{MAXSTEP_DIVISOR}}.
struct RetryRung {
  std::string options;     // text after ".option"
  int maxstepDivisor;
};

const std::vector<RetryRung>& retryLadder();

// Every analysis a deck runs stops after this many written time (or sweep) points (ngspice's
// `stop after`, which each template sets from {{MAX_TIMEPOINTS}}). With ngspice's own counts
// (itl1 Newton iterations per DC point, itl2 per DC-sweep point, itl4 per time point before the
// step is cut, the minimum step before "timestep too small") it bounds a deck without a clock.
constexpr long kMaxTimePoints = 2000000;

}  // namespace wudel
