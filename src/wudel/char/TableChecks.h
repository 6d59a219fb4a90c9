#pragma once
#include <string>
#include <vector>

#include "wudel/char/CellData.h"

namespace wudel {

// Delays and transitions rise with load: every measured pair of neighbours along index_2 of every
// row must not decrease by more than `relSlack` of the larger value (a small slack absorbs the
// simulator's timestep noise at the lightest loads). Returns one line per violation.
std::vector<std::string> loadMonotonicityViolations(const NldmTable& t, const std::string& name,
                                                    double relSlack = 0.0);

}  // namespace wudel
