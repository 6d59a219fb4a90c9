#include "wudel/verify/independent/LibraryCell.h"

#include <algorithm>
#include <cctype>
#include <cmath>

#include "wudel/kit/LibertyAst.h"
#include "wudel/logic/BoolExpr.h"
#include "wudel/liberty/LoadModelNote.h"
#include "wudel/util/Error.h"

namespace wudel::independent {

namespace {

// "1ns" -> 1e-9 with `base` the unit's SI name ("s", "W").
double unitValue(const std::string& text, const std::string& base) {
  size_t i = 0;
  while (i < text.size() && (std::isdigit(static_cast<unsigned char>(text[i])) || text[i] == '.')) ++i;
  double n = i ? std::stod(text.substr(0, i)) : 1.0;
  std::string u = text.substr(i);
  std::string lower;
  for (char ch : u) lower += static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  std::string b;
  for (char ch : base) b += static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  if (lower.size() < b.size() || lower.compare(lower.size() - b.size(), b.size(), b) != 0)
    throw Error("independent: unit \"" + text + "\" is not in " + base);
  std::string prefix = lower.substr(0, lower.size() - b.size());
  static const std::map<std::string, double> scale = {{"", 1}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  auto it = scale.find(prefix);
  if (it == scale.end()) throw Error("independent: unit \"" + text + "\" has an unknown prefix");
  return n * it->second;
}

double number(const LibertyGroup& g, const std::string& name, double fallback) {
  auto s = g.find(name);
  return s && !s->values.empty() ? std::stod(s->values[0]) : fallback;
}

Table2 table(const LibertyGroup* g, double indexScale1, double indexScale2, double valueScale) {
  Table2 t;
  if (!g) return t;
  auto list = [&](const char* name, double scale) {
    std::vector<double> out;
    if (auto s = g->find(name))
      for (auto& v : parseLibertyList(s->values.at(0))) out.push_back(v * scale);
    return out;
  };
  t.index1 = list("index_1", indexScale1);
  t.index2 = list("index_2", indexScale2);
  if (auto s = g->find("values"))
    for (auto& row : s->values) {
      auto r = parseLibertyList(row);
      for (auto& v : r) v *= valueScale;
      t.values.push_back(r);
    }
  if (t.values.size() != t.index1.size() || (!t.values.empty() && t.values[0].size() != t.index2.size()))
    throw Error("independent: a table of " + g->type + " does not match its indexes");
  return t;
}

// The segment of sorted `x` that holds v (the end segments extrapolate) and the share along it.
std::pair<size_t, double> segment(const std::vector<double>& x, double v) {
  if (x.size() < 2) return {0, 0.0};
  size_t i = static_cast<size_t>(std::upper_bound(x.begin(), x.end(), v) - x.begin());
  i = std::min(std::max<size_t>(i, 1), x.size() - 1) - 1;
  return {i, (v - x[i]) / (x[i + 1] - x[i])};
}

}  // namespace

double Table2::at(double x1, double x2) const {
  if (values.empty()) throw Error("independent: lookup in an empty table");
  auto [i, a] = segment(index1, x1);
  auto [j, b] = segment(index2, x2);
  auto v = [&](size_t r, size_t c) { return values[std::min(r, values.size() - 1)][std::min(c, values[0].size() - 1)]; };
  if (index1.size() < 2) a = 0;
  if (index2.size() < 2) b = 0;
  return (1 - a) * (1 - b) * v(i, j) + a * (1 - b) * v(i + 1, j) + (1 - a) * b * v(i, j + 1) + a * b * v(i + 1, j + 1);
}

const Pin* LibraryCell::pin(const std::string& n) const {
  for (auto& p : pins)
    if (p.name == n) return &p;
  return nullptr;
}

std::vector<std::string> LibraryCell::inputs() const {
  std::vector<std::string> out;
  for (auto& p : pins)
    if (p.direction == "input") out.push_back(p.name);
  return out;
}

std::vector<std::string> LibraryCell::outputs() const {
  std::vector<std::string> out;
  for (auto& p : pins)
    if (p.direction == "output") out.push_back(p.name);
  return out;
}

LibraryCell readLibraryCell(const std::string& libPath, const std::string& cellName) {
  auto lib = parseLibertyFile(libPath);
  LibraryCell out;
  out.name = cellName;
  // The load the tables were measured into, from the library's own statement (liberty/LoadModelNote.h).
  out.loadModel = loadModelOfLibrary(libPath);
  const double t = unitValue(lib->value("time_unit", "1ns"), "s");
  const double w = unitValue(lib->value("leakage_power_unit", "1nW"), "W");
  double c = 1e-12;
  if (auto s = lib->find("capacitive_load_unit"); s && s->values.size() == 2)
    c = std::stod(s->values[0]) * unitValue(s->values[1], "f");
  const double energy = c;  // the capacitance unit x 1 V^2
  out.timeUnit = t;
  out.capUnit = c;
  out.vdd = number(*lib, "nom_voltage", 0);
  out.tempC = number(*lib, "nom_temperature", 25);
  out.inputThreshold = number(*lib, "input_threshold_pct_rise", 50) / 100;
  out.outputThreshold = number(*lib, "output_threshold_pct_rise", 50) / 100;
  out.slewLower = number(*lib, "slew_lower_threshold_pct_rise", 20) / 100;
  out.slewUpper = number(*lib, "slew_upper_threshold_pct_rise", 80) / 100;
  out.slewDerate = number(*lib, "slew_derate_from_library", 1);
  out.defaultMaxTransition = number(*lib, "default_max_transition", 0) * t;

  for (auto* g : lib->children("normalized_driver_waveform")) {
    DriverWaveform dw;
    auto tb = table(g, t, 1, t);
    dw.slews = tb.index1;
    dw.levels = tb.index2;
    dw.times = tb.values;
    out.waveforms[g->value("driver_waveform_name")] = dw;
  }

  const LibertyGroup* cell = lib->child("cell", cellName);
  if (!cell) throw Error("independent: no cell " + cellName + " in " + libPath);
  out.cellLeakage = number(*cell, "cell_leakage_power", NAN) * w;
  out.footprint = cell->value("cell_footprint");
  for (auto* g : cell->children("leakage_power")) out.leakage.push_back({g->value("when"), number(*g, "value", NAN) * w});
  for (auto* p : cell->children("pin")) {
    Pin pin;
    pin.name = p->args.at(0);
    pin.direction = p->value("direction");
    pin.function = p->value("function");
    pin.capacitance = number(*p, "capacitance", 0) * c;
    pin.riseCapacitance = number(*p, "rise_capacitance", 0) * c;
    pin.fallCapacitance = number(*p, "fall_capacitance", 0) * c;
    pin.maxCapacitance = number(*p, "max_capacitance", 0) * c;
    pin.maxTransition = number(*p, "max_transition", 0) * t;
    if (pin.direction == "input") {
      if (!p->value("driver_waveform_rise").empty()) out.riseWaveform = p->value("driver_waveform_rise");
      if (!p->value("driver_waveform_fall").empty()) out.fallWaveform = p->value("driver_waveform_fall");
    }
    for (auto* tg : p->children("timing")) {
      TimingGroup g;
      g.relatedPin = tg->value("related_pin");
      g.pin = pin.name;
      g.sense = tg->value("timing_sense");
      g.cellRise = table(tg->child("cell_rise"), t, c, t);
      g.cellFall = table(tg->child("cell_fall"), t, c, t);
      g.riseTransition = table(tg->child("rise_transition"), t, c, t);
      g.fallTransition = table(tg->child("fall_transition"), t, c, t);
      out.timing.push_back(g);
    }
    for (auto* ip : p->children("internal_power")) {
      InternalPower g;
      g.relatedPin = ip->value("related_pin");
      g.pin = pin.name;
      g.when = ip->value("when");
      g.risePower = table(ip->child("rise_power"), t, c, energy);
      g.fallPower = table(ip->child("fall_power"), t, c, energy);
      out.power.push_back(g);
    }
    out.pins.push_back(pin);
  }
  return out;
}

std::vector<std::pair<double, double>> declaredEdge(const DriverWaveform& w, double slew, const LibraryCell& lib) {
  if (w.empty() || w.levels.size() < 2) throw Error("independent: the library declares no driver waveform");
  auto [i, a] = segment(w.slews, slew);
  if (w.slews.size() < 2) a = 0;
  a = std::min(std::max(a, 0.0), 1.0);
  const auto& lo = w.times[i];
  const auto& hi = w.times[std::min(i + 1, w.times.size() - 1)];
  std::vector<std::pair<double, double>> edge;
  for (size_t k = 0; k < w.levels.size(); ++k) edge.push_back({(1 - a) * lo[k] + a * hi[k], w.levels[k]});
  // The time at which the edge completes a share `s` of its swing, linear between levels.
  auto timeAt = [&](double s) {
    for (size_t k = 1; k < edge.size(); ++k)
      if (edge[k].second >= s) {
        double f = (s - edge[k - 1].second) / (edge[k].second - edge[k - 1].second);
        return edge[k - 1].first + f * (edge[k].first - edge[k - 1].first);
      }
    throw Error("independent: the driver waveform never reaches its slew threshold");
  };
  double measured = (timeAt(lib.slewUpper) - timeAt(lib.slewLower)) / lib.slewDerate;
  if (!(measured > 0)) throw Error("independent: a driver waveform without a slew");
  double scale = slew / measured;
  for (auto& p : edge) p.first *= scale;
  return edge;
}

const InternalPower* internalPowerOf(const LibraryCell& lib, const std::string& relatedPin, const std::string& pin,
                                     const std::map<std::string, bool>& sides) {
  std::vector<const InternalPower*> groups;
  for (auto& p : lib.power)
    if (p.relatedPin == relatedPin && p.pin == pin) groups.push_back(&p);
  if (groups.size() == 1) return groups[0];
  const InternalPower* found = nullptr;
  for (auto* g : groups) {
    if (g->when.empty()) return nullptr;
    bool holds = false;
    try {
      holds = BoolExpr::parse(g->when).eval(sides);
    } catch (const std::exception&) {
      return nullptr;  // a `when` that does not parse states nothing
    }
    if (holds && found) return nullptr;
    if (holds) found = g;
  }
  return found;
}

}  // namespace wudel::independent
