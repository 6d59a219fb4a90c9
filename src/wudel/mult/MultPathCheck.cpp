#include "wudel/mult/MultPathCheck.h"

#include <algorithm>
#include <cstdio>
#include <set>
#include <sstream>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/CellInstance.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/config/Spec.h"

namespace wudel {

namespace {

std::string num(double v) { return deckNumber(v); }

// How many of STA's worst paths the 4x4 check tries (each a 128-vector search: milliseconds).
constexpr int kPaths = 200;

struct PathGate {
  const GateInstance* gate;
  std::string inPin, outPin;
};

}  // namespace

std::string spiceNode(const std::string& net) {
  std::string s;
  for (char c : net) s += (c == '[' || c == ']') ? '_' : c;
  return s;
}

SensitisedPath sensitise(const GateNetlist& nl, const GateEvaluator& ev, const std::vector<PathPoint>& sta) {
  SensitisedPath r;
  if (sta.size() < 2) {
    r.reason = "STA reported no path";
    return r;
  }
  r.input = sta.front().pin;
  r.output = sta.back().pin;
  // Gates in path order: STA lists instance/input pin then instance/output pin.
  std::vector<PathGate> gates;
  for (size_t i = 1; i + 1 < sta.size(); i += 2) {
    auto a = sta[i].pin, b = sta[i + 1].pin;
    auto sa = a.find('/'), sb = b.find('/');
    if (sa == std::string::npos || sb == std::string::npos || a.substr(0, sa) != b.substr(0, sb)) {
      r.reason = "unexpected path pins " + a + " " + b;
      return r;
    }
    gates.push_back({&nl.instance(a.substr(0, sa)), a.substr(sa + 1), b.substr(sb + 1)});
  }
  std::vector<std::string> others;
  for (auto& in : nl.inputs)
    if (in != r.input) others.push_back(in);
  if (others.size() > 20) throw Error("sensitise: too many inputs for exhaustive search");
  std::set<std::string> pathNets = {r.input};
  for (auto& g : gates) pathNets.insert(g.gate->pins.at(g.outPin));
  bool any = false;
  int hazardous = 0;  // vectors that sensitise the path but let a side input glitch
  for (unsigned long v = 0; v < (1ul << others.size()); ++v) {
    std::map<std::string, bool> in;
    for (size_t k = 0; k < others.size(); ++k) in[others[k]] = (v >> k) & 1;
    in[r.input] = false;
    auto v0 = ev.eval(in);
    in[r.input] = true;
    auto v1 = ev.eval(in);
    bool ok = v0.at(r.output) != v1.at(r.output);
    for (auto& g : gates) {
      if (!ok) break;
      for (auto& [pin, net] : g.gate->pins) {
        bool toggles = v0.at(net) != v1.at(net);
        if (pin == g.inPin || pin == g.outPin) ok = ok && toggles;
        else ok = ok && !toggles;
      }
    }
    if (!ok) continue;
    in.erase(r.input);
    const auto known = ev.evalTernary(in);
    std::map<std::string, bool> sideNets;
    for (auto& g : gates)
      for (auto& [pin, net] : g.gate->pins)
        if (pin != g.inPin && pin != g.outPin) {
          if (!known.count(net)) ok = false;
          else sideNets[net] = known.at(net);
        }
    if (!ok) {
      ++hazardous;
      continue;
    }
    int off = 0;
    for (auto& [net, val] : v1)
      if (val != v0.at(net) && !pathNets.count(net)) ++off;
    if (any && off >= r.offPathToggles) continue;
    any = true;
    r.offPathToggles = off;
    r.side = in;
    r.pathSideNets = sideNets;
    r.onRise.clear();
    r.onRise.push_back({true, r.input, 0});
    r.stageInputs.clear();
    for (auto& g : gates) {
      r.onRise.push_back({v1.at(g.gate->pins.at(g.outPin)), g.gate->name + "/" + g.outPin, 0});
      r.stageInputs.push_back(g.gate->name + "/" + g.inPin);
    }
    r.onRise.push_back({v1.at(r.output), r.output, 0});
  }
  r.found = any;
  if (!any)
    r.reason = hazardous ? std::to_string(hazardous) + " input vectors sensitise the path, each with a hazard on a side input"
                         : "no input vector toggles every gate on the path with its side inputs held";
  return r;
}

std::pair<double, std::string> worstSideExcursion(const std::vector<double>& swingsV, const std::vector<std::string>& nets,
                                                  double vdd) {
  double excursion = 0;
  std::string net;
  for (size_t n = 0; n < swingsV.size(); ++n) {
    double d = swingsV[n] / vdd;
    if (net.empty() || d > excursion) excursion = d, net = nets.at(n);
  }
  return {excursion, net};
}

SensitisedPath sensitiseWorst(const GateNetlist& nl, const GateEvaluator& ev,
                              const std::vector<std::vector<PathPoint>>& paths) {
  SensitisedPath first;
  for (size_t k = 0; k < paths.size(); ++k) {
    auto sp = sensitise(nl, ev, paths[k]);
    sp.rank = static_cast<int>(k + 1);
    if (sp.found) return sp;
    if (k == 0) first = sp;
  }
  first.reason += " (none of the " + std::to_string(paths.size()) + " worst paths has one)";
  return first;
}

std::string multInstances(const GateNetlist& nl, const CellNetlist& cells) {
  std::ostringstream s;
  for (auto& g : nl.instances) {
    std::map<std::string, std::string> nets;
    for (auto& [pin, net] : g.pins) nets[pin] = spiceNode(net);
    s << cellInstance(cells.cell(g.cell), g.name, nets) << "\n";
  }
  return s.str();
}

std::vector<MultPathResult> checkMultPath(Engine& engine, const Kit& kit, const CellNetlist& cells,
                                          const LibertyHeader& h, const std::string& top,
                                          const std::vector<Corner>& corners, const std::vector<std::string>& libs,
                                          const std::vector<std::string>& netlists, const std::vector<double>& slews,
                                          const std::vector<double>& loads, const std::string& work) {
  auto deck = DeckTemplate::load("mult_path.sp");
  std::vector<MultPathResult> out;
  std::vector<DeckJob> jobs;
  std::vector<size_t> jobFirstRow;
  std::vector<std::vector<std::string>> jobSideNets;
  for (size_t i = 0; i < corners.size(); ++i) {
    auto& c = corners[i];
    MultPathResult base;
    base.corner = c;
    base.slewNs = slews[i];
    base.loadPf = loads[i];
    auto nl = GateNetlist::readFile(netlists[i]);
    auto fn = CellFunctions::fromLiberty(libs[i]);
    GateEvaluator ev(nl, fn);
    auto sta = staMult(libs[i], netlists[i], top, slews[i], loads[i], spec().sta.clockPeriodFactor, spec().sta.activity, work, kPaths);
    SensitisedPath sp;
    if (!sta.clean()) sp.reason = "sta/mult.tcl failed";
    else sp = sensitiseWorst(nl, ev, sta.paths);
    base.rank = sp.rank;
    base.criticalNs = sta.critical.value_or(0);
    StaPathTiming staNs[2];
    std::string text[2];
    for (int e = 0; e < 2 && sp.found; ++e) {
      auto pts = sp.onRise;
      for (auto& p : pts) p.rise = e == 0 ? p.rise : !p.rise;
      for (auto& p : pts) text[e] += (text[e].empty() ? "" : " -> ") + p.pin + (p.rise ? "^" : "v");
      staNs[e] = staPathTiming(libs[i], netlists[i], top, slews[i], loads[i], pts, sp.stageInputs, work);
    }
    for (int e = 0; e < 2; ++e) {
      MultPathResult r = base;
      r.edge = e == 0 ? "rise" : "fall";
      r.pathText = text[e];
      r.staNs = staNs[e].pathBased;
      r.staGraphNs = staNs[e].graphBased;
      r.flag = sp.found ? "" : sp.reason;
      out.push_back(r);
    }
    if (!sp.found) continue;
    double v = c.vdd;
    double span = (h.slewUpperPctRise - h.slewLowerPctRise) / 100.0;
    double ramp = slews[i] * h.timeScale * h.slewDerate / span;
    double guess = std::max(staNs[0].graphBased, staNs[1].graphBased) * h.timeScale * 4 + ramp;
    std::ostringstream sources, loadText;
    for (auto& [net, val] : sp.side) sources << "V" << spiceNode(net) << " " << spiceNode(net) << " 0 " << (val ? num(v) : "0") << "\n";
    for (auto& o : nl.outputs) loadText << "C" << spiceNode(o) << " " << spiceNode(o) << " 0 " << num(loads[i] * h.capScale) << "\n";
    bool outRises = sp.onRise.back().rise;
    double voRise = v * h.outputThresholdPctRise / 100, voFall = v * h.outputThresholdPctFall / 100;
    DeckJob j;
    j.label = top + " path " + c.name();
    j.deck = deck;
    j.vars = {{"COMBINED_LIB", kit.combinedLib()}, {"PROCESS", c.process}, {"CELL_NETLIST", kit.cellNetlist()},
              {"TEMP", num(c.tempC)}, {"VDD", num(v)}, {"RAMP", num(ramp)}, {"HALF_GUESS", num(guess)},
              {"SOURCES", sources.str()}, {"INSTANCES", multInstances(nl, cells)}, {"LOADS", loadText.str()},
              {"LOAD", num(loads[i] * h.capScale)}, {"IN", spiceNode(sp.input)}, {"OUT", spiceNode(sp.output)},
              {"OUT_AFTER_RISE", outRises ? "rise" : "fall"}, {"OUT_AFTER_FALL", outRises ? "fall" : "rise"},
              {"VOUT_AFTER_RISE", num(outRises ? voRise : voFall)}, {"VOUT_AFTER_FALL", num(outRises ? voFall : voRise)},
              {"VIN_RISE", num(v * h.inputThresholdPctRise / 100)}, {"VIN_FALL", num(v * h.inputThresholdPctFall / 100)},
              {"SLEW_LO", num(v * h.slewLowerPctRise / 100)}, {"SLEW_HI", num(v * h.slewUpperPctRise / 100)}};
    std::ostringstream side;
    std::vector<std::string> sideNets;
    for (auto& [net, high] : sp.pathSideNets) {
      const std::string k = std::to_string(sideNets.size()), node = "v(" + spiceNode(net) + ")";
      side << "  meas tran sa" << k << " find " << node << " at=0\n"
           << "  meas tran sx" << k << " " << (high ? "min " : "max ") << node << " from=0 to=$&tstop\n"
           << "  let sd" << k << " = abs(sx" << k << " - sa" << k << ")\n"
           << "  echo \"@@ 0 sd" << k << " $&sd" << k << "\"\n";
      sideNets.push_back(net);
    }
    j.vars["SIDE_LEVELS"] = side.str().empty() ? "* (the path's gates have no side inputs)" : side.str();
    j.points = 1;
    j.measures = {"tpd_in_rise", "tpd_in_fall"};
    for (size_t k = 0; k < sideNets.size(); ++k) j.measures.push_back("sd" + std::to_string(k));
    jobSideNets.push_back(sideNets);
    jobs.push_back(std::move(j));
    jobFirstRow.push_back(out.size() - 2);
  }
  auto results = engine.runAll(jobs, top + " path");
  for (size_t k = 0; k < jobs.size(); ++k) {
    auto& p = results[k].points.at(0);
    std::vector<double> swings;
    for (size_t n = 0; p.ok && n < jobSideNets[k].size(); ++n) swings.push_back(p.values.at("sd" + std::to_string(n)));
    auto [excursion, worstNet] = worstSideExcursion(swings, jobSideNets[k], out[jobFirstRow[k]].corner.vdd);
    for (int e = 0; e < 2; ++e) {
      auto& r = out[jobFirstRow[k] + e];
      if (p.ok) {
        r.measured = true;
        r.sideExcursion = excursion;
        r.sideNet = worstNet;
        r.spiceNs = p.values.at(e == 0 ? "tpd_in_rise" : "tpd_in_fall") / h.timeScale;
      } else {
        r.flag = p.reason;
      }
    }
  }
  return out;
}

}  // namespace wudel
