#include "wudel/verify/HeldOutMember.h"

#include <algorithm>
#include <cmath>
#include <future>
#include <map>
#include <set>

#include "wudel/char/DriverWaveform.h"
#include "wudel/edge/EdgeRule.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/report/CsvTable.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {

// Slews per edge-family deck: the member's searches run on the pool a few slews at a time.
constexpr size_t kSlewsPerDeck = 4;

}  // namespace

const char* chainHeldOutMember() { return "inv_1_fo4"; }

std::string heldOutMemberName(const std::string& path, const std::string& corner) {
  CsvTable t = readCsv(path);
  if (t.column("candidate") < 0 || t.column("chosen") < 0 || t.column("worst_abs_delay_error") < 0)
    throw Error("held-out member: " + path + " has no edge rule rows (run wudel char in driver mode)");
  std::set<std::string> members, chosen;
  for (auto& m : ruleFamily()) members.insert(m.name());
  std::map<std::string, double> worst;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    if (t.at(r, "corner") != corner) continue;
    const std::string c = t.at(r, "candidate");
    if (!members.count(c)) continue;
    if (t.at(r, "chosen") == "1") chosen.insert(c);
    double w = t.number(r, "worst_abs_delay_error", path);
    worst[c] = std::max(worst.count(c) ? worst[c] : 0.0, w);
  }
  std::string best;
  double bestWorst = -1;
  for (auto& m : ruleFamily()) {
    const std::string n = m.name();
    if (chosen.count(n) || !worst.count(n)) continue;
    if (worst[n] > bestWorst) bestWorst = worst[n], best = n;
  }
  if (best.empty()) throw Error("held-out member: " + path + " names no member the rule left unchosen at " + corner);
  return best;
}

EdgeMember ruleFamilyMember(const std::string& name) {
  for (auto& m : ruleFamily())
    if (m.name() == name) return m;
  throw Error("held-out member: no member " + name + " in the rule's family");
}

HeldOutMemberRun measureHeldOutMember(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                                      const HeldOutPlan& plan, const EdgeMember& member) {
  std::map<std::string, PinCapJob> unitJobs;
  std::vector<NldmRequest> req = heldOutRequests(netlist, plan, &unitJobs);
  std::vector<double> slews;
  for (auto& r : req) slews.insert(slews.end(), r.slews.begin(), r.slews.end());
  std::sort(slews.begin(), slews.end());
  slews.erase(std::unique(slews.begin(), slews.end()), slews.end());
  std::vector<std::future<std::vector<EdgeFamilyResult>>> later;
  for (size_t i = 0; i < slews.size(); i += kSlewsPerDeck) {
    std::vector<double> part(slews.begin() + static_cast<long>(i),
                             slews.begin() + static_cast<long>(std::min(slews.size(), i + kSlewsPerDeck)));
    later.push_back(std::async(std::launch::async, [&, part] {
      return measureEdgeFamily(engine, kit, netlist, h, plan.corner, {member}, part);
    }));
  }
  // Per slew: the member's rising and falling edge, scaled to it; empty when it did not reach.
  std::map<double, std::pair<std::vector<double>, std::vector<double>>> edge;
  std::string flag;
  for (auto& f : later) {
    std::vector<EdgeFamilyResult> rows;
    try {
      rows = f.get();
    } catch (const Error& e) {
      if (flag.empty()) flag = e.what();
      continue;
    }
    for (auto& r : rows) {
      if (!r.flag.empty()) {
        if (flag.empty()) flag = member.name() + " " + r.edge + " at " + deckNumber(r.targetSlewNs) + " ns: " + r.flag;
        continue;
      }
      auto& e = edge[r.targetSlewNs];
      if (r.reached) (r.edge == "rise" ? e.first : e.second) = scaledEdge(r.times, r.targetSlewNs * h.timeScale * h.slewDerate);
    }
  }
  if (!flag.empty()) throw Error("held-out member: " + flag);
  HeldOutMemberRun run;
  std::vector<NldmRequest> kept;
  for (auto& r : req) {
    NldmRequest m = r;
    m.slews.clear();
    m.loads.clear();
    InputEdges e;
    e.levels = driverLevelsWritten();
    for (size_t k = 0; k < r.slews.size(); ++k) {
      auto at = edge.find(r.slews[k]);
      if (at == edge.end() || at->second.first.empty() || at->second.second.empty()) {
        ++run.pointsLeftOut;
        continue;
      }
      m.slews.push_back(r.slews[k]);
      m.loads.push_back(r.loads[k]);
      e.rise.push_back(at->second.first);
      e.fall.push_back(at->second.second);
    }
    if (m.slews.empty()) continue;
    m.edges = e;
    kept.push_back(m);
  }
  if (kept.empty()) return run;
  attachHeldOutLoads(engine, kit, netlist, h, plan, kept, unitJobs);
  run.direct = characteriseNldm(engine, kit, netlist, h, kept, "held-out " + member.name() + " " + plan.corner.name());
  return run;
}

}  // namespace wudel
