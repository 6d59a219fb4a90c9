#include "wudel/extract/PortOrder.h"

#include <algorithm>

namespace wudel {

std::vector<std::string> portOrderDifferences(const Subckt& extracted, const Subckt& schematic) {
  std::vector<std::string> out;
  const auto& e = extracted.ports;
  const auto& s = schematic.ports;
  for (size_t i = 0; i < std::max(e.size(), s.size()); ++i) {
    if (i >= e.size()) out.push_back("missing port " + s[i] + " (schematic position " + std::to_string(i + 1) + ")");
    else if (i >= s.size()) out.push_back("extra port " + e[i] + " (position " + std::to_string(i + 1) + ")");
    else if (e[i] != s[i])
      out.push_back("position " + std::to_string(i + 1) + ": " + e[i] + " where the schematic has " + s[i]);
  }
  return out;
}

}  // namespace wudel
