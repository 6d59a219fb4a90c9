#include "wudel/liberty/LibertyDriverWaveform.h"

#include "wudel/kit/LibertyAst.h"
#include "wudel/util/Error.h"

namespace wudel {

std::vector<DriverWaveformTable> readDriverWaveforms(const std::string& libPath) {
  auto lib = parseLibertyFile(libPath, true);
  std::vector<DriverWaveformTable> out;
  for (auto* g : lib->children("normalized_driver_waveform")) {
    DriverWaveformTable t;
    t.name = g->value("driver_waveform_name");
    auto* i1 = g->find("index_1");
    auto* i2 = g->find("index_2");
    auto* v = g->find("values");
    if (!i1 || !i2 || !v || i1->values.empty() || i2->values.empty())
      throw Error(libPath + ": normalized_driver_waveform " + t.name + " lacks index_1, index_2 or values");
    t.slews = parseLibertyList(i1->values[0]);
    t.levels = parseLibertyList(i2->values[0]);
    for (auto& row : v->values) t.times.push_back(parseLibertyList(row));
    if (t.times.size() != t.slews.size())
      throw Error(libPath + ": normalized_driver_waveform " + t.name + " has " + std::to_string(t.times.size()) +
                  " rows for " + std::to_string(t.slews.size()) + " slews");
    for (auto& row : t.times)
      if (row.size() != t.levels.size())
        throw Error(libPath + ": normalized_driver_waveform " + t.name + " has a row of the wrong length");
    out.push_back(std::move(t));
  }
  return out;
}

std::string pinDriverWaveform(const std::string& libPath, const std::string& cell, const std::string& pin, bool rising) {
  auto lib = parseLibertyFile(libPath);
  auto* c = lib->child("cell", cell);
  if (!c) throw Error(libPath + ": no cell " + cell);
  auto* p = c->child("pin", pin);
  if (!p) throw Error(libPath + ": " + cell + " has no pin " + pin);
  std::string name = rising ? "driver_waveform_rise" : "driver_waveform_fall";
  std::string v = p->value(name);
  // The kit writes them on the cell; a pin's own wins.
  return v.empty() ? c->value(name) : v;
}

std::vector<double> waveformTimesAt(const DriverWaveformTable& w, double slew) {
  if (w.slews.empty()) throw Error("driver waveform " + w.name + " has no slews");
  if (w.slews.size() == 1) return w.times[0];
  size_t hi = 1;
  while (hi + 1 < w.slews.size() && slew > w.slews[hi]) ++hi;
  size_t lo = hi - 1;
  double a = (slew - w.slews[lo]) / (w.slews[hi] - w.slews[lo]);
  std::vector<double> out;
  for (size_t m = 0; m < w.levels.size(); ++m) out.push_back(w.times[lo][m] + a * (w.times[hi][m] - w.times[lo][m]));
  return out;
}

}  // namespace wudel
