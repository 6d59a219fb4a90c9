#include "wudel/edge/DeclaredEdge.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <future>
#include <map>

#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LibertyDriverWaveform.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"

namespace wudel {

DeclaredEdgeRun attachDeclaredEdges(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                                    std::vector<NldmRequest>& requests, size_t count) {
  struct Grid {
    Corner corner;
    std::vector<double> slews, loads;
    std::optional<ReceiverLoad> receivers;
  };
  std::map<std::string, Grid> perCorner;
  std::vector<std::string> order;
  for (size_t i = 0; i < count; ++i) {
    const NldmRequest& r = requests.at(i);
    auto [at, fresh] = perCorner.try_emplace(r.corner.name(), Grid{r.corner, r.slews, r.loads, r.receivers});
    if (fresh) {
      order.push_back(r.corner.name());
      continue;
    }
    // One grid and one load per corner: the rule is judged on the grid the tables are measured on.
    if (r.slews != at->second.slews || r.loads != at->second.loads || r.receivers.has_value() != at->second.receivers.has_value())
      throw Error("declared edge: the requests of " + r.corner.name() + " are not on one grid with one load");
  }
  std::vector<std::future<DeclaredEdges>> later;
  for (auto& name : order) {
    const Grid& g = perCorner.at(name);
    later.push_back(std::async(std::launch::async, [&engine, &kit, &netlist, &h, &g] {
      return chooseDeclaredEdges(engine, kit, netlist, h, g.corner, g.slews, g.loads, g.receivers);
    }));
  }
  DeclaredEdgeRun run;
  std::map<std::string, size_t> byCorner;
  std::exception_ptr failed;
  for (auto& f : later) {
    try {
      auto d = f.get();
      byCorner[d.waveforms.corner.name()] = run.waveforms.size();
      run.waveforms.push_back(std::move(d.waveforms));
      run.choices.insert(run.choices.end(), d.choices.begin(), d.choices.end());
    } catch (...) {
      if (!failed) failed = std::current_exception();
    }
  }
  if (failed) std::rethrow_exception(failed);
  for (size_t i = 0; i < count; ++i)
    requests[i].edges = inputEdges(run.waveforms.at(byCorner.at(requests[i].corner.name())), requests[i].slews);
  return run;
}

InputEdges libraryInputEdges(const std::string& libPath, const std::vector<double>& slews, const LibertyHeader& h) {
  InputEdges e;
  std::vector<DriverWaveformTable> tables;
  try {
    tables = readDriverWaveforms(libPath);
  } catch (const Error& err) {
    e.flag = err.what();
    return e;
  }
  const DriverWaveformTable* w[2] = {nullptr, nullptr};
  for (int k = 0; k < 2; ++k)
    for (auto& t : tables)
      if (t.name == driverWaveformName(k == 0)) w[k] = &t;
  if (!w[0] || !w[1]) {
    e.flag = libPath + " declares no " + driverWaveformName(!w[0]) + " normalized_driver_waveform";
    return e;
  }
  if (w[0]->levels != w[1]->levels) {
    e.flag = libPath + ": its rising and falling declared edges have different levels";
    return e;
  }
  e.levels = w[0]->levels;
  for (double s : slews)
    for (int k = 0; k < 2; ++k) {
      std::vector<double> t;
      for (double x : waveformTimesAt(*w[k], s)) t.push_back(x * h.timeScale);
      (k == 0 ? e.rise : e.fall).push_back(t);
    }
  return e;
}

std::vector<std::string> edgeRuleNotes(const std::vector<EdgeRuleChoice>& choices, const std::string& corner, bool rising) {
  std::vector<std::string> out = {
      "The declared edge chosen by rule over the family of real drivers (the README of WUDEL, \"Input edges and loads\"):",
      "per rule slew the candidate with the least worst delay error over the family on the sample arcs,",
      "linear in slew between rule slews, scaled in time beyond the first and last."};
  for (auto& c : choices) {
    if (c.corner.name() != corner || c.rising != rising) continue;
    char buf[256];
    if (c.chosen.empty())
      std::snprintf(buf, sizeof buf, "at %s ns: no member reached this slew", deckNumber(c.slewNs).c_str());
    else
      std::snprintf(buf, sizeof buf, "at %s ns: %s, worst delay error %.2f %% over %d members", deckNumber(c.slewNs).c_str(),
                    c.chosen.c_str(), 100 * c.chosenWorst(), c.members);
    out.push_back(buf);
  }
  return out;
}

}  // namespace wudel
