#include "wudel/char/IndexGrid.h"

#include <cmath>
#include <set>

#include "wudel/char/ArcCircuit.h"
#include "wudel/char/StopTime.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/Engine.h"

namespace wudel {

namespace {

DeckJob fo4Job(const Kit& kit, const Corner& c) {
  DeckJob j{"fo4 " + c.name(), DeckTemplate::load("inv_fo4.sp"),
            {{"COMBINED_LIB", kit.combinedLib()},
             {"PROCESS", c.process},
             {"CELL_NETLIST", kit.cellNetlist()},
             {"TEMP", deckNumber(c.tempC)},
             {"VDD", deckNumber(c.vdd)},
             {"VHALF", deckNumber(c.vdd / 2)},
             {"SETTLE_TOL", deckNumber(kSettleSearchFractionOfVdd * c.vdd)},
             {"T0", "200p"},
             {"MAX_DOUBLINGS", std::to_string(kSettleMaxDoublings)}},
            1,
            {}};
  j.measures = {"tplh", "tphl"};
  return j;
}

}  // namespace

std::map<std::string, CornerGrid> cornerGrids(Engine& engine, const Kit& kit, const Config& config) {
  std::map<std::string, CornerGrid> out;
  auto corners = config.corners();
  if (config.indexScaling.mode != "delay") {
    for (auto& c : corners) out[c.name()] = CornerGrid{config.slews, config.loads, 1.0, ""};
    return out;
  }
  // Every corner and its reference-VDD twin, each measured once.
  std::vector<Corner> need;
  std::set<std::string> seen;
  for (auto& c : corners)
    for (Corner k : {c, Corner{c.process, c.tempC, config.indexScaling.referenceVdd}})
      if (seen.insert(k.name()).second) need.push_back(k);
  std::vector<DeckJob> jobs;
  for (auto& c : need) jobs.push_back(fo4Job(kit, c));
  auto res = engine.runAll(jobs, "char fo4");
  std::map<std::string, std::pair<double, std::string>> fo4;
  for (size_t i = 0; i < need.size(); ++i) {
    auto& p = res[i].points.at(0);
    fo4[need[i].name()] = p.ok ? std::make_pair(0.5 * (p.values.at("tplh") + p.values.at("tphl")), std::string())
                               : std::make_pair(0.0, "inv_1 fo4 delay at " + need[i].name() + ": " + p.reason);
  }
  for (auto& c : corners) {
    CornerGrid g{config.slews, config.loads, 1.0, ""};
    auto& at = fo4[c.name()];
    auto& ref = fo4[Corner{c.process, c.tempC, config.indexScaling.referenceVdd}.name()];
    if (!at.second.empty() || !ref.second.empty() || ref.first <= 0) {
      g.flag = !at.second.empty() ? at.second : ref.second;
    } else {
      g.slewScale = at.first / ref.first;
      for (auto& s : g.slews) s *= g.slewScale;
    }
    out[c.name()] = g;
  }
  return out;
}

}  // namespace wudel
