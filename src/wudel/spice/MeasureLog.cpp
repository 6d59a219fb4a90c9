#include "wudel/spice/MeasureLog.h"

#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

namespace wudel {

bool isSimulatorError(const std::string& l) {
  static const char* keys[] = {"timestep too small", "Timestep too small", "iteration limit", "singular matrix",
                               "no convergence", "doAnalyses", "Transient solution failed", "run simulation(s) aborted",
                               "failed!", "out of interval", "Error:"};
  for (auto* k : keys)
    if (l.find(k) != std::string::npos) return true;
  return false;
}

std::vector<PointResult> parseMeasureLog(const std::string& log, int points,
                                         const std::vector<std::string>& expected) {
  return parseMeasureLog(log, std::vector<std::vector<std::string>>(static_cast<size_t>(points < 0 ? 0 : points), expected));
}

namespace {
// ngspice's words when an analysis reaches `stop after N`: "1 : condition met: stop  after N".
std::string timePointLimit(const std::string& line) {
  auto p = line.find("condition met: stop");
  if (p == std::string::npos) return "";
  auto a = line.find("after", p);
  std::string n = a == std::string::npos ? "?" : line.substr(a + 5);
  while (!n.empty() && n.front() == ' ') n.erase(0, 1);
  while (!n.empty() && (n.back() == ' ' || n.back() == '\r')) n.pop_back();
  return "time-point limit max_timepoints=" + n + " reached in this deck (ngspice stop after)";
}
}  // namespace

std::vector<PointResult> parseMeasureLog(const std::string& log, const std::vector<std::vector<std::string>>& expectedOf) {
  int points = static_cast<int>(expectedOf.size());
  std::vector<PointResult> out(static_cast<size_t>(points));
  std::vector<std::map<std::string, std::string>> failedWhy(static_cast<size_t>(points));
  // ngspice says so on stderr, which the engine keeps apart from the "@@" lines of stdout: a cut is
  // known for the deck, not for the point whose analysis it was.
  std::string cut;
  std::istringstream in(log);
  std::string line, lastError;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (std::string limit = timePointLimit(line); !limit.empty()) {
      cut = limit;
      continue;
    }
    if (line.rfind("@@ ", 0) != 0) {
      if (isSimulatorError(line)) {
        lastError = line;
        // Trim ngspice's padding so that the reason reads as one line.
        while (!lastError.empty() && lastError.front() == ' ') lastError.erase(0, 1);
      }
      continue;
    }
    std::istringstream ls(line.substr(3));
    std::string idx, name, value;
    ls >> idx >> name >> value;
    char* end = nullptr;
    long i = std::strtol(idx.c_str(), &end, 10);
    if (end == idx.c_str() || i < 0 || i >= points || name.empty()) continue;
    double v = std::strtod(value.c_str(), &end);
    if (!value.empty() && *end == '\0' && std::isfinite(v)) {
      out[static_cast<size_t>(i)].values[name] = v;
    } else {
      failedWhy[static_cast<size_t>(i)][name] =
          lastError.empty() ? "measure " + name + " failed" : "measure " + name + " failed: " + lastError;
    }
    lastError.clear();
  }
  for (size_t i = 0; i < out.size(); ++i) {
    auto& p = out[i];
    std::string why;
    for (auto& e : expectedOf[i]) {
      if (p.values.count(e)) continue;
      auto f = failedWhy[i].find(e);
      why = f != failedWhy[i].end() ? f->second : "measure " + e + " not reported (deck stopped early)";
      break;
    }
    p.ok = why.empty();
    if (!p.ok) {
      p.values.clear();  // a flagged point carries no value at all
      p.reason = cut.empty() ? why : cut + "; " + why;
    }
  }
  return out;
}

}  // namespace wudel
