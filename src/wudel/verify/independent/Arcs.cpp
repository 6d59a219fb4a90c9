#include "wudel/verify/independent/Arcs.h"

#include <algorithm>
#include <cmath>

#include "wudel/logic/BoolExpr.h"

namespace wudel::independent {

std::vector<Arc> arcsFromFunctions(const LibraryCell& lib) {
  std::vector<Arc> out;
  const auto inputs = lib.inputs();
  for (auto& o : lib.outputs()) {
    const Pin* p = lib.pin(o);
    if (!p || p->function.empty()) continue;
    auto f = BoolExpr::parse(p->function);
    for (auto& rel : inputs) {
      std::vector<std::string> others;
      for (auto& i : inputs)
        if (i != rel) others.push_back(i);
      Arc pos{rel, o, "positive_unate", {}}, neg{rel, o, "negative_unate", {}};
      for (unsigned v = 0; v < (1u << others.size()); ++v) {
        std::map<std::string, bool> a;
        for (size_t k = 0; k < others.size(); ++k) a[others[k]] = (v >> k) & 1u;
        auto lo = a, hi = a;
        lo[rel] = false;
        hi[rel] = true;
        bool f0 = f.eval(lo), f1 = f.eval(hi);
        if (f0 == f1) continue;
        (f1 ? pos : neg).sides.push_back(a);
      }
      if (!pos.sides.empty()) out.push_back(pos);
      if (!neg.sides.empty()) out.push_back(neg);
    }
  }
  return out;
}

std::string sidesText(const std::map<std::string, bool>& sides) {
  std::string s;
  for (auto& [k, v] : sides) s += (s.empty() ? "" : " ") + k + "=" + (v ? "1" : "0");
  return s.empty() ? "no side inputs" : s;
}

std::vector<OffGridPoint> offGridPoints(const Table2& grid) {
  std::vector<OffGridPoint> out;
  const auto& s = grid.index1;
  const auto& l = grid.index2;
  if (s.size() < 2 || l.size() < 2) return out;
  const int ns = static_cast<int>(s.size()) - 1, nl = static_cast<int>(l.size()) - 1;
  auto between = [](const std::vector<double>& x, int i, double share) {
    return std::exp(std::log(x[i]) + share * (std::log(x[i + 1]) - std::log(x[i])));
  };
  // (slew cell, load cell, share): shares other than 1/2, since the grid's own points are often
  // geometric midpoints of a coarser grid, whose neighbourhoods a midpoint would sample twice.
  const int cells[6][2] = {{0, 0}, {0, nl - 1}, {ns - 1, 0}, {ns - 1, nl - 1}, {ns / 3, (2 * nl) / 3}, {(2 * ns) / 3, nl / 3}};
  const double shares[6] = {0.37, 0.63, 0.41, 0.59, 0.33, 0.67};
  for (int k = 0; k < 6; ++k) out.push_back({between(s, cells[k][0], shares[k]), between(l, cells[k][1], 1 - shares[k])});
  return out;
}

}  // namespace wudel::independent
