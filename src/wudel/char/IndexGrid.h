#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "wudel/config/Config.h"

namespace wudel {

class Engine;
class Kit;

// Slew and load index grids of each corner's library (library units). With index_scaling mode
// "delay", the configured slews hold at reference_vdd; at another VDD they are multiplied by
//   fo4(process, temp, vdd) / fo4(process, temp, reference_vdd),
// fo4 being the measured inv_1 fanout-of-four delay (inv_fo4.sp, mean of rise and fall). Loads
// stay as configured: capacitance does not scale with VDD. One grid per corner, used for every
// cell, so a corner's library has identical grids across its cells.
struct CornerGrid {
  std::vector<double> slews, loads;
  double slewScale = 1.0;  // the fo4 ratio applied (1 in fixed mode)
  std::string flag;        // set when the fo4 delay could not be measured: nothing to scale by
};

std::map<std::string, CornerGrid> cornerGrids(Engine& engine, const Kit& kit, const Config& config);

// The grid of a corner that needs no fo4 delay: every corner in fixed mode, the reference VDD's in
// delay mode (the configured grid as it stands). Empty for the corners cornerGrids must measure.
std::optional<CornerGrid> gridWithoutFo4(const Config& config, const Corner& corner);

}  // namespace wudel
