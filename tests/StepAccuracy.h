#pragma once
// The step accuracy gate's comparison (tests/step_accuracy_test.cpp), apart from its ngspice runs
// so that a garbled input can be shown to fail it: a table against its fixed-step reference.
#include <algorithm>
#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/char/NldmCharacteriser.h"

namespace wudel::test {

struct StepWorst {
  double err = 0;
  std::string where;
};

struct StepAccuracy {
  int compared = 0;
  std::vector<std::string> failures;           // a value outside the bound, or one that cannot be compared
  std::map<std::string, StepWorst> worst;      // per corner and quantity kind
};

// Every value of `got` (request q's tables and power) against `ref`, each within `bound` of its
// scale: a delay's of the larger of the delay and the reference's output transition at the point,
// an energy's of the larger of the energy and 1/2 C VDD^2, a transition's of itself. A value missing
// from either side, or a table the reference lacks, is a failure: it cannot pass unjudged.
inline void compareStepAccuracy(const NldmRequest& q, const ArcTables& got, const ArcTables& ref, double bound,
                                StepAccuracy& out) {
  const double vdd = q.corner.vdd;
  auto valueAt = [](const std::map<std::string, NldmTable>& tables, const std::string& name, size_t i,
                    size_t j) -> const TablePoint* {
    auto t = tables.find(name);
    if (t == tables.end() || i >= t->second.values.size() || j >= t->second.values[i].size()) return nullptr;
    return &t->second.values[i][j];
  };
  auto check = [&](const std::string& table, const NldmTable& a, const std::map<std::string, NldmTable>& refTables,
                   bool energy) {
    for (size_t i = 0; i < a.values.size(); ++i)
      for (size_t j = 0; j < a.values[i].size(); ++j) {
        const std::string at = q.arc.cell + " " + table + " [" + std::to_string(i) + "][" + std::to_string(j) + "] " +
                               q.corner.name();
        const TablePoint& x = a.values[i][j];
        const TablePoint* y = valueAt(refTables, table, i, j);
        if (!x.value || !y || !y->value) {
          out.failures.push_back(at + ": no value to compare (" + x.flag + (y ? " / " + y->flag : " / no reference") + ")");
          continue;
        }
        double scale = std::fabs(*y->value);
        if (energy) scale = std::max(scale, 0.5 * q.loads.at(j) * vdd * vdd);  // pJ = pF x V^2
        if (table.rfind("cell_", 0) == 0) {
          const TablePoint* tr = valueAt(ref.tables, table == "cell_rise" ? "rise_transition" : "fall_transition", i, j);
          if (!tr || !tr->value) {
            out.failures.push_back(at + ": no reference transition for the delay's scale");
            continue;
          }
          scale = std::max(scale, *tr->value);
        }
        const double diff = std::fabs(*x.value - *y->value), e = diff / scale;
        if (!(e <= bound))
          out.failures.push_back(at + ": table " + std::to_string(*x.value) + ", reference " + std::to_string(*y->value));
        const std::string kind = energy ? "energy" : table.rfind("cell_", 0) == 0 ? "delay" : "transition";
        StepWorst& w = out.worst[q.corner.name() + " " + kind];
        if (e >= w.err) w = {e, at};
        StepWorst& strict = out.worst[q.corner.name() + " " + kind + " strict"];
        if (*y->value != 0 && diff / std::fabs(*y->value) >= strict.err) strict = {diff / std::fabs(*y->value), at};
        ++out.compared;
      }
  };
  for (auto& [name, t] : got.tables) check(name, t, ref.tables, false);
  for (auto& [name, t] : got.power) check(name, t, ref.power, true);
}

// A made-up 2 x 2 arc on slews {0.01, 0.1} ns and loads {0.001, 0.01} pF, every delay and
// transition 0.05 ns and every energy 0.002 pJ, for the comparison's own tests (no ngspice).
inline ArcTables flatStepArc(const Arc& arc) {
  auto table = [](double v) {
    NldmTable t;
    t.index1 = {0.01, 0.1};
    t.index2 = {0.001, 0.01};
    t.values = {{{v, ""}, {v, ""}}, {{v, ""}, {v, ""}}};
    return t;
  };
  ArcTables a;
  a.arc = arc;
  for (auto* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) a.tables[name] = table(0.05);
  for (auto* name : {"rise_power", "fall_power"}) a.power[name] = table(0.002);
  return a;
}

}  // namespace wudel::test
