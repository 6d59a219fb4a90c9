#pragma once
#include <cstddef>
#include <vector>

namespace wudel {

// The off-grid check's points, by a fixed rule rather than a draw, so that every run of a grid
// judges the same places and every interval of each axis is judged.
//
// The rule, on a grid of S slews and L loads (s = S - 1 slew intervals, l = L - 1 load intervals,
// n = max(s, l)): for k = 0 .. n - 1, slew interval i = floor(k s / n) and load interval
// j = floor(k l / n); the diagonal point sits in intervals (i, j), the anti-diagonal point in
// (i, l - 1 - j); each at the geometric midpoint of its two intervals (sqrt(x_i x_i+1)). Every slew
// interval and every load interval is visited on each diagonal, and the four corner cells of the
// grid (the last interval of each axis with the other axis's first and last) are among the points.
// A cell both diagonals reach (l odd, its middle load interval) is kept once: 2n points when l is
// even. Points are ordered by slew, then load.
struct HeldOutRulePoint {
  double slew = 0, load = 0;              // library units, as the grid
  size_t slewInterval = 0, loadInterval = 0;  // index of the grid point below
};

// Throws Error when an axis has fewer than two points, or a point that is not finite and positive,
// or is not strictly ascending: such a grid has no interval to judge.
std::vector<HeldOutRulePoint> heldOutRulePoints(const std::vector<double>& slews, const std::vector<double>& loads);

}  // namespace wudel
