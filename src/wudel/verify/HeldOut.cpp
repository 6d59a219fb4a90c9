#include "wudel/verify/HeldOut.h"

#include <algorithm>
#include <map>
#include <cmath>

#include "wudel/char/CellArcs.h"
#include "wudel/char/DriverWaveform.h"
#include "wudel/edge/DeclaredEdge.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/char/ShippedCompare.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/util/Error.h"
#include "wudel/verify/HeldOutRule.h"

namespace wudel {

namespace {

bool sameTimingGroup(const Arc& x, const Arc& y) {
  return x.cell == y.cell && x.relatedPin == y.relatedPin && x.pin == y.pin && x.when == y.when &&
         x.timingSense == y.timingSense;
}

const ArcTables* sameArc(const std::vector<ArcTables>& list, const Arc& a) {
  for (auto& t : list)
    if (sameTimingGroup(t.arc, a)) return &t;
  return nullptr;
}

}  // namespace

std::vector<ArcTables> libraryTables(const std::string& libPath, const std::string& cell) {
  std::vector<ArcTables> out;
  for (auto& s : readShippedTables(libPath, cell)) {
    Arc a;
    a.cell = cell;
    a.relatedPin = s.relatedPin;
    a.pin = s.pin;
    a.when = s.when;
    a.timingSense = s.timingSense;
    ArcTables* at = nullptr;
    for (auto& o : out)
      if (sameTimingGroup(o.arc, a)) at = &o;
    if (!at) {
      out.push_back(ArcTables{});
      at = &out.back();
      at->arc = a;
    }
    NldmTable t;
    t.index1 = s.index1;
    t.index2 = s.index2;
    for (auto& row : s.values) {
      t.values.emplace_back();
      for (double v : row) t.values.back().push_back(TablePoint{v, ""});
    }
    at->tables[s.table] = t;
  }
  return out;
}

NldmRequest heldOutRequest(const Arc& arc, const Corner& corner, const NldmTable& libraryIndex) {
  NldmRequest r{arc, corner, {}, {}};
  r.paired = true;
  for (auto& p : heldOutRulePoints(libraryIndex.index1, libraryIndex.index2)) {
    r.slews.push_back(p.slew);
    r.loads.push_back(p.load);
  }
  return r;
}

std::vector<NldmRequest> heldOutRequests(const CellNetlist& netlist, const HeldOutPlan& plan,
                                         std::map<std::string, PinCapJob>* unitJobs) {
  std::vector<NldmRequest> req;
  for (auto& cell : plan.cells) {
    auto written = libraryTables(plan.libPath, cell);
    for (auto& a : cellArcs(netlist.cell(cell)).arcs) {
      auto* w = sameArc(written, a);
      if (!w || w->tables.empty()) continue;  // counted by the caller (arcsMissingFromLibrary)
      auto& t = w->tables.begin()->second;
      // The receivers' unit comes from the job char ran on the library's own grid (the same deck,
      // so the same value): the grid of the first table read.
      if (unitJobs) unitJobs->try_emplace(plan.corner.name(), receiverUnitJob(plan.corner, t.index1, t.index2));
      req.push_back(heldOutRequest(a, plan.corner, t));
    }
  }
  return req;
}

std::vector<ArcTables> measureHeldOut(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                      const LibertyHeader& h, const HeldOutPlan& plan) {
  std::map<std::string, PinCapJob> unitJobs;
  std::vector<NldmRequest> req = heldOutRequests(netlist, plan, &unitJobs);
  if (plan.inputWaveform == "driver") {
    // The edge the library declares, at each point's slew as OpenSTA reads it: the tables' own. A
    // library that declares none flags every point (a failing row), never a ramp in its place.
    for (auto& r : req) r.edges = libraryInputEdges(plan.libPath, r.slews, h);
  } else if (plan.inputWaveform != "ramp") {
    throw Error("held-out: unknown input waveform " + plan.inputWaveform);
  }
  attachHeldOutLoads(engine, kit, netlist, h, plan, req, unitJobs);
  return characteriseNldm(engine, kit, netlist, h, req, "held-out " + plan.corner.name());
}

void attachHeldOutLoads(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                        const HeldOutPlan& plan, std::vector<NldmRequest>& req,
                        const std::map<std::string, PinCapJob>& unitJobs) {
  if (plan.loadModel == "gates") attachReceiverLoads(engine, kit, netlist, h, req, req.size(), unitJobs);
  else if (plan.loadModel != "capacitor") throw Error("held-out: unknown load model " + plan.loadModel);
}

std::vector<Arc> arcsMissingFromLibrary(const Subckt& cell, const std::string& libPath) {
  auto written = libraryTables(libPath, cell.name);
  std::vector<Arc> out;
  for (auto& a : cellArcs(cell).arcs) {
    auto* w = sameArc(written, a);
    if (!w || w->tables.empty()) out.push_back(a);
  }
  return out;
}

double heldOutReference(const std::string& table, double direct, std::optional<double> transition) {
  if (table.rfind("cell_", 0) != 0) return std::fabs(direct);
  if (!transition || !(*transition > 0))
    throw Error("held-out: " + table + " without a positive output transition to judge it against");
  return std::max(std::fabs(direct), *transition);
}

std::vector<HeldOutPoint> compareHeldOut(const std::vector<ArcTables>& direct, const std::vector<ArcTables>& tables,
                                         const Corner& corner) {
  std::vector<HeldOutPoint> out;
  for (auto& d : direct) {
    auto* w = sameArc(tables, d.arc);
    for (auto& [name, dt] : d.tables) {
      const size_t n = dt.index1.size();
      bool square = dt.index2.size() == n && dt.values.size() == n;
      for (auto& row : dt.values) square = square && row.size() == n;
      if (!square)
        throw Error("held-out: the direct runs of " + d.arc.cell + " " + d.arc.relatedPin + "->" + d.arc.pin + " " + name +
                    " are not paired points (" + std::to_string(n) + " slews, " + std::to_string(dt.index2.size()) +
                    " loads)");
      for (size_t k = 0; k < n; ++k) {
        HeldOutPoint p;
        p.cell = d.arc.cell;
        p.relatedPin = d.arc.relatedPin;
        p.pin = d.arc.pin;
        p.when = d.arc.when;
        p.table = name;
        p.corner = corner;
        p.slewNs = dt.index1[k];
        p.loadPf = dt.index2[k];
        const TablePoint& m = dt.values[k][k];
        std::optional<double> look;
        if (w && w->tables.count(name)) look = lookup(w->tables.at(name), p.slewNs, p.loadPf);
        // A delay's output transition: the same edge's transition table at the same point.
        std::optional<double> transition;
        const std::string edgeTransition = name == "cell_rise" ? "rise_transition" : "fall_transition";
        auto tt = d.tables.find(edgeTransition);
        if (tt != d.tables.end() && tt->second.values.size() == n && tt->second.values[k].size() == n)
          transition = tt->second.values[k][k].value;
        const bool delay = name.rfind("cell_", 0) == 0;
        if (!m.value) p.flag = "direct run flagged: " + m.flag;
        else if (!look) p.flag = "no table value in the library";
        else if (delay && !(transition && *transition > 0)) p.flag = "no direct output transition to judge the delay against";
        else {
          p.measured = true;
          p.directNs = *m.value;
          p.tableNs = *look;
          p.referenceNs = heldOutReference(name, *m.value, transition);
        }
        out.push_back(p);
      }
    }
  }
  return out;
}

}  // namespace wudel
