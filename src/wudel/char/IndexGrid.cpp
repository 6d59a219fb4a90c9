#include "wudel/char/IndexGrid.h"

#include <cmath>
#include <set>

#include "wudel/char/ArcCircuit.h"
#include "wudel/char/StopTime.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/Engine.h"

namespace wudel {

namespace {

// One deck per process and temperature: every VDD it needs shares one model load.
DeckJob fo4Job(const Kit& kit, const std::string& process, double tempC, const std::vector<double>& vdds) {
  std::string list, names;
  for (double v : vdds) {
    list += (list.empty() ? "" : " ") + deckNumber(v);
    names += " " + Corner{process, tempC, v}.name();
  }
  DeckJob j{"fo4" + names, DeckTemplate::load("inv_fo4.sp"),
            {{"COMBINED_LIB", kit.combinedLib()},
             {"PROCESS", process},
             {"CELL_NETLIST", kit.cellNetlist()},
             {"TEMP", deckNumber(tempC)},
             {"VDDS", list},
             {"SETTLE_FRACTION", deckNumber(kSettleSearchFractionOfVdd)},
             {"T0", "200p"},
             {"MAX_DOUBLINGS", std::to_string(kSettleMaxDoublings)}},
            static_cast<int>(vdds.size()),
            {}};
  j.measures = {"tplh", "tphl"};
  return j;
}

}  // namespace

std::map<std::string, CornerGrid> cornerGrids(Engine& engine, const Kit& kit, const Config& config) {
  std::map<std::string, CornerGrid> out;
  // Every corner that needs one and its reference-VDD twin, each measured once.
  std::vector<Corner> need;
  std::set<std::string> seen;
  for (auto& c : config.corners()) {
    if (auto g = gridWithoutFo4(config, c)) {
      out[c.name()] = *g;
      continue;
    }
    for (Corner k : {c, Corner{c.process, c.tempC, config.indexScaling.referenceVdd}})
      if (seen.insert(k.name()).second) need.push_back(k);
  }
  if (need.empty()) return out;
  // Grouped by (process, temperature) in first-seen order; point k of a deck is its k-th VDD.
  std::vector<std::pair<std::string, double>> groups;
  std::vector<std::vector<size_t>> members;
  for (size_t i = 0; i < need.size(); ++i) {
    size_t g = 0;
    while (g < groups.size() && !(groups[g].first == need[i].process && std::fabs(groups[g].second - need[i].tempC) < 1e-9)) ++g;
    if (g == groups.size()) {
      groups.push_back({need[i].process, need[i].tempC});
      members.emplace_back();
    }
    members[g].push_back(i);
  }
  std::vector<DeckJob> jobs;
  for (size_t g = 0; g < groups.size(); ++g) {
    std::vector<double> vdds;
    for (size_t i : members[g]) vdds.push_back(need[i].vdd);
    jobs.push_back(fo4Job(kit, groups[g].first, groups[g].second, vdds));
  }
  auto res = engine.runAll(jobs, "char fo4");
  std::map<std::string, std::pair<double, std::string>> fo4;
  for (size_t g = 0; g < groups.size(); ++g)
    for (size_t k = 0; k < members[g].size(); ++k) {
      size_t i = members[g][k];
      auto& p = res[g].points.at(k);
      fo4[need[i].name()] = p.ok ? std::make_pair(0.5 * (p.values.at("tplh") + p.values.at("tphl")), std::string())
                                 : std::make_pair(0.0, "inv_1 fo4 delay at " + need[i].name() + ": " + p.reason);
    }
  for (auto& c : config.corners()) {
    if (out.count(c.name())) continue;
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

std::optional<CornerGrid> gridWithoutFo4(const Config& config, const Corner& corner) {
  if (config.indexScaling.mode == "delay" &&
      corner.name() != Corner{corner.process, corner.tempC, config.indexScaling.referenceVdd}.name())
    return std::nullopt;
  return CornerGrid{config.slews, config.loads, 1.0, ""};
}

}  // namespace wudel
