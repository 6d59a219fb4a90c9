#include "wudel/char/OutputLimits.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

#include "wudel/config/Spec.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"
#include "wudel/util/Text.h"

namespace wudel {

double largestTableSlew(const CellData& cell) {
  double m = 0;
  for (auto& a : cell.arcs)
    for (auto& [n, t] : a.tables)
      if (!t.index1.empty()) m = std::max(m, t.index1.back());
  return m;
}

std::optional<double> loadAtTransition(const std::vector<LimitSearchStep>& row, double target) {
  if (row.size() < 2) return std::nullopt;
  size_t i = 0;  // the interval [i, i + 1] used
  while (i + 2 < row.size() && row[i + 1].transitionNs < target) ++i;
  return secantLoad(row[i], row[i + 1], target);
}

std::optional<double> secantLoad(const LimitSearchStep& a, const LimitSearchStep& b, double target) {
  const double dc = b.loadPf - a.loadPf, dt = b.transitionNs - a.transitionNs;
  // A transition that does not rise with load gives no direction to search in.
  if (!(dc != 0 && dt / dc > 0)) return std::nullopt;
  const double c = a.loadPf + (target - a.transitionNs) * dc / dt;
  if (!(c > 0) || !std::isfinite(c)) return std::nullopt;
  return c;
}

namespace {

struct Search {
  size_t job = 0, arc = 0;
  EdgeLimit* out = nullptr;
  LimitSearchStep older, newer;  // the secant's two points: a table point, then the runs
  double next = 0;               // the load the next pass runs
  bool open = true;
  double tmax = 0;               // the pin's max_transition (ns)
};

// The row of a table at its largest slew, as (load, transition) steps of its measured points.
std::vector<LimitSearchStep> lastRow(const NldmTable& t) {
  std::vector<LimitSearchStep> row;
  if (t.values.empty()) return row;
  for (size_t j = 0; j < t.index2.size() && j < t.values.back().size(); ++j)
    if (t.values.back()[j].value) row.push_back({t.index2[j], *t.values.back()[j].value});
  return row;
}

// The request of one pass: the table request's largest slew row and its input edge, at `loads`.
NldmRequest limitRequest(const NldmRequest& table, const std::vector<double>& loads) {
  NldmRequest r = table;
  r.slews.assign(1, table.slews.back());
  r.loads = loads;
  r.paired = false;
  r.referenceStepDivisor = 0;
  if (r.edges && r.edges->flag.empty() && !r.edges->rise.empty() && !r.edges->fall.empty()) {
    r.edges->rise.erase(r.edges->rise.begin(), r.edges->rise.end() - 1);
    r.edges->fall.erase(r.edges->fall.begin(), r.edges->fall.end() - 1);
  }
  return r;
}

}  // namespace

void measureOutputLimits(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                         std::vector<LimitJob>& jobs) {
  const double tol = spec().limits.searchTolerance;
  const int passes = spec().limits.searchPasses;
  std::vector<Search> searches;
  for (size_t jn = 0; jn < jobs.size(); ++jn) {
    CellData& d = *jobs[jn].cell;
    if (jobs[jn].requests.size() != d.arcs.size())
      throw Error("limits: " + d.cell + " at " + d.corner.name() + ": the table requests do not match its arcs");
    const double tmax = largestTableSlew(d);
    if (!(tmax > 0)) throw Error("limits: " + d.cell + " at " + d.corner.name() + ": no table, no max_transition");
    d.limits.clear();
    std::vector<std::string> pins;
    for (auto& a : d.arcs)
      if (std::find(pins.begin(), pins.end(), a.arc.pin) == pins.end()) pins.push_back(a.arc.pin);
    for (auto& p : pins) d.limits.push_back(PinLimit{p, tmax, std::nullopt, "", {}, ""});
  }
  // Pointers into each cell's limits are taken once every vector is complete.
  for (size_t jn = 0; jn < jobs.size(); ++jn) {
    CellData& d = *jobs[jn].cell;
    for (auto& pl : d.limits) {
      size_t count = 0;
      for (size_t k = 0; k < d.arcs.size(); ++k)
        if (d.arcs[k].arc.pin == pl.pin)
          for (const char* edge : {"rise_transition", "fall_transition"})
            if (d.arcs[k].tables.count(edge)) ++count;
      pl.edges.reserve(count);
      for (size_t k = 0; k < d.arcs.size(); ++k) {
        if (d.arcs[k].arc.pin != pl.pin) continue;
        for (const char* edge : {"rise_transition", "fall_transition"}) {
          auto t = d.arcs[k].tables.find(edge);
          if (t == d.arcs[k].tables.end()) continue;
          pl.edges.push_back(EdgeLimit{d.arcs[k].arc.relatedPin, edge, std::nullopt, {}, ""});
          EdgeLimit& e = pl.edges.back();
          auto row = lastRow(t->second);
          auto c0 = loadAtTransition(row, pl.maxTransitionNs);
          if (!c0) {
            e.flag = row.size() < 2 ? "fewer than two measured points at the largest slew"
                                    : "the table's row at the largest slew gives no load for max_transition";
            continue;
          }
          Search s{jn, k, &e, {}, {}, *c0, true, pl.maxTransitionNs};
          // The table point nearest the first load (in log) is the secant's first point.
          s.newer = *std::min_element(row.begin(), row.end(), [&](const LimitSearchStep& x, const LimitSearchStep& y) {
            return std::fabs(std::log(x.loadPf / *c0)) < std::fabs(std::log(y.loadPf / *c0));
          });
          searches.push_back(s);
        }
      }
    }
  }
  for (int pass = 1; pass <= passes; ++pass) {
    // One request per (job, arc) with the loads its open edges ask for.
    std::map<std::pair<size_t, size_t>, std::vector<double>> loads;
    for (auto& s : searches)
      if (s.open) loads[{s.job, s.arc}].push_back(s.next);
    if (loads.empty()) break;
    std::vector<NldmRequest> reqs;
    std::vector<std::pair<size_t, size_t>> keys;
    for (auto& [key, l] : loads) {
      std::sort(l.begin(), l.end());
      l.erase(std::unique(l.begin(), l.end()), l.end());
      reqs.push_back(limitRequest(jobs[key.first].requests[key.second], l));
      keys.push_back(key);
    }
    // Labelled apart from the table decks: their points are no table points (scripts/deck_cost.sh).
    auto tables = characteriseNldm(engine, kit, netlist, h, reqs, "char limits pass " + std::to_string(pass), {}, nullptr,
                                   "limits");
    for (auto& s : searches) {
      if (!s.open) continue;
      size_t q = std::find(keys.begin(), keys.end(), std::make_pair(s.job, s.arc)) - keys.begin();
      const NldmRequest& r = reqs.at(q);
      size_t col = std::find(r.loads.begin(), r.loads.end(), s.next) - r.loads.begin();
      auto t = tables.at(q).tables.find(s.out->edge);
      const TablePoint* p = (t == tables.at(q).tables.end() || t->second.values.empty() || col >= t->second.values[0].size())
                                ? nullptr
                                : &t->second.values[0][col];
      const double tmax = s.tmax;
      if (!p || !p->value) {
        s.out->flag = "pass " + std::to_string(pass) + " at " + std::to_string(s.next) + " pF: " +
                      (p ? (p->flag.empty() ? "no value" : p->flag) : "no table");
        s.open = false;
        continue;
      }
      LimitSearchStep step{s.next, *p->value};
      s.out->steps.push_back(step);
      if (std::fabs(step.transitionNs - tmax) <= tol * tmax) {
        s.out->loadPf = step.loadPf;
        s.open = false;
        continue;
      }
      s.older = s.newer;
      s.newer = step;
      auto next = secantLoad(s.older, s.newer, tmax);
      if (!next) {
        s.out->flag = "pass " + std::to_string(pass) + ": the transition does not rise with load between " +
                      std::to_string(s.older.loadPf) + " and " + std::to_string(s.newer.loadPf) + " pF";
        s.open = false;
        continue;
      }
      s.next = *next;
    }
  }
  for (auto& s : searches)
    if (s.open) {
      char buf[200];
      std::snprintf(buf, sizeof buf, "not within %g of max_transition after %d passes (last %.6g ns at %.6g pF)", tol, passes,
                    s.newer.transitionNs, s.newer.loadPf);
      s.out->flag = buf;
    }
  for (auto& j : jobs)
    for (auto& pl : j.cell->limits) settlePinLimit(pl);
}

void settlePinLimit(PinLimit& pl) {
  pl.maxCapacitancePf.reset();
  pl.setBy.clear();
  pl.flag.clear();
  for (auto& e : pl.edges) {
    if (!e.flag.empty() && pl.flag.empty()) pl.flag = e.relatedPin + " " + e.edge + ": " + e.flag;
    if (!e.flag.empty() || !e.loadPf) continue;
    if (!pl.maxCapacitancePf || *e.loadPf < *pl.maxCapacitancePf) {
      pl.maxCapacitancePf = e.loadPf;
      pl.setBy = e.relatedPin + " " + e.edge;
    }
  }
  if (pl.edges.empty()) pl.flag = "no transition table";
  for (auto& e : pl.edges)
    if (e.flag.empty() && !e.loadPf && pl.flag.empty()) pl.flag = e.relatedPin + " " + e.edge + ": no load found";
  // The smallest of the loads is the limit only when every edge has one.
  if (!pl.flag.empty()) pl.maxCapacitancePf.reset(), pl.setBy.clear();
}

std::string limitsCsv(const std::vector<CellData>& cells) {
  std::string out = "corner,cell,pin,max_transition_ns,related_pin,edge,step,load_pf,transition_ns,edge_limit_pf,max_capacitance_pf,set_by,flag\n";
  auto g = [](std::optional<double> v) {
    if (!v) return std::string();
    char b[32];
    std::snprintf(b, sizeof b, "%.8g", *v);
    return std::string(b);
  };
  for (auto& d : cells)
    for (auto& pl : d.limits)
      for (auto& e : pl.edges)
        // One row per measured step, then the edge's result (its limit or its flag).
        for (size_t k = 0; k <= e.steps.size(); ++k) {
          const bool last = k == e.steps.size();
          out += d.corner.name() + "," + shortCellName(d.cell) + "," + pl.pin + "," + g(pl.maxTransitionNs) + "," + e.relatedPin +
                 "," + e.edge + "," + (last ? "result" : std::to_string(k + 1)) + "," +
                 (last ? "" : g(e.steps[k].loadPf)) + "," + (last ? "" : g(e.steps[k].transitionNs)) + "," + g(e.loadPf) + "," +
                 g(pl.maxCapacitancePf) + "," + csvField(pl.setBy) + "," + csvField(last ? e.flag : "") + "\n";
        }
  return out;
}

}  // namespace wudel
