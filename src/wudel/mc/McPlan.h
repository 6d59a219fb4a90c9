#pragma once
#include <string>
#include <vector>

#include "wudel/config/Config.h"
#include "wudel/mc/McDeck.h"

namespace wudel {

// What `wudel mc` runs. A full MC of every cell at every VDD costs hours (one ngspice process
// per sample, ~4 s of model loading each), so it samples three VDD regions and a few cells:
//   VDD: the highest configured, the one nearest 0.55 V (near threshold, |Vth| ~ 0.4-0.5 V) and
//        the one nearest 0.30 V (subthreshold), at the first process and temperature;
//   cells: every configured cell when there are at most three, else inv_1 and nand3_2 (those of
//        the distribution plot) when configured, else the first two.
//   grid: 3 slews x 3 loads, the first, middle and last of the configured grids (not index-scaled).
struct McPlan {
  std::vector<Corner> corners;
  std::vector<std::string> cells;
  std::vector<size_t> slewIndex, loadIndex;
};
McPlan mcPlan(const Config& cfg);
McGrid mcGrid(const Config& cfg, const Corner& corner, const McPlan& plan);

}  // namespace wudel
