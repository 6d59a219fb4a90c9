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

}  // namespace wudel
