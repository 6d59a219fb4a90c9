#include "wudel/char/TableChecks.h"
#include "wudel/config/Spec.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace wudel {

std::vector<std::string> loadMonotonicityViolations(const NldmTable& t, const std::string& name) {
  const double relSlack = spec().bounds.tableLoadSlack;
  std::vector<std::string> out;
  for (size_t i = 0; i < t.values.size(); ++i)
    for (size_t j = 1; j < t.values[i].size(); ++j) {
      auto& a = t.values[i][j - 1].value;
      auto& b = t.values[i][j].value;
      char buf[200];
      // A flagged point cannot be judged: a violation, never a pair skipped as if it rose.
      if (!a || !b) {
        std::snprintf(buf, sizeof buf, "%s[%zu]: no value at load %.6g: not judged", name.c_str(), i,
                      t.index2.at(a ? j : j - 1));
        out.push_back(buf);
        continue;
      }
      if (*b < *a - relSlack * std::max(std::fabs(*a), std::fabs(*b))) {
        std::snprintf(buf, sizeof buf, "%s[%zu]: %.6g at load %.6g falls to %.6g at load %.6g", name.c_str(), i, *a,
                      t.index2[j - 1], *b, t.index2[j]);
        out.push_back(buf);
      }
    }
  return out;
}

bool rampDominated(const NldmTable& t, size_t i, size_t j) {
  auto& a = t.values.at(i).at(j - 1).value;
  auto& b = t.values.at(i).at(j).value;
  if (!a || !b) return false;
  return t.index1.at(i) >= kRampDominatedRatio * std::max(*a, *b);
}

TransitionViolations transitionLoadViolations(const NldmTable& t, const std::string& name) {
  TransitionViolations out;
  auto all = loadMonotonicityViolations(t, name);
  // Re-walk in the same order as loadMonotonicityViolations to classify each line.
  size_t k = 0;
  for (size_t i = 0; i < t.values.size(); ++i)
    for (size_t j = 1; j < t.values[i].size(); ++j) {
      auto& a = t.values[i][j - 1].value;
      auto& b = t.values[i][j].value;
      if (!a || !b) {
        out.other.push_back(all.at(k++));
        continue;
      }
      if (!(*b < *a)) continue;
      (rampDominated(t, i, j) ? out.rampDominated : out.other).push_back(all.at(k++));
    }
  return out;
}

}  // namespace wudel
