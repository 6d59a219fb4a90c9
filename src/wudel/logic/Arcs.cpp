#include "wudel/logic/Arcs.h"

#include "wudel/logic/BoolExpr.h"
#include "wudel/logic/DriveResistance.h"
#include "wudel/logic/SumOfProducts.h"
#include "wudel/util/Error.h"

namespace wudel {

CellLogic analyseCell(const Subckt& cell) {
  CellLogic l;
  l.cell = cell.name;
  l.pins = cellPins(cell);
  l.portOrder = cell.ports;
  l.tables = switchLevelTruthTables(cell, l.pins);
  for (auto& o : l.pins.outputs) l.functions.push_back({cell.name, o, minimalSumOfProducts(l.tables[o], l.pins.inputs)});
  return l;
}

std::vector<PinFunction> deriveFunctions(const Subckt& cell) { return analyseCell(cell).functions; }

std::string pinSense(const std::vector<bool>& table, size_t i) {
  bool rises = false, falls = false;
  for (size_t r = 0; r < table.size(); ++r) {
    if (r >> i & 1) continue;
    bool f0 = table[r], f1 = table[r | (size_t(1) << i)];
    rises |= !f0 && f1;
    falls |= f0 && !f1;
  }
  if (rises && falls) return "non_unate";
  if (rises) return "positive_unate";
  if (falls) return "negative_unate";
  return "";
}

std::string whenString(const std::map<std::string, bool>& side, const std::vector<std::string>& order) {
  std::string s;
  for (auto& p : order) {
    auto it = side.find(p);
    if (it == side.end()) continue;
    if (!s.empty()) s += "&";
    s += (it->second ? "" : "!") + p;
  }
  return s;
}

namespace {
// The rows with inputs[i] = 0 where toggling inputs[i] moves the output in the given direction.
std::vector<size_t> sensitisingRows(const std::vector<bool>& table, size_t i, bool outputRises) {
  std::vector<size_t> rows;
  for (size_t r = 0; r < table.size(); ++r) {
    if (r >> i & 1) continue;
    bool f0 = table[r], f1 = table[r | (size_t(1) << i)];
    if (f0 != f1 && f1 == outputRises) rows.push_back(r);
  }
  return rows;
}

std::map<std::string, bool> sideOf(const std::vector<std::string>& inputs, size_t row, size_t i) {
  auto m = vectorValues(inputs, row);
  m.erase(inputs[i]);
  return m;
}

size_t slowestRow(const Subckt& cell, const std::vector<std::string>& inputs, const std::vector<size_t>& rows,
                  size_t i) {
  size_t best = rows.front();
  double worst = -1;
  for (size_t r : rows) {
    auto low = vectorValues(inputs, r), high = vectorValues(inputs, r | (size_t(1) << i));
    double rsum = switchingResistance(cell, low, high) + switchingResistance(cell, high, low);
    if (rsum > worst * (1 + 1e-9)) {
      worst = rsum;
      best = r;
    }
  }
  return best;
}
}  // namespace

std::vector<Arc> enumerateArcs(const Subckt& cell, const std::vector<PinFunction>& functions, ArcConvention conv) {
  CellPins pins = cellPins(cell);
  std::vector<Arc> arcs;
  for (auto& f : functions) {
    auto table = BoolExpr::parse(f.function).truthTable(pins.inputs);
    for (size_t i = 0; i < pins.inputs.size(); ++i) {
      std::string sense = pinSense(table, i);
      if (sense.empty()) continue;
      for (bool rises : {true, false}) {
        auto rows = sensitisingRows(table, i, rises);
        if (rows.empty()) continue;
        Arc a;
        a.cell = cell.name;
        a.relatedPin = pins.inputs[i];
        a.pin = f.pin;
        a.outputRisesWithInput = rises;
        if (sense == "non_unate" && conv == ArcConvention::StateDependent) {
          for (size_t r : rows) {
            Arc s = a;
            s.timingSense = "non_unate";
            s.sideInputs = sideOf(pins.inputs, r, i);
            s.when = whenString(s.sideInputs, pins.inputs);
            arcs.push_back(s);
          }
          continue;
        }
        a.timingSense = rises ? "positive_unate" : "negative_unate";
        a.sideInputs = sideOf(pins.inputs, slowestRow(cell, pins.inputs, rows, i), i);
        // A pin non-unate in the function has two arcs, one per sense, each measured under one of
        // its sensitising states: its internal power group says in which states it holds.
        if (sense == "non_unate") {
          std::vector<std::string> others;
          for (size_t j = 0; j < pins.inputs.size(); ++j)
            if (j != i) others.push_back(pins.inputs[j]);
          std::vector<bool> states(size_t(1) << others.size(), false);
          for (size_t r : rows) {
            size_t k = 0, bit = 0;
            for (size_t j = 0; j < pins.inputs.size(); ++j) {
              if (j == i) continue;
              if (r >> j & 1) k |= size_t(1) << bit;
              ++bit;
            }
            states[k] = true;
          }
          a.powerWhen = minimalSumOfProducts(states, others);
          // One product needs no parentheses: "!B", as the kit writes a `when`.
          if (a.powerWhen.size() > 2 && a.powerWhen.front() == '(' && a.powerWhen.back() == ')' &&
              a.powerWhen.find_first_of("|()", 1) == a.powerWhen.size() - 1)
            a.powerWhen = a.powerWhen.substr(1, a.powerWhen.size() - 2);
        }
        arcs.push_back(a);
      }
    }
  }
  return arcs;
}

}  // namespace wudel
