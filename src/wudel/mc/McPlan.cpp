#include "wudel/mc/McPlan.h"

#include <algorithm>
#include <cmath>

namespace wudel {

namespace {
std::vector<size_t> ends(size_t n) {
  std::vector<size_t> v = {0, n / 2, n - 1};
  v.erase(std::unique(v.begin(), v.end()), v.end());
  return v;
}
}  // namespace

McPlan mcPlan(const Config& cfg) {
  McPlan p;
  std::vector<double> picks;
  picks.push_back(*std::max_element(cfg.vdd.begin(), cfg.vdd.end()));
  for (double target : {0.55, 0.30}) {
    double best = cfg.vdd.front();
    for (double v : cfg.vdd)
      if (std::fabs(v - target) < std::fabs(best - target)) best = v;
    picks.push_back(best);
  }
  for (double v : picks) {
    bool seen = false;
    for (auto& c : p.corners) seen |= c.vdd == v;
    if (!seen) p.corners.push_back({cfg.processes.front(), cfg.temperatures.front(), v});
  }
  if (cfg.cells.size() <= 3) p.cells = cfg.cells;
  else {
    for (const char* want : {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_2"})
      if (std::find(cfg.cells.begin(), cfg.cells.end(), want) != cfg.cells.end()) p.cells.push_back(want);
    for (size_t i = 0; p.cells.size() < 2 && i < cfg.cells.size(); ++i)
      if (std::find(p.cells.begin(), p.cells.end(), cfg.cells[i]) == p.cells.end()) p.cells.push_back(cfg.cells[i]);
  }
  p.slewIndex = ends(cfg.slews.size());
  p.loadIndex = ends(cfg.loads.size());
  return p;
}

McGrid mcGrid(const Config& cfg, const Corner&, const McPlan& plan) {
  McGrid g;
  for (size_t i : plan.slewIndex) g.slews.push_back(cfg.slews[i]);
  for (size_t i : plan.loadIndex) g.loads.push_back(cfg.loads[i]);
  return g;
}

}  // namespace wudel
