#pragma once
#include <string>
#include <vector>

#include "wudel/char/IndexGrid.h"
#include "wudel/config/Config.h"
#include "wudel/mc/McDeck.h"

namespace wudel {

// What `wudel mc` runs. A full MC of every cell at every VDD costs hours (one ngspice process
// per sample, ~4 s of model loading each), so it runs a chosen few, at the first process and
// temperature:
//   VDD: monte_carlo.vdd when configured; else the highest configured, the one nearest 0.55 V
//        (near threshold, |Vth| ~ 0.4-0.5 V) and the one nearest 0.30 V (subthreshold);
//   cells: monte_carlo.cells when configured; else every configured cell when there are at most
//        three, else inv_1 and nand3_2 (those of the distribution plot) when configured, else the
//        first two.
struct McPlan {
  std::vector<Corner> corners;
  std::vector<std::string> cells;
};
McPlan mcPlan(const Config& cfg);

// The LVF grid: the first, middle and last slew and load of the corner's own NLDM grid (char's
// cornerGrids), so every LVF point is an NLDM index point of the same library.
McGrid mcGrid(const CornerGrid& nldm);

}  // namespace wudel
