// Interpolation off the grid: on data that no straight line or plane fits, every answer depends on
// which interval (or cell) the code picks, so a lookup one interval off fails. Each expected value
// is this file's own linear (or log-linear) formula on the interval the point lies in, named here.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <vector>

#include "wudel/char/ShippedCompare.h"
#include "wudel/device/IvExtraction.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LibertyDriverWaveform.h"
#include "wudel/mc/Statistics.h"
#include "wudel/spice/StepControl.h"
#include "wudel/verify/PathGates.h"

using namespace wudel;

namespace {

const std::vector<double> kSlews{0.01, 0.1, 0.5, 1.5};
const std::vector<double> kLoads{0.001, 0.01, 0.05};

// Curved in both axes and across them: every corner of every cell differs.
double surface(double s, double c) { return 0.02 + s * s + 3 * std::sqrt(c) + 5 * s * c * c * 100; }

NldmTable curvedTable() {
  NldmTable t;
  t.index1 = kSlews;
  t.index2 = kLoads;
  for (double s : kSlews) {
    t.values.emplace_back();
    for (double c : kLoads) t.values.back().push_back({surface(s, c), ""});
  }
  return t;
}

// Bilinear in cell (i, j), i.e. between slews i, i+1 and loads j, j+1; outside the cell the same
// plane continued (extrapolation).
double inCell(size_t i, size_t j, double s, double c) {
  double u = (s - kSlews[i]) / (kSlews[i + 1] - kSlews[i]);
  double v = (c - kLoads[j]) / (kLoads[j + 1] - kLoads[j]);
  return (1 - u) * (1 - v) * surface(kSlews[i], kLoads[j]) + u * (1 - v) * surface(kSlews[i + 1], kLoads[j]) +
         (1 - u) * v * surface(kSlews[i], kLoads[j + 1]) + u * v * surface(kSlews[i + 1], kLoads[j + 1]);
}

}  // namespace

TEST(OffGrid, BilinearLookupInTheRightCellAndExtrapolatedFromTheEndCells) {
  auto t = curvedTable();
  struct Case {
    double s, c;
    size_t i, j;
    const char* where;
  } cases[] = {
      {0.3, 0.004, 1, 0, "inside: second slew interval, first load interval"},
      {0.05, 0.03, 0, 1, "inside: first slew interval, last load interval"},
      {1.2, 0.04, 2, 1, "last interval of both axes"},
      {0.5, 0.02, 2, 1, "on a slew index point, off in load"},
      {2.5, 0.08, 2, 1, "beyond both ends: the last cell's plane"},
      {0.005, 0.0004, 0, 0, "below both starts: the first cell's plane"},
      {2.0, 0.0005, 2, 0, "beyond in slew, below in load"},
  };
  for (auto& k : cases) {
    auto v = lookup(t, k.s, k.c);
    ASSERT_TRUE(v.has_value()) << k.where;
    EXPECT_NEAR(*v, inCell(k.i, k.j, k.s, k.c), 1e-12) << k.where;
    // The neighbouring cells would answer differently (the data is no plane), except on an index
    // point, where two cells meet.
    if (std::find(kSlews.begin(), kSlews.end(), k.s) != kSlews.end()) continue;
    if (k.i + 2 < kSlews.size()) {
      EXPECT_GT(std::fabs(inCell(k.i + 1, k.j, k.s, k.c) - *v), 1e-4) << k.where;
    }
    if (k.i > 0) {
      EXPECT_GT(std::fabs(inCell(k.i - 1, k.j, k.s, k.c) - *v), 1e-4) << k.where;
    }
    size_t otherJ = k.j == 0 ? 1 : 0;
    EXPECT_GT(std::fabs(inCell(k.i, otherJ, k.s, k.c) - *v), 1e-4) << k.where;
  }
}

namespace {
// Three slews; per level the time curves in slew, and the levels are unevenly spaced in time.
DriverWaveformTable curvedWaveform() {
  DriverWaveformTable w;
  w.name = "w";
  w.slews = {0.02, 0.1, 0.6};
  w.levels = {0, 0.3, 0.5, 0.9, 1};
  for (double s : w.slews) {
    w.times.emplace_back();
    for (double v : w.levels) w.times.back().push_back(s * s * 2 + s * v * v * 3 + 0.001 * v);
  }
  return w;
}

double timeBetween(const DriverWaveformTable& w, size_t lo, size_t level, double slew) {
  double a = (slew - w.slews[lo]) / (w.slews[lo + 1] - w.slews[lo]);
  return w.times[lo][level] + a * (w.times[lo + 1][level] - w.times[lo][level]);
}
}  // namespace

TEST(OffGrid, DriverWaveformTimesPerLevelInTheRightSlewInterval) {
  auto w = curvedWaveform();
  struct Case {
    double slew;
    size_t lo;
  } cases[] = {{0.05, 0}, {0.4, 1}, {0.9, 1}, {0.01, 0}};  // first, last, beyond the last, below the first
  for (auto& k : cases) {
    auto t = waveformTimesAt(w, k.slew);
    ASSERT_EQ(t.size(), w.levels.size());
    for (size_t m = 0; m < w.levels.size(); ++m)
      EXPECT_NEAR(t[m], timeBetween(w, k.lo, m, k.slew), 1e-15) << "slew " << k.slew << " level " << w.levels[m];
    EXPECT_GT(std::fabs(timeBetween(w, 1 - k.lo, 3, k.slew) - t[3]), 1e-4) << "the other interval differs";
  }
}

// An edge (seconds, fraction done) with unequal segments: the 20 % and 80 % points lie inside
// segments, 80 % in the last one, so the slew is the difference of two interpolated times.
TEST(OffGrid, EdgeSlewCrossesTheThresholdsInsideTheirSegments) {
  LibertyHeader h;
  h.slewLowerPctRise = 20;
  h.slewUpperPctRise = 80;
  h.slewLowerPctFall = 30;
  h.slewUpperPctFall = 70;
  std::vector<std::pair<double, double>> e = {{0, 0}, {1e-9, 0.1}, {2e-9, 0.5}, {2.5e-9, 0.75}, {4.5e-9, 1}};
  double t20 = 1e-9 + (0.2 - 0.1) / 0.4 * 1e-9;          // in (0.1, 0.5)
  double t80 = 2.5e-9 + (0.8 - 0.75) / 0.25 * 2e-9;      // in (0.75, 1), the last segment
  EXPECT_NEAR(edgeSlewSeconds(e, h, true), t80 - t20, 1e-21);
  // Falling: fraction done from VDD down, so 70 % of VDD is 0.3 done and 30 % is 0.7 done.
  double t03 = 1e-9 + (0.3 - 0.1) / 0.4 * 1e-9, t07 = 2e-9 + (0.7 - 0.5) / 0.25 * 0.5e-9;
  EXPECT_NEAR(edgeSlewSeconds(e, h, false), t07 - t03, 1e-21);
}

// Log-linear in VDD between the measured corners (1.80, 0.35, 0.25 V), flat outside: trtol is
// 0.3, 0.1 and 0.02 there.
TEST(OffGrid, StepControlLogLinearBetweenItsCorners) {
  auto logLinear = [](double v, double v0, double y0, double v1, double y1) {
    return std::exp(std::log(y0) + (v - v0) / (v1 - v0) * (std::log(y1) - std::log(y0)));
  };
  EXPECT_NEAR(stepControlTrtol(1.0), logLinear(1.0, 0.35, 0.1, 1.8, 0.3), 1e-12);
  EXPECT_NEAR(stepControlTrtol(0.3), logLinear(0.3, 0.25, 0.02, 0.35, 0.1), 1e-12);
  EXPECT_NEAR(stepControlTrtol(0.5), logLinear(0.5, 0.35, 0.1, 1.8, 0.3), 1e-12);
  EXPECT_DOUBLE_EQ(stepControlTrtol(2.0), 0.3);
  EXPECT_DOUBLE_EQ(stepControlTrtol(0.2), 0.02);
  EXPECT_NEAR(stepControlAbstol(0.3), logLinear(0.3, 0.25, 1e-17, 0.35, 1e-16), 1e-28);
  EXPECT_NEAR(stepControlAbstol(1.2), logLinear(1.2, 0.35, 1e-16, 1.8, 1e-14), 1e-26);
}

// Type 7 at n = 5: h = 4p; p = 0.9 and 0.99 lie in the last interval (samples 3 and 4), p = 0.3 in
// the second. The samples double each step, so no straight line through them answers.
TEST(OffGrid, QuantileType7InsideItsLastInterval) {
  std::vector<double> x = {1, 2, 4, 8, 16};
  EXPECT_DOUBLE_EQ(quantile(x, 0.9), 8 + (3.6 - 3) * (16 - 8));
  EXPECT_DOUBLE_EQ(quantile(x, 0.99), 8 + (3.96 - 3) * (16 - 8));
  EXPECT_DOUBLE_EQ(quantile(x, 0.3), 2 + (1.2 - 1) * (4 - 2));
}

// The criterion crossed log-linearly between the two samples around it; a leakage floor that
// rises above the criterion and dips below it again is not the crossing: the last upward one is.
TEST(OffGrid, ConstantCurrentVthLogLinearInItsInterval) {
  IvCurve c;
  c.fixedV = 0.05;
  c.x = {0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6};
  c.id = {5e-10, 2e-9, 6e-10, 3e-9, 4e-8, 9e-7, 2e-5};
  auto between = [&](size_t i, double crit) {
    return c.x[i] + (std::log(crit) - std::log(c.id[i])) / (std::log(c.id[i + 1]) - std::log(c.id[i])) * 0.1;
  };
  EXPECT_NEAR(constantCurrentVth(c, 1e-7), between(4, 1e-7), 1e-12);  // 4e-8 .. 9e-7
  EXPECT_NEAR(constantCurrentVth(c, 5e-6), between(5, 5e-6), 1e-12);  // the last interval
  // 1e-9 is crossed upward at 0..0.1 V (the floor) and for good at 0.2..0.3 V.
  EXPECT_NEAR(constantCurrentVth(c, 1e-9), between(2, 1e-9), 1e-12);
  EXPECT_GT(std::fabs(between(0, 1e-9) - between(2, 1e-9)), 0.1);
}
