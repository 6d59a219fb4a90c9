#pragma once
#include <vector>

namespace wudel {

// I_x(a, b), the regularized incomplete beta function (Lentz's continued fraction), 0 <= x <= 1.
double regularizedIncompleteBeta(double x, double a, double b);

// The Harrell-Davis estimate of the p-quantile of a sorted sample: a weighted mean of every order
// statistic, weights W_i = I_{i/n}(a, b) - I_{(i-1)/n}(a, b) with a = p (n + 1), b = (1 - p)(n + 1)
// (Harrell and Davis, Biometrika 69 (1982) 635). At n = 100 it estimates a 5 % or 95 % quantile
// with a smaller error than one or two order statistics do. Needs n >= 1 and 0 < p < 1.
double harrellDavisQuantile(const std::vector<double>& sorted, double p);

}  // namespace wudel
