#pragma once
#include <string>
#include <vector>

#include "wudel/config/Corner.h"

namespace wudel {

// One design timed and estimated at one corner (only corners with numbers).
struct MultOperatingPoint {
  std::string design;
  Corner corner;
  double energyJ = 0, pdpJ = 0;
};

// Per (design, process, temperature), in that order: the point with the least energy per
// operation, the one with the least power x delay, and the lowest VDD among them (a minimum there
// may lie below the grid).
struct MultMinimum {
  std::string design, process;
  double tempC = 0;
  size_t minEnergy = 0, minPdp = 0;  // indices into the points given
  double lowestVdd = 0;
  size_t points = 0;
};
std::vector<MultMinimum> multMinima(const std::vector<MultOperatingPoint>& points);

}  // namespace wudel
