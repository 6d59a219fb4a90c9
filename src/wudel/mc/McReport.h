#pragma once
#include <string>
#include <vector>

#include "wudel/mc/Lvf.h"

namespace wudel {

struct McCsvBlock {
  McCellRun run;
  McCellStats stats;
};

// One row per cell, arc, quantity, corner and grid point: quantiles (type 7) with their 95 %
// order-statistic intervals, mean, sigma with its 95 % bootstrap interval, skewness, LVF sigmas,
// samples measured and flagged. Time in library units (ns).
std::string quantilesCsv(const std::vector<McCsvBlock>& blocks);

// Every sample's value (for the plots): corner, cell, arc, slew, load, seed, quantity, value_ns.
std::string samplesCsv(const McCellRun& run, double timeScale);

}  // namespace wudel
