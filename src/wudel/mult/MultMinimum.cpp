#include "wudel/mult/MultMinimum.h"

#include <map>
#include <tuple>

namespace wudel {

std::vector<MultMinimum> multMinima(const std::vector<MultOperatingPoint>& points) {
  std::map<std::tuple<std::string, std::string, double>, MultMinimum> by;
  for (size_t i = 0; i < points.size(); ++i) {
    auto& p = points[i];
    auto key = std::make_tuple(p.design, p.corner.process, p.corner.tempC);
    auto it = by.find(key);
    if (it == by.end()) {
      by[key] = MultMinimum{p.design, p.corner.process, p.corner.tempC, i, i, p.corner.vdd, 1};
      continue;
    }
    auto& m = it->second;
    ++m.points;
    if (p.energyJ < points[m.minEnergy].energyJ) m.minEnergy = i;
    if (p.pdpJ < points[m.minPdp].pdpJ) m.minPdp = i;
    if (p.corner.vdd < m.lowestVdd) m.lowestVdd = p.corner.vdd;
  }
  std::vector<MultMinimum> out;
  for (auto& [k, m] : by) out.push_back(m);
  return out;
}

}  // namespace wudel
