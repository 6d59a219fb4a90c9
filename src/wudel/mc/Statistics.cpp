#include "wudel/mc/Statistics.h"

#include <algorithm>
#include <cmath>
#include <random>

#include "wudel/util/Error.h"
#include "wudel/util/HarrellDavis.h"

namespace wudel {

const std::vector<double>& reportedQuantileLevels() {
  static const std::vector<double> levels = {0.00135, 0.01, 0.05, 0.25, 0.5, 0.75, 0.95, 0.99, 0.99865};
  return levels;
}

double quantile(std::vector<double> sorted, double p) {
  if (sorted.empty()) throw Error("quantile of an empty sample");
  double h = (static_cast<double>(sorted.size()) - 1) * p;
  auto lo = static_cast<size_t>(std::floor(h));
  if (lo + 1 >= sorted.size()) return sorted.back();
  return sorted[lo] + (h - static_cast<double>(lo)) * (sorted[lo + 1] - sorted[lo]);
}

Interval quantileInterval(const std::vector<double>& sorted, double p, double level) {
  int n = static_cast<int>(sorted.size());
  double tail = (1 - level) / 2;
  // cdf[k] = P(Binomial(n, p) <= k), built in one pass.
  std::vector<double> cdf(static_cast<size_t>(n) + 1);
  double sum = 0;
  for (int i = 0; i <= n; ++i) {
    sum += std::exp(std::lgamma(n + 1.0) - std::lgamma(i + 1.0) - std::lgamma(n - i + 1.0) + i * std::log(p) +
                    (n - i) * std::log1p(-p));
    cdf[static_cast<size_t>(i)] = std::min(sum, 1.0);
  }
  Interval iv;
  // x_(l) <= Q_p fails when fewer than l samples lie below Q_p: P(B <= l-1) must stay <= tail.
  int l = 0;
  for (int k = 1; k <= n && cdf[static_cast<size_t>(k - 1)] <= tail; ++k) l = k;
  // x_(u) >= Q_p fails when at least u samples lie below Q_p: P(B >= u) = 1 - P(B <= u-1) <= tail.
  int u = n + 1;
  for (int k = n; k >= 1 && 1 - cdf[static_cast<size_t>(k - 1)] <= tail; --k) u = k;
  if (l >= 1) iv.lo = sorted[static_cast<size_t>(l - 1)];
  if (u <= n) iv.hi = sorted[static_cast<size_t>(u - 1)];
  return iv;
}

Moments moments(const std::vector<double>& x) {
  if (x.size() < 3) throw Error("moments need at least 3 samples");
  double n = static_cast<double>(x.size());
  Moments m;
  for (double v : x) m.mean += v;
  m.mean /= n;
  double m2 = 0, m3 = 0;
  for (double v : x) {
    double d = v - m.mean;
    m2 += d * d;
    m3 += d * d * d;
  }
  m2 /= n;
  m3 /= n;
  m.stdDev = std::sqrt(m2 * n / (n - 1));
  double g1 = m2 > 0 ? m3 / std::pow(m2, 1.5) : 0;
  m.skewness = g1 * std::sqrt(n * (n - 1)) / (n - 2);
  return m;
}

Interval bootstrapStdDevInterval(const std::vector<double>& x, double level, int resamples, std::uint64_t seed) {
  std::mt19937_64 rng(seed);
  std::uniform_int_distribution<size_t> pick(0, x.size() - 1);
  std::vector<double> sds, r(x.size());
  sds.reserve(static_cast<size_t>(resamples));
  for (int b = 0; b < resamples; ++b) {
    for (auto& v : r) v = x[pick(rng)];
    double mean = 0, ss = 0;
    for (double v : r) mean += v;
    mean /= static_cast<double>(r.size());
    for (double v : r) ss += (v - mean) * (v - mean);
    sds.push_back(std::sqrt(ss / (static_cast<double>(r.size()) - 1)));
  }
  std::sort(sds.begin(), sds.end());
  return {quantile(sds, (1 - level) / 2), quantile(sds, 1 - (1 - level) / 2)};
}

LvfSigmas lvfSigmas(const std::vector<double>& sorted, double z) {
  const double pLow = 0.5 * std::erfc(z / std::sqrt(2.0));
  const double q50 = harrellDavisQuantile(sorted, 0.5);
  const double late = harrellDavisQuantile(sorted, 1 - pLow) - q50, early = q50 - harrellDavisQuantile(sorted, pLow);
  if (!(late > 0) || !(early > 0)) throw Error("LVF sigmas: no spread on one side of the median");
  return {early / z, late / z};
}

double lvfFittedSkewness(double early, double late, double z) {
  if (!(early > 0) || !(late > 0)) throw Error("LVF skewness: no spread on one side of the median");
  const double s = std::log(late / early) / z, e = std::exp(s * s);
  return (s < 0 ? -1 : 1) * (e + 2) * std::sqrt(e - 1);
}

LvfStatistics lvfStatistics(const std::vector<double>& sorted, double nominal, double z) {
  LvfSigmas sg = lvfSigmas(sorted, z);
  Moments m = moments(sorted);
  return {sg.early, sg.late, m.stdDev, m.mean - nominal, lvfFittedSkewness(sg.early, sg.late, z)};
}

LvfIntervals lvfBootstrap(const std::vector<double>& x, double nominal, double z, int resamples, std::uint64_t seed) {
  std::mt19937_64 rng(seed);
  std::uniform_int_distribution<size_t> pick(0, x.size() - 1);
  std::vector<std::vector<double>> d(5);
  std::vector<double> r(x.size());
  for (int b = 0; b < resamples; ++b) {
    for (auto& v : r) v = x[pick(rng)];
    std::sort(r.begin(), r.end());
    LvfStatistics s;
    try {
      s = lvfStatistics(r, nominal, z);
    } catch (const Error&) {
      continue;  // a resample with tied quantiles has no fit; the interval is of the others
    }
    const double v[5] = {s.early, s.late, s.stdDev, s.meanShift, s.skewness};
    for (int k = 0; k < 5; ++k) d[k].push_back(v[k]);
  }
  if (d[0].size() < static_cast<size_t>(resamples) / 2) throw Error("LVF bootstrap: most resamples had no fit");
  LvfIntervals iv;
  double* lo[5] = {&iv.lo.early, &iv.lo.late, &iv.lo.stdDev, &iv.lo.meanShift, &iv.lo.skewness};
  double* hi[5] = {&iv.hi.early, &iv.hi.late, &iv.hi.stdDev, &iv.hi.meanShift, &iv.hi.skewness};
  for (int k = 0; k < 5; ++k) {
    std::sort(d[k].begin(), d[k].end());
    *lo[k] = quantile(d[k], 0.025);
    *hi[k] = quantile(d[k], 0.975);
  }
  return iv;
}

Summary summarize(std::vector<double> x, double lvfZ) {
  std::sort(x.begin(), x.end());
  Summary s;
  s.n = static_cast<int>(x.size());
  s.m = moments(x);
  for (double p : reportedQuantileLevels()) {
    s.quantiles.push_back(quantile(x, p));
    s.quantileCi.push_back(quantileInterval(x, p));
  }
  s.stdDevCi = bootstrapStdDevInterval(x);
  s.lvf = lvfSigmas(x, lvfZ);
  return s;
}

double normalQuantile(double p) {
  if (p <= 0 || p >= 1) throw Error("normal quantile needs 0 < p < 1");
  static const double a[] = {-3.969683028665376e+01, 2.209460984245205e+02, -2.759285104469687e+02,
                             1.383577518672690e+02, -3.066479806614716e+01, 2.506628277459239e+00};
  static const double b[] = {-5.447609879822406e+01, 1.615858368580409e+02, -1.556989798598866e+02,
                             6.680131188771972e+01, -1.328068155288572e+01};
  static const double c[] = {-7.784894002430293e-03, -3.223964580411365e-01, -2.400758277161838e+00,
                             -2.549732539343734e+00, 4.374664141464968e+00, 2.938163982698783e+00};
  static const double d[] = {7.784695709041462e-03, 3.224671290700398e-01, 2.445134137142996e+00,
                             3.754408661907416e+00};
  const double pl = 0.02425;
  if (p < pl) {
    double q = std::sqrt(-2 * std::log(p));
    return (((((c[0] * q + c[1]) * q + c[2]) * q + c[3]) * q + c[4]) * q + c[5]) /
           ((((d[0] * q + d[1]) * q + d[2]) * q + d[3]) * q + 1);
  }
  if (p > 1 - pl) return -normalQuantile(1 - p);
  double q = p - 0.5, r = q * q;
  return (((((a[0] * r + a[1]) * r + a[2]) * r + a[3]) * r + a[4]) * r + a[5]) * q /
         (((((b[0] * r + b[1]) * r + b[2]) * r + b[3]) * r + b[4]) * r + 1);
}

}  // namespace wudel
