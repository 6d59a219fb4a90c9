#pragma once
#include <string>
#include <vector>

#include "wudel/char/CellData.h"

namespace wudel {

// Delays and transitions rise with load: every measured pair of neighbours along index_2 of every
// row must not decrease by more than the spec's table_load_slack of the larger value (none: one
// point that falls is a violation). Returns one line per violation; a pair with a flagged point is
// one too (it cannot be judged).
std::vector<std::string> loadMonotonicityViolations(const NldmTable& t, const std::string& name);

// An output transition set by the input ramp rather than by the load: the input slew of row i is
// at least kRampDominatedRatio times both transitions of the pair (j-1, j). There a transition
// that falls with load is physics, not a measurement fault: a heavier load delays the output edge
// to where the input ramp drives the gate harder. The kit's own libraries show it in the same
// regime (ss_100C_1v40: 49 rows, every one at slew/transition >= 3.28; tt_025C_1v80: 4 rows, >= 14.7).
constexpr double kRampDominatedRatio = 2.0;
bool rampDominated(const NldmTable& t, size_t i, size_t j);

// Violations of a transition table, split into those in the ramp-dominated regime and the rest.
struct TransitionViolations {
  std::vector<std::string> rampDominated, other;
};
TransitionViolations transitionLoadViolations(const NldmTable& t, const std::string& name);

}  // namespace wudel
