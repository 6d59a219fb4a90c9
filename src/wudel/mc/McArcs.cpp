#include "wudel/mc/McArcs.h"

#include "wudel/logic/SwitchLevel.h"

namespace wudel {

std::vector<Arc> sensitisingArcs(const Subckt& cell) {
  CellPins pins = cellPins(cell);
  auto tables = switchLevelTruthTables(cell, pins);
  std::vector<Arc> arcs;
  size_t n = pins.inputs.size();
  for (auto& out : pins.outputs) {
    const auto& f = tables.at(out);
    for (size_t i = 0; i < n; ++i) {
      for (size_t row = 0; row < f.size(); ++row) {
        if (row & (size_t{1} << i)) continue;
        bool lo = f[row], hi = f[row | (size_t{1} << i)];
        if (lo == hi) continue;
        Arc a;
        a.cell = cell.name;
        a.relatedPin = pins.inputs[i];
        a.pin = out;
        a.outputRisesWithInput = hi;
        a.timingSense = hi ? "positive_unate" : "negative_unate";
        // Unateness over every side state, not just this one.
        bool pos = false, neg = false;
        for (size_t r = 0; r < f.size(); ++r)
          if (!(r & (size_t{1} << i))) {
            pos |= !f[r] && f[r | (size_t{1} << i)];
            neg |= f[r] && !f[r | (size_t{1} << i)];
          }
        if (pos && neg) a.timingSense = "non_unate";
        for (size_t k = 0; k < n; ++k)
          if (k != i) a.sideInputs[pins.inputs[k]] = (row >> k) & 1;
        arcs.push_back(a);
        break;
      }
    }
  }
  return arcs;
}

}  // namespace wudel
