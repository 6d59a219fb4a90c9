#include "wudel/verify/independent/Judge.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <iterator>
#include <tuple>

#include "wudel/logic/BoolExpr.h"
#include "wudel/verify/independent/Tolerances.h"

namespace wudel::independent {

const char* judgementCsvHeader() { return "corner,cell,entry,related_pin,pin,sense,edge,slew_s,load_f,library,run,error\n"; }

namespace {

struct Worst {
  double error = 0;
  int count = 0;
  void add(double e) {
    error = std::max(error, std::fabs(e));
    ++count;
  }
};

}  // namespace

Judgement judgeCell(const LibraryCell& lib, const CellMeasurement& m) {
  Judgement j;
  const std::string base = "independent_" + m.corner + "_" + m.cell + "_";
  std::map<std::string, Worst> worst;
  auto detail = [&](const std::string& entry, const std::string& rel, const std::string& pin, const std::string& sense,
                    const std::string& edge, double slew, double load, double libv, double run, double err) {
    char buf[512];
    std::snprintf(buf, sizeof buf, "%s,%s,%s,%s,%s,%s,%s,%.6g,%.6g,%.8g,%.8g,%.5f\n", m.corner.c_str(), m.cell.c_str(), entry.c_str(),
                  rel.c_str(), pin.c_str(), sense.c_str(), edge.c_str(), slew, load, libv, run, err);
    j.csv += buf;
  };

  // Timing groups no vector sensitises (a swapped sense, a wrong function), and arcs the library lacks.
  int unsensitised = 0, missing = 0;
  for (auto& g : lib.timing) {
    bool found = false;
    for (auto& a : m.arcs) found = found || (a.relatedPin == g.relatedPin && a.pin == g.pin && a.sense == g.sense);
    if (!found) ++unsensitised;
  }
  for (auto& a : m.arcs) {
    bool found = false;
    for (auto& g : lib.timing) found = found || (a.relatedPin == g.relatedPin && a.pin == g.pin && a.sense == g.sense);
    if (!found) ++missing;
  }
  j.rows.push_back({base + "timing_groups_without_sensitising_vector", double(unsensitised), 0, unsensitised == 0});
  j.rows.push_back({base + "arcs_missing_from_library", double(missing), 0, missing == 0});

  // The slowest vector of each (arc, point, input edge): the run the library must hold.
  using Key = std::tuple<std::string, std::string, std::string, bool, double, double>;
  std::map<Key, std::vector<size_t>> byPoint;
  int unmeasured = 0, unlooked = 0;
  for (size_t k = 0; k < m.arcRuns.size(); ++k) {
    auto& r = m.arcRuns[k];
    if (!r.measured) {
      ++unmeasured;
      continue;
    }
    byPoint[{r.relatedPin, r.pin, r.sense, r.inputRises, r.slew, r.load}].push_back(k);
  }
  int wrongSign = 0;
  for (auto& [key, ks] : byPoint) {
    size_t slowest = ks[0], slowestSlew = ks[0];
    for (size_t k : ks) {
      if (m.arcRuns[k].delay > m.arcRuns[slowest].delay) slowest = k;
      if (m.arcRuns[k].transition > m.arcRuns[slowestSlew].transition) slowestSlew = k;
    }
    const ArcRun& r = m.arcRuns[slowest];
    const bool up = r.outputRises();
    const std::string edge = std::string(r.inputRises ? "in_rise" : "in_fall") + (up ? "_out_rise" : "_out_fall");
    if (slowest >= m.sta.size() || !m.sta[slowest].found) {
      ++unlooked;
    } else {
      const StaValue& s = m.sta[slowest];
      const StaValue& ss = m.sta[slowestSlew];
      // A delay's error is of the larger of the delay and the output transition: a slow input
      // into a light load crosses the output's threshold around the input's own, where the delay
      // is near zero or negative and a ratio to it says nothing of the timing.
      double ed = (s.delay - r.delay) / std::max(std::fabs(r.delay), r.transition);
      double es = (ss.transition - m.arcRuns[slowestSlew].transition) / m.arcRuns[slowestSlew].transition;
      const std::string d = up ? "cell_rise" : "cell_fall", t = up ? "rise_transition" : "fall_transition";
      worst[d].add(ed);
      worst[t].add(es);
      detail(d, r.relatedPin, r.pin, r.sense, edge, r.slew, r.load, s.delay, r.delay, ed);
      detail(t, r.relatedPin, r.pin, r.sense, edge, r.slew, r.load, ss.transition, m.arcRuns[slowestSlew].transition, es);
    }
    // Internal power: the vector of the slowest delay, against the group of this arc.
    const InternalPower* ip = internalPowerOf(lib, r.relatedPin, r.pin, r.sides);
    const std::string pe = up ? "rise_power" : "fall_power";
    const Table2* t = ip ? (up ? &ip->risePower : &ip->fallPower) : nullptr;
    if (!t || t->empty()) {
      ++unlooked;
      continue;
    }
    double libv = t->at(r.slew, r.load);
    double floor = 0.5 * r.load * lib.vdd * lib.vdd;
    double e = (libv - r.energy) / std::max(std::fabs(r.energy), floor);
    worst[pe].add(e);
    detail(pe, r.relatedPin, r.pin, r.sense, edge, r.slew, r.load, libv, r.energy, e);
    if (std::fabs(r.energy) >= internalPowerSignFloor() * floor && (libv > 0) != (r.energy > 0)) ++wrongSign;
  }
  if (unmeasured) j.rows.push_back({base + "timing_runs_not_measured", double(unmeasured), 0, false});
  if (unlooked) j.rows.push_back({base + "timing_points_without_library_value", double(unlooked), 0, false});
  j.rows.push_back({base + "internal_power_wrong_sign", double(wrongSign), 0, wrongSign == 0});

  // Each sensitising vector of a related pin is covered by exactly one of its internal_power
  // groups (a group without `when` covers every state): OpenSTA takes a pin's power from the group
  // whose `when` holds, and a state two groups claim, or none, has no one power.
  int whenDifferences = 0;
  for (auto& a : m.arcs)
    for (auto& sides : a.sides) {
      int covering = 0;
      for (auto& p : lib.power) {
        if (p.relatedPin != a.relatedPin || p.pin != a.pin) continue;
        bool holds = p.when.empty();
        try {
          holds = holds || BoolExpr::parse(p.when).eval(sides);
        } catch (const std::exception&) {
          holds = false;
        }
        covering += holds ? 1 : 0;
      }
      if (covering != 1) ++whenDifferences;
    }
  j.rows.push_back({base + "internal_power_when_differences", double(whenDifferences), 0, whenDifferences == 0});

  // Pin capacitance.
  int capMissing = 0;
  std::map<std::string, std::pair<double, double>> capRun;  // pin -> (rise, fall)
  for (auto& c : m.caps) {
    const Pin* p = lib.pin(c.pin);
    if (!c.measured || !p) {
      ++capMissing;
      continue;
    }
    double libv = c.rises ? p->riseCapacitance : p->fallCapacitance;
    double e = (libv - c.cap) / c.cap;
    const std::string entry = c.rises ? "rise_capacitance" : "fall_capacitance";
    worst[entry].add(e);
    detail(entry, "", c.pin, "", c.rises ? "rise" : "fall", 0, 0, libv, c.cap, e);
    (c.rises ? capRun[c.pin].first : capRun[c.pin].second) = c.cap;
  }
  for (auto& [pin, rf] : capRun) {
    if (!(rf.first > 0 && rf.second > 0)) continue;
    double run = 0.5 * (rf.first + rf.second);
    double libv = lib.pin(pin)->capacitance;
    double e = (libv - run) / run;
    worst["capacitance"].add(e);
    detail("capacitance", "", pin, "", "mean", 0, 0, libv, run, e);
  }
  if (capMissing) j.rows.push_back({base + "pin_capacitance_not_measured", double(capMissing), 0, false});

  // Leakage: each `when` is the state (or the mean of the states) its expression holds in.
  int leakMissing = 0;
  double sum = 0;
  int n = 0;
  for (auto& l : m.leaks) {
    if (!l.measured) ++leakMissing;
    else sum += l.watts, ++n;
  }
  for (auto& w : lib.leakage) {
    double s = 0;
    int c = 0;
    try {
      auto f = BoolExpr::parse(w.when);
      for (auto& l : m.leaks)
        if (l.measured && f.eval(l.state)) s += l.watts, ++c;
    } catch (const std::exception&) {
      c = 0;
    }
    if (!c) {
      ++leakMissing;
      continue;
    }
    double run = s / c, e = (w.watts - run) / run;
    worst["leakage_power"].add(e);
    detail("leakage_power", "", "", w.when, "", 0, 0, w.watts, run, e);
  }
  if (n && std::isfinite(lib.cellLeakage)) {
    double run = sum / n, e = (lib.cellLeakage - run) / run;
    worst["cell_leakage_power"].add(e);
    detail("cell_leakage_power", "", "", "", "", 0, 0, lib.cellLeakage, run, e);
  } else {
    ++leakMissing;
  }
  if (leakMissing) j.rows.push_back({base + "leakage_not_measured", double(leakMissing), 0, false});

  // function and timing_sense from the cell's own DC truth table (the leakage states' levels).
  const auto inputs = lib.inputs();
  const auto outputs = lib.outputs();
  int functionDiff = 0, senseDiff = 0, levels = 0;
  std::map<std::vector<bool>, bool> table;
  for (auto& l : m.leaks) {
    if (!l.measured) continue;
    ++levels;
    const bool high = l.level > 0.5;
    if (l.level > 0.1 && l.level < 0.9) ++functionDiff;  // no logic level at all
    std::vector<bool> key;
    for (auto& i : inputs) key.push_back(l.state.count(i) && l.state.at(i));
    table[key] = high;
    try {
      if (outputs.size() != 1 || BoolExpr::parse(lib.pin(outputs[0])->function).eval(l.state) != high) ++functionDiff;
    } catch (const std::exception&) {
      ++functionDiff;
    }
  }
  if (!levels || table.size() != (1u << inputs.size())) {
    j.rows.push_back({base + "function_truth_table_not_measured", 1, 0, false});
  } else {
    std::vector<std::tuple<std::string, std::string, std::string>> run, written;
    for (size_t k = 0; k < inputs.size(); ++k) {
      bool pos = false, neg = false;
      for (auto& [key, v] : table) {
        if (key[k]) continue;
        auto hi = key;
        hi[k] = true;
        bool f0 = v, f1 = table.at(hi);
        pos = pos || (!f0 && f1);
        neg = neg || (f0 && !f1);
      }
      if (pos) run.push_back({inputs[k], outputs[0], "positive_unate"});
      if (neg) run.push_back({inputs[k], outputs[0], "negative_unate"});
    }
    for (auto& g : lib.timing) written.push_back({g.relatedPin, g.pin, g.sense});
    std::sort(run.begin(), run.end());
    std::sort(written.begin(), written.end());
    written.erase(std::unique(written.begin(), written.end()), written.end());
    std::vector<std::tuple<std::string, std::string, std::string>> diff;
    std::set_symmetric_difference(run.begin(), run.end(), written.begin(), written.end(), std::back_inserter(diff));
    senseDiff = static_cast<int>(diff.size());
    j.rows.push_back({base + "function_differences", double(functionDiff), 0, functionDiff == 0});
    j.rows.push_back({base + "timing_sense_differences", double(senseDiff), 0, senseDiff == 0});
  }

  // max_transition by its rule: every input pin of a timing group and every timed output carry the
  // largest slew of the cell's tables (one corner's cells share its grid), as does the header's
  // default_max_transition (src/wudel/char/OutputLimits.h).
  double largestSlew = 0;
  for (auto& g : lib.timing)
    if (!g.cellRise.empty()) largestSlew = std::max(largestSlew, g.cellRise.index1.back());
  int slewRule = 0, limitsMissing = 0;
  auto differs = [](double a, double b) { return !(std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b))); };
  std::map<std::string, bool> timedPins;
  for (auto& g : lib.timing)
    if (!g.cellRise.empty()) timedPins[g.relatedPin] = false, timedPins[g.pin] = true;
  for (auto& [name, isOutput] : timedPins) {
    const Pin* p = lib.pin(name);
    if (!p || !(p->maxTransition > 0)) {
      ++limitsMissing;
      continue;
    }
    if (differs(p->maxTransition, largestSlew)) ++slewRule;
    if (isOutput && !(p->maxCapacitance > 0)) ++limitsMissing;
  }
  if (!(lib.defaultMaxTransition > 0)) ++limitsMissing;
  else if (differs(lib.defaultMaxTransition, largestSlew)) ++slewRule;
  j.rows.push_back({base + "max_transition_rule_differences", double(slewRule), 0, slewRule == 0});
  j.rows.push_back({base + "limits_not_written", double(limitsMissing), 0, limitsMissing == 0});

  // max_capacitance by its run: per output, the slowest transition of every arc, vector and edge at
  // the limits, against the output's max_transition. A faster edge's load written for the slower's
  // shows as the slower edge past max_transition; a smaller load than the rule's, below it.
  std::map<std::string, size_t> slowestAt;  // output pin -> index into limitRuns
  int limitUnmeasured = 0;
  for (size_t k = 0; k < m.limitRuns.size(); ++k) {
    auto& r = m.limitRuns[k];
    if (!r.measured) {
      ++limitUnmeasured;
      continue;
    }
    auto it = slowestAt.find(r.pin);
    if (it == slowestAt.end() || r.transition > m.limitRuns[it->second].transition) slowestAt[r.pin] = k;
  }
  if (limitUnmeasured) j.rows.push_back({base + "limit_runs_not_measured", double(limitUnmeasured), 0, false});
  for (auto& [name, isOutput] : timedPins) {
    if (!isOutput) continue;
    const Pin* p = lib.pin(name);
    auto it = slowestAt.find(name);
    if (!p || !(p->maxTransition > 0) || !(p->maxCapacitance > 0) || it == slowestAt.end()) continue;  // counted above
    const ArcRun& r = m.limitRuns[it->second];
    const double e = (r.transition - p->maxTransition) / p->maxTransition;
    worst["max_capacitance"].add(e);
    const std::string edge = std::string(r.inputRises ? "in_rise" : "in_fall") + (r.outputRises() ? "_out_rise" : "_out_fall");
    detail("max_capacitance", r.relatedPin, r.pin, r.sense, edge, r.slew, r.load, p->maxTransition, r.transition, e);
  }

  const std::vector<std::pair<std::string, double>> entries = {
      {"cell_rise", timingRelError()},        {"cell_fall", timingRelError()},         {"rise_transition", timingRelError()},
      {"fall_transition", timingRelError()},  {"rise_power", internalPowerRelError()}, {"fall_power", internalPowerRelError()},
      {"rise_capacitance", pinCapRelError()}, {"fall_capacitance", pinCapRelError()},  {"capacitance", pinCapRelError()},
      {"leakage_power", leakageRelError()},   {"cell_leakage_power", leakageRelError()},
      {"max_capacitance", maxCapacitanceTransitionRelError()}};
  for (auto& [entry, bound] : entries) {
    auto it = worst.find(entry);
    if (it == worst.end() || it->second.count == 0) {
      j.rows.push_back({base + entry + "_not_judged", 1, 0, false});
      continue;
    }
    double e = it->second.error;
    j.rows.push_back({base + entry + "_worst_abs_rel_error", e, bound, e <= bound});
  }
  return j;
}

}  // namespace wudel::independent
