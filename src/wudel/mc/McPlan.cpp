#include "wudel/mc/McPlan.h"

#include <algorithm>
#include <cmath>

namespace wudel {

namespace {
std::vector<double> firstMiddleLast(const std::vector<double>& g) {
  std::vector<double> v;
  if (g.empty()) return v;
  for (size_t i : {size_t{0}, g.size() / 2, g.size() - 1})
    if (v.empty() || v.back() != g[i]) v.push_back(g[i]);
  return v;
}
}  // namespace

McPlan mcPlan(const Config& cfg) {
  McPlan p;
  std::vector<double> picks = cfg.mc.vdd;
  if (picks.empty()) {
    picks.push_back(*std::max_element(cfg.vdd.begin(), cfg.vdd.end()));
    for (double target : {0.55, 0.30}) {
      double best = cfg.vdd.front();
      for (double v : cfg.vdd)
        if (std::fabs(v - target) < std::fabs(best - target)) best = v;
      picks.push_back(best);
    }
  }
  for (double v : picks) {
    bool seen = false;
    for (auto& c : p.corners) seen |= c.vdd == v;
    if (!seen) p.corners.push_back({cfg.processes.front(), cfg.temperatures.front(), v});
  }
  if (!cfg.mc.cells.empty()) p.cells = cfg.mc.cells;
  else if (cfg.cells.size() <= 3) p.cells = cfg.cells;
  else {
    for (const char* want : {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_2"})
      if (std::find(cfg.cells.begin(), cfg.cells.end(), want) != cfg.cells.end()) p.cells.push_back(want);
    for (size_t i = 0; p.cells.size() < 2 && i < cfg.cells.size(); ++i)
      if (std::find(p.cells.begin(), p.cells.end(), cfg.cells[i]) == p.cells.end()) p.cells.push_back(cfg.cells[i]);
  }
  return p;
}

McGrid mcGrid(const CornerGrid& nldm) {
  McGrid g;
  g.slews = firstMiddleLast(nldm.slews);
  g.loads = firstMiddleLast(nldm.loads);
  return g;
}

}  // namespace wudel
