#pragma once
#include <cstdint>
#include <optional>
#include <vector>

namespace wudel {

// The quantile levels reported for every Monte Carlo distribution (as fractions).
const std::vector<double>& reportedQuantileLevels();  // 0.00135 0.01 0.05 0.25 0.5 0.75 0.95 0.99 0.99865

// Hyndman & Fan type 7 (linear interpolation between order statistics at h = (n-1)p; R's and
// numpy's default). Below 1/(n-1) or above 1-1/(n-1) it interpolates toward the extreme sample, so
// 0.135 % and 99.865 % at n = 100 are essentially the minimum and maximum: see the intervals.
double quantile(std::vector<double> sorted, double p);  // sorted ascending, n >= 1

// Distribution-free confidence interval for the p-quantile from order statistics: the smallest
// symmetric pair (x_(l), x_(u)) with binomial coverage >= level. A side is empty when even the
// extreme sample does not reach the coverage (e.g. the 0.135 % quantile at n = 100).
struct Interval {
  std::optional<double> lo, hi;
};
Interval quantileInterval(const std::vector<double>& sorted, double p, double level = 0.95);

struct Moments {
  double mean = 0;
  double stdDev = 0;     // sample (n - 1) standard deviation
  double skewness = 0;   // adjusted Fisher-Pearson G1 = g1 sqrt(n(n-1))/(n-2)
};
Moments moments(const std::vector<double>& x);  // n >= 3

// Percentile bootstrap (fixed seed, B resamples) of the sample standard deviation.
Interval bootstrapStdDevInterval(const std::vector<double>& x, double level = 0.95, int resamples = 2000,
                                 std::uint64_t seed = 12345);

// LVF sigmas from quantiles: early = (q50 - q_lo)/z, late = (q_hi - q50)/z with q_lo, q_hi the
// Phi(-z), Phi(z) quantiles. We use z = Phi^-1(0.99) = 2.3263 (the 1 % and 99 % quantiles), because
// at 100 samples the 0.135 % / 99.865 % quantiles are just the extreme samples.
struct LvfSigmas {
  double early = 0, late = 0;
};
constexpr double kLvfZ = 2.3263478740408408;
constexpr double kLvfPLow = 0.01, kLvfPHigh = 0.99;
LvfSigmas lvfSigmas(const std::vector<double>& sorted);

// Everything reported for one distribution.
struct Summary {
  int n = 0;
  Moments m;
  std::vector<double> quantiles;            // at reportedQuantileLevels()
  std::vector<Interval> quantileCi;         // 95 % order-statistic intervals
  Interval stdDevCi;                        // 95 % bootstrap
  LvfSigmas lvf;
};
Summary summarize(std::vector<double> x);   // n >= 3

double normalQuantile(double p);            // Phi^-1, Acklam's rational approximation (|err| < 1.2e-9)

}  // namespace wudel
