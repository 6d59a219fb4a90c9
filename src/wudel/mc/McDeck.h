#pragma once
#include <string>
#include <vector>

#include "wudel/kit/LibertyHeader.h"

namespace wudel {

// The LVF grid: a subset of the NLDM grid in library units (ns, pF).
struct McGrid {
  std::vector<double> slews, loads;
  size_t points() const { return slews.size() * loads.size(); }
};

// The quantities every point reports (seconds; transitions as the tables hold them).
const std::vector<std::string>& mcMeasures();  // cell_rise cell_fall rise_transition fall_transition

double fullSwingRampSeconds(double libSlew, const LibertyHeader& h);  // slew / derate / (hi - lo)

}  // namespace wudel
