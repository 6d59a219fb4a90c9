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

// LVF one-sided sigmas at z, the quantile the statistical path gate judges (the spec's
// sta.pocv_checked_quantile_z, 1.645: the 5 % and 95 % quantiles):
//   early = (Q(0.5) - Q(Phi(-z))) / z,  late = (Q(Phi(z)) - Q(0.5)) / z,
// each quantile by the Harrell-Davis estimator (util/HarrellDavis.h), so that OpenSTA's
// early = nominal - z sigma_early and late = nominal + z sigma_late land on the distribution's own
// quantiles there (the nominal is the median of a delay monotone in the devices' Gaussian
// parameters). Measured on 200 normal samples of 100 (tests/mc_test.cpp): these scatter less than
// the 1 % / 99 % quantiles did (the extreme samples of 100) and less than a shifted lognormal through
// the 15.87 / 50 / 84.13 % quantiles extrapolated to z. Throws wudel::Error when a side has no spread.
struct LvfSigmas {
  double early = 0, late = 0;
};
LvfSigmas lvfSigmas(const std::vector<double>& sorted, double z);

// The skewness of the shifted lognormal through the same three Harrell-Davis quantiles (5, 50, 95 %
// at z = 1.645): with r = (Q95 - Q50) / (Q50 - Q05), shape s = ln(r) / z, skewness
// sign(s) (exp(s^2) + 2) sqrt(exp(s^2) - 1) (0 for a symmetric sample, the mirror for a left skew).
// The sample's third moment is no estimate at 100 samples of a heavy tail: it is its top sample's
// (inv_1's cell_rise at 0.35 V, seed 18 at 3 x the median, gave 2.1 where 400 other chips give 1.2).
double lvfFittedSkewness(double early, double late, double z);

// The five LVF statistics of one distribution: the sigmas above, the sample standard deviation, the
// mean less the nominal, the fitted skewness above.
struct LvfStatistics {
  double early = 0, late = 0, stdDev = 0, meanShift = 0, skewness = 0;
};
LvfStatistics lvfStatistics(const std::vector<double>& sorted, double nominal, double z);
// 95 % percentile-bootstrap interval of each (fixed seed, `resamples` draws of the sample's size).
struct LvfIntervals {
  LvfStatistics lo, hi;
};
LvfIntervals lvfBootstrap(const std::vector<double>& x, double nominal, double z, int resamples = 1000,
                          std::uint64_t seed = 20261217);

// Everything reported for one distribution.
struct Summary {
  int n = 0;
  Moments m;
  std::vector<double> quantiles;            // at reportedQuantileLevels()
  std::vector<Interval> quantileCi;         // 95 % order-statistic intervals
  Interval stdDevCi;                        // 95 % bootstrap
  LvfSigmas lvf;
};
Summary summarize(std::vector<double> x, double lvfZ);   // n >= 3

double normalQuantile(double p);            // Phi^-1, Acklam's rational approximation (|err| < 1.2e-9)

}  // namespace wudel
