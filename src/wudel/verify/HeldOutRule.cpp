#include "wudel/verify/HeldOutRule.h"

#include <algorithm>
#include <cmath>
#include <string>

#include "wudel/util/Error.h"

namespace wudel {

namespace {

void checkAxis(const std::vector<double>& x, const char* name) {
  if (x.size() < 2) throw Error(std::string("held-out rule: the ") + name + " axis has no interval");
  for (size_t i = 0; i < x.size(); ++i) {
    if (!std::isfinite(x[i]) || x[i] <= 0)
      throw Error(std::string("held-out rule: ") + name + " point " + std::to_string(i) + " is not a positive number");
    if (i > 0 && !(x[i] > x[i - 1]))
      throw Error(std::string("held-out rule: the ") + name + " axis is not strictly ascending at point " +
                  std::to_string(i));
  }
}

double midpoint(const std::vector<double>& x, size_t i) { return std::sqrt(x[i] * x[i + 1]); }

}  // namespace

std::vector<HeldOutRulePoint> heldOutRulePoints(const std::vector<double>& slews, const std::vector<double>& loads) {
  checkAxis(slews, "slew");
  checkAxis(loads, "load");
  const size_t s = slews.size() - 1, l = loads.size() - 1, n = std::max(s, l);
  std::vector<HeldOutRulePoint> out;
  auto add = [&](size_t i, size_t j) {
    for (auto& p : out)
      if (p.slewInterval == i && p.loadInterval == j) return;
    out.push_back({midpoint(slews, i), midpoint(loads, j), i, j});
  };
  for (size_t k = 0; k < n; ++k) {
    const size_t i = k * s / n, j = k * l / n;
    add(i, j);
    add(i, l - 1 - j);
  }
  std::sort(out.begin(), out.end(), [](const HeldOutRulePoint& a, const HeldOutRulePoint& b) {
    return a.slewInterval != b.slewInterval ? a.slewInterval < b.slewInterval : a.loadInterval < b.loadInterval;
  });
  return out;
}

}  // namespace wudel
