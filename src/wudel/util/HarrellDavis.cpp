#include "wudel/util/HarrellDavis.h"

#include <cmath>

#include "wudel/util/Error.h"

namespace wudel {

namespace {
// The continued fraction of I_x(a, b), evaluated by the modified Lentz method.
double betaFraction(double x, double a, double b) {
  const double tiny = 1e-300, eps = 1e-15;
  double c = 1, d = 1 - (a + b) * x / (a + 1);
  if (std::fabs(d) < tiny) d = tiny;
  d = 1 / d;
  double f = d;
  for (int m = 1; m <= 10000; ++m) {
    for (int half = 0; half < 2; ++half) {
      double num = half == 0 ? m * (b - m) * x / ((a + 2 * m - 1) * (a + 2 * m))
                             : -(a + m) * (a + b + m) * x / ((a + 2 * m) * (a + 2 * m + 1));
      d = 1 + num * d;
      if (std::fabs(d) < tiny) d = tiny;
      c = 1 + num / c;
      if (std::fabs(c) < tiny) c = tiny;
      d = 1 / d;
      f *= d * c;
      if (half == 1 && std::fabs(d * c - 1) < eps) return f;
    }
  }
  throw Error("incomplete beta: the continued fraction did not converge");
}
}  // namespace

double regularizedIncompleteBeta(double x, double a, double b) {
  if (!(a > 0) || !(b > 0) || x < 0 || x > 1) throw Error("incomplete beta: arguments out of range");
  if (x == 0 || x == 1) return x;
  const double front = std::exp(std::lgamma(a + b) - std::lgamma(a) - std::lgamma(b) + a * std::log(x) + b * std::log1p(-x));
  // The fraction converges fast for x below the mean a / (a + b); above it, by symmetry.
  if (x < (a + 1) / (a + b + 2)) return front * betaFraction(x, a, b) / a;
  return 1 - front * betaFraction(1 - x, b, a) / b;
}

double harrellDavisQuantile(const std::vector<double>& sorted, double p) {
  if (sorted.empty() || !(p > 0) || !(p < 1)) throw Error("Harrell-Davis quantile: empty sample or p outside (0, 1)");
  const double n = static_cast<double>(sorted.size()), a = p * (n + 1), b = (1 - p) * (n + 1);
  double sum = 0, prev = 0;
  for (size_t i = 1; i <= sorted.size(); ++i) {
    const double cur = regularizedIncompleteBeta(static_cast<double>(i) / n, a, b);
    sum += (cur - prev) * sorted[i - 1];
    prev = cur;
  }
  return sum;
}

}  // namespace wudel
