#include "wudel/char/SubGrid.h"

#include <cmath>

namespace wudel {

// The kit writes its index with 7 decimals (0.0013352 for 0.001335165 pF): a relative 2.6e-5.
constexpr double kIndexTolerance = 1e-4;

std::optional<std::vector<size_t>> gridPositions(const std::vector<double>& grid, const std::vector<double>& points) {
  std::vector<size_t> at;
  for (double p : points) {
    size_t k = 0;
    while (k < grid.size() && std::fabs(grid[k] - p) > kIndexTolerance * std::fabs(p)) ++k;
    if (k == grid.size()) return std::nullopt;
    at.push_back(k);
  }
  return at;
}

namespace {
NldmTable pick(const NldmTable& t, const std::vector<size_t>& rows, const std::vector<size_t>& cols) {
  NldmTable s;
  for (size_t r : rows) s.index1.push_back(t.index1.at(r));
  for (size_t c : cols) s.index2.push_back(t.index2.at(c));
  for (size_t r : rows) {
    s.values.emplace_back();
    for (size_t c : cols) s.values.back().push_back(t.values.at(r).at(c));
  }
  return s;
}
}  // namespace

ArcTables subTables(const ArcTables& full, const std::vector<size_t>& rows, const std::vector<size_t>& cols) {
  ArcTables s;
  s.arc = full.arc;
  s.stopTimeSeconds = full.stopTimeSeconds;
  for (auto& [name, t] : full.tables) s.tables[name] = pick(t, rows, cols);
  for (auto& [name, t] : full.power) s.power[name] = pick(t, rows, cols);
  return s;
}

}  // namespace wudel
