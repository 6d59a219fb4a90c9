#include "wudel/spice/RetryPolicy.h"

namespace wudel {

const std::vector<RetryRung>& retryLadder() {
  static const std::vector<RetryRung> ladder = {
      {"reltol=1e-3", 1},
      // Gear damps trapezoidal ringing, the usual cause of "timestep too small" on slow edges.
      {"method=gear reltol=1e-4", 4},
      {"method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7 itl4=100", 16},
  };
  return ladder;
}

}  // namespace wudel
