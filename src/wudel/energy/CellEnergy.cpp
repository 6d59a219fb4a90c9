#include "wudel/energy/CellEnergy.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "wudel/char/ShippedCompare.h"
#include "wudel/kit/LibertyAst.h"

namespace wudel {

namespace {

NldmTable readTable(const LibertyGroup& g) {
  NldmTable t;
  auto* i1 = g.find("index_1");
  auto* i2 = g.find("index_2");
  auto* v = g.find("values");
  if (!i1 || !i2 || !v) return t;
  t.index1 = parseLibertyList(i1->values.at(0));
  t.index2 = parseLibertyList(i2->values.at(0));
  for (auto& row : v->values) {
    t.values.emplace_back();
    for (double x : parseLibertyList(row)) t.values.back().push_back(TablePoint{x, ""});
  }
  return t;
}

// Mean over the arcs of the mean of two tables at (slew, load); empty when any arc lacks one.
std::optional<double> arcMean(const std::vector<ArcTables>& arcs, bool power, const char* a, const char* b,
                              double slew, double load) {
  double sum = 0;
  size_t n = 0;
  for (auto& arc : arcs) {
    auto& m = power ? arc.power : arc.tables;
    for (auto* name : {a, b}) {
      auto it = m.find(name);
      if (it == m.end()) return std::nullopt;
      auto v = lookup(it->second, slew, load);
      if (!v) return std::nullopt;
      sum += *v;
      ++n;
    }
  }
  if (!n) return std::nullopt;
  return sum / double(n);
}

}  // namespace

CellPowerData readCellPower(const LibertyGroup& cell) {
  CellPowerData d;
  d.cell = cell.args.empty() ? "" : cell.args[0];
  if (auto* l = cell.find("cell_leakage_power")) d.cellLeakage = std::stod(l->values.at(0));
  for (auto* pin : cell.children("pin")) {
    std::string name = pin->args.empty() ? "" : pin->args[0];
    if (pin->value("direction") == "input") {
      if (auto* c = pin->find("capacitance")) d.inputCaps.push_back(std::stod(c->values.at(0)));
      continue;
    }
    // internal_power groups are written one per timing group, in the same order with the same when,
    // or, for a related pin with a timing group per sense and no when (xor2_1's A: positive and
    // negative unate), with the when of each sense's states: the n-th of the pin's groups belongs to
    // its n-th timing group, not the last to every one.
    auto timings = pin->children("timing");
    auto powers = pin->children("internal_power");
    for (size_t k = 0; k < timings.size(); ++k) {
      ArcTables a;
      a.arc.cell = d.cell;
      a.arc.pin = name;
      a.arc.relatedPin = timings[k]->value("related_pin");
      a.arc.when = timings[k]->value("when");
      for (auto* t : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        if (auto* g = timings[k]->child(t)) a.tables[t] = readTable(*g);
      size_t nth = 0;
      for (size_t i = 0; i < k; ++i)
        nth += timings[i]->value("related_pin") == a.arc.relatedPin && timings[i]->value("when") == a.arc.when;
      std::vector<const LibertyGroup*> alike;
      for (auto* p : powers)
        if (p->value("related_pin") == a.arc.relatedPin && p->value("when") == a.arc.when) alike.push_back(p);
      // A pin non-unate in the function: timing groups per sense without `when`, their power groups
      // with the `when` of each sense's states, in the same order.
      if (alike.empty() && a.arc.when.empty())
        for (auto* p : powers)
          if (p->value("related_pin") == a.arc.relatedPin) alike.push_back(p);
      const LibertyGroup* power = alike.size() == 1 ? alike[0] : nth < alike.size() ? alike[nth] : nullptr;
      if (power)
        for (auto* t : {"rise_power", "fall_power"})
          if (auto* g = power->child(t)) a.power[t] = readTable(*g);
      d.arcs.push_back(std::move(a));
    }
  }
  return d;
}

CellEnergy cellEnergy(const CellPowerData& d, const Corner& corner, const EnergySettings& s, double timeScale,
                      double capScale, double leakageScale) {
  CellEnergy e;
  e.cell = d.cell;
  e.corner = corner;
  if (d.arcs.empty()) e.flag = "no timing arcs in the library";
  else if (d.inputCaps.empty()) e.flag = "no input pin capacitance in the library";
  else if (!d.cellLeakage) e.flag = "no cell_leakage_power in the library";
  if (!e.flag.empty()) return e;
  double cin = 0;
  for (double c : d.inputCaps) cin += c;
  cin /= double(d.inputCaps.size());
  double load = s.fanout * cin;  // library units

  const NldmTable& grid = d.arcs.front().tables.begin()->second;
  double lo = grid.index1.front(), hi = grid.index1.back();
  double slew = std::sqrt(lo * hi);
  for (int k = 0; k < 30; ++k) {
    auto t = arcMean(d.arcs, false, "rise_transition", "fall_transition", slew, load);
    if (!t) {
      e.flag = "a transition table is missing or flagged";
      return e;
    }
    double next = std::clamp(*t, lo, hi);
    bool done = std::fabs(next - slew) <= 1e-6 * slew;
    slew = next;
    if (done) break;
  }
  auto delay = arcMean(d.arcs, false, "cell_rise", "cell_fall", slew, load);
  auto internal = arcMean(d.arcs, true, "rise_power", "fall_power", slew, load);
  if (!delay) e.flag = "a delay table is missing or flagged";
  else if (!internal) e.flag = "an internal_power table is missing or flagged";
  if (!e.flag.empty()) return e;

  double v = corner.vdd;
  e.loadF = load * capScale;
  e.slewS = slew * timeScale;
  e.delayS = *delay * timeScale;
  e.internalJ = *internal * capScale;  // energy unit: capacitance unit x 1 V^2
  e.switchingJ = 0.5 * e.loadF * v * v;
  e.perTransitionJ = e.internalJ + e.switchingJ;
  e.leakageW = *d.cellLeakage * leakageScale;
  e.cycleS = s.logicDepth * e.delayS;
  e.perOperationJ = s.activity * e.perTransitionJ + e.leakageW * e.cycleS;
  e.edpJs = e.perOperationJ * e.cycleS;
  return e;
}

std::vector<MinimumEnergy> minimumEnergy(const std::vector<CellEnergy>& rows) {
  std::map<std::tuple<std::string, std::string, double>, MinimumEnergy> by;
  std::vector<std::tuple<std::string, std::string, double>> order;
  for (size_t i = 0; i < rows.size(); ++i) {
    auto& r = rows[i];
    auto key = std::make_tuple(r.cell, r.corner.process, r.corner.tempC);
    if (!by.count(key)) {
      order.push_back(key);
      by[key] = MinimumEnergy{r.cell, r.corner.process, r.corner.tempC, {}, {}, 0, false};
    }
    if (!r.flag.empty()) continue;
    auto& m = by[key];
    ++m.points;
    if (!m.best || r.perOperationJ < rows[*m.best].perOperationJ) m.best = i;
    if (!m.reference || r.corner.vdd > rows[*m.reference].corner.vdd) m.reference = i;
  }
  std::vector<MinimumEnergy> out;
  for (auto& k : order) {
    auto m = by[k];
    if (m.best) {
      double lowest = rows[*m.best].corner.vdd;
      for (auto& r : rows)
        if (r.flag.empty() && std::make_tuple(r.cell, r.corner.process, r.corner.tempC) == k)
          lowest = std::min(lowest, r.corner.vdd);
      m.atLowestVdd = lowest == rows[*m.best].corner.vdd && m.points > 1;
    }
    out.push_back(m);
  }
  return out;
}

}  // namespace wudel
