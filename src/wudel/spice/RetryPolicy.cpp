#include "wudel/spice/RetryPolicy.h"

namespace wudel {

const std::vector<RetryRung>& retryLadder() {
  static const std::vector<RetryRung> ladder = {
      // gmin 1e-15 S on every rung: ngspice's default 1e-12 S across every junction competes with
      // the picoampere currents of subthreshold cells (nor4_1 at 0.30 V: high level 77 % of VDD at
      // 1e-12 S, 98.9 % at 1e-15 S and at 1e-18 S, i.e. converged).
      {"reltol=1e-3 gmin=1e-15", 1},
      // Gear damps trapezoidal ringing, the usual cause of "timestep too small" on slow edges.
      {"method=gear reltol=1e-4 gmin=1e-15", 4},
      {"method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7 itl4=100 gmin=1e-15", 16},
  };
  return ladder;
}

}  // namespace wudel
