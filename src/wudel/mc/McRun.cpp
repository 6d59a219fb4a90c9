#include "wudel/mc/McRun.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include "wudel/char/ArcCircuit.h"
#include "wudel/char/SlewRamp.h"
#include "wudel/char/StopTime.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/mc/Statistics.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/Engine.h"
#include "wudel/spice/StepControl.h"
#include "wudel/util/Error.h"

namespace wudel {

std::vector<double> McCellRun::values(size_t point, const std::string& quantity, double timeScale,
                                      int* flagged) const {
  std::vector<double> v;
  int bad = 0;
  for (auto& s : samples) {
    const auto& p = s.at(point);
    if (!p.ok) {
      ++bad;
      continue;
    }
    v.push_back(p.values.at(quantity) / timeScale);
  }
  if (flagged) *flagged = bad;
  return v;
}

DeckJob mcSampleDeck(const Kit& kit, const CellNetlist& netlist, const LibertyHeader& header,
                     const std::vector<NldmRequest>& requests, long seed, std::optional<double> halfWindowS) {
  if (requests.empty()) throw Error("mc: no arc to run");
  const Corner& c = requests.front().corner;
  const std::string what = seed ? "seed " + std::to_string(seed) : std::string("nominal");
  DeckJob j = nldmDeck(kit, netlist, header, requests, "mc " + requests.front().arc.cell + " " + c.name() + " " + what,
                       halfWindowS);
  // Every deck of a Monte Carlo run, the nominal one too, reads the netlist as written: its samples
  // must (each finger draws its own mismatch), and a nominal deck on another netlist than its
  // samples would put the two netlists' step-control differences into the mean shift.
  j.mergeParallelFingers = false;
  if (seed) {
    j.vars["PROCESS"] = c.process + "_mm";
    j.vars["MISMATCH_SEED"] = ".option seed=" + std::to_string(seed);
  }
  return j;
}

PointResult mcQuantities(const NldmRequest& r, size_t load, const PointResult& p, const LibertyHeader& h) {
  PointResult q;
  q.attempt = p.attempt;
  if (!p.ok) {
    q.reason = p.reason;
    return q;
  }
  const auto& v = p.values;
  const double tol = kSettleFractionOfVdd * r.corner.vdd;
  if (std::fabs(v.at("y1") - v.at("vhi")) > tol || std::fabs(v.at("y2") - v.at("vlo")) > tol) {
    q.reason = "output not within 1% of VDD of its DC level at the end of the window";
    return q;
  }
  const ArcEdges e = arcEdges(r.arc);
  if (r.receivers)
    for (bool first : {true, false}) {
      double m = r.loads.at(load) * h.capScale / r.receivers->unit(first == e.outRisesFirst);
      double got = v.at(first ? "rcv" : "rcv2");
      if (std::fabs(got / m - 1) > 1e-5) {
        q.reason = "receiver load scaled to " + deckNumber(got) + ", not " + deckNumber(m);
        return q;
      }
    }
  q.values[e.firstTables[0]] = v.at("d1");
  q.values[e.firstTables[1]] = tableTransition(v.at("s1"), h);
  q.values[e.secondTables[0]] = v.at("d2");
  q.values[e.secondTables[1]] = tableTransition(v.at("s2"), h);
  q.ok = true;
  return q;
}

namespace {

// The points of a deck's result (each arc's grid, then its stop time when searched) as quantities.
std::vector<PointResult> quantitiesOf(const std::vector<NldmRequest>& req, const DeckResult& r, const LibertyHeader& h,
                                      bool searched, std::vector<double>* stopTimes = nullptr) {
  std::vector<PointResult> out;
  size_t at = 0;
  for (auto& q : req) {
    for (size_t p = 0; p < q.slews.size() * q.loads.size(); ++p, ++at)
      out.push_back(mcQuantities(q, p % q.loads.size(), r.points.at(at), h));
    if (searched) {
      DeckResult one;
      one.points = {r.points.at(at++)};
      StopTime st = parseSettle(one);
      if (!st.halfWindowS) throw Error("mc: the nominal " + q.arc.relatedPin + "->" + q.arc.pin + " never settled: " + st.flag);
      if (stopTimes) stopTimes->push_back(*st.halfWindowS);
    }
  }
  return out;
}

// The sample's deck again at a tighter time step (the outliers' check).
DeckJob tighter(DeckJob j, double vdd, const Subckt& cell) {
  j.label += " tighter";
  j.vars["STEP_CONTROL"] = stepControlOptions(vdd, stepControlCurrentScale(cell)) + " trtol=" +
                           deckNumber(stepControlTrtol(vdd) / 4) + " reltol=1e-4";
  return j;
}

}  // namespace

McCellRun runMcCell(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& header,
                    const Subckt& cell, const Corner& corner, const std::vector<Arc>& arcs, const McGrid& grid,
                    int samples, long seed0, const std::optional<InputEdges>& edges,
                    const std::optional<ReceiverLoad>& receivers) {
  if (seed0 <= 0) throw Error("mc: seeds must be positive (seed 0 is the nominal deck)");
  McCellRun run;
  run.cell = cell.name;
  run.corner = corner;
  run.arcs = arcs;
  run.grid = grid;
  std::vector<NldmRequest> req;
  for (auto& a : arcs) req.push_back({a, corner, grid.slews, grid.loads, edges, receivers});

  // The nominal as the NLDM deck runs it: its own stop-time search, which at the subgrid's slowest
  // point (the grid's) finds the NLDM deck's window.
  std::vector<double> stops;
  auto nldm = engine.run(mcSampleDeck(kit, netlist, header, req, 0, std::nullopt));
  run.ngspiceCpuSeconds += nldm.cpuSeconds;
  run.nldmNominal = quantitiesOf(req, nldm, header, true, &stops);
  for (auto& p : run.nldmNominal)
    if (!p.ok) throw Error("mc: nominal " + cell.name + " at " + corner.name() + " flagged: " + p.reason);
  run.halfWindowS = kSampleWindowFactor * *std::max_element(stops.begin(), stops.end());

  auto nom = engine.run(mcSampleDeck(kit, netlist, header, req, 0, run.halfWindowS));
  run.ngspiceCpuSeconds += nom.cpuSeconds;
  run.nominal = quantitiesOf(req, nom, header, false);
  for (auto& p : run.nominal)
    if (!p.ok) throw Error("mc: nominal " + cell.name + " at " + corner.name() + " flagged: " + p.reason);

  std::vector<DeckJob> jobs;
  for (int s = 0; s < samples; ++s) {
    run.seeds.push_back(seed0 + s);
    jobs.push_back(mcSampleDeck(kit, netlist, header, req, seed0 + s, run.halfWindowS));
  }
  auto results = engine.runAll(jobs, "mc " + cell.name + " " + corner.name());
  for (size_t s = 0; s < results.size(); ++s) {
    run.ngspiceCpuSeconds += results[s].cpuSeconds;
    run.samples.push_back(quantitiesOf(req, results[s], header, false));
  }

  // A slow chip that had not settled: its deck again on a longer window.
  std::vector<size_t> slow;
  for (size_t s = 0; s < run.samples.size(); ++s)
    for (auto& p : run.samples[s])
      if (!p.ok && p.reason.find("not within 1% of VDD") != std::string::npos) {
        slow.push_back(s);
        break;
      }
  if (!slow.empty()) {
    std::vector<DeckJob> longer;
    const double window = run.halfWindowS * kSlowSampleWindowFactor / kSampleWindowFactor;
    for (size_t s : slow) longer.push_back(mcSampleDeck(kit, netlist, header, req, run.seeds[s], window));
    auto again = engine.runAll(longer, "mc " + cell.name + " " + corner.name() + " slow samples");
    for (size_t k = 0; k < slow.size(); ++k) {
      run.ngspiceCpuSeconds += again[k].cpuSeconds;
      auto q = quantitiesOf(req, again[k], header, false);
      auto& mine = run.samples[slow[k]];
      for (size_t p = 0; p < mine.size(); ++p)
        if (!mine[p].ok && q[p].ok) mine[p] = q[p];
    }
  }

  // Outliers: further from their point's median than (kOutlierFactor - 1) x its scale.
  std::map<size_t, std::vector<McOutlier>> bySample;
  auto medianOf = [&](size_t p, const std::string& q) -> std::optional<double> {
    std::vector<double> x;
    for (auto& s : run.samples)
      if (s[p].ok) x.push_back(s[p].values.at(q));
    if (x.size() < 3) return std::nullopt;
    std::sort(x.begin(), x.end());
    return quantile(x, 0.5);
  };
  for (size_t p = 0; p < run.nominal.size(); ++p)
    for (auto& q : mcMeasures()) {
      auto med = medianOf(p, q);
      if (!med) continue;
      double scale = std::fabs(*med);
      if (q == "cell_rise" || q == "cell_fall")
        if (auto tr = medianOf(p, q == "cell_rise" ? "rise_transition" : "fall_transition")) scale = std::max(scale, std::fabs(*tr));
      for (size_t s = 0; s < run.samples.size(); ++s) {
        if (!run.samples[s][p].ok) continue;
        double v = run.samples[s][p].values.at(q);
        if (std::fabs(v - *med) > (kOutlierFactor - 1) * scale)
          bySample[s].push_back({run.seeds[s], p, q, v, *med, scale, std::nullopt, ""});
      }
    }
  if (!bySample.empty()) {
    std::vector<DeckJob> tight;
    std::vector<size_t> which;
    for (auto& [s, list] : bySample) {
      (void)list;
      which.push_back(s);
      tight.push_back(tighter(mcSampleDeck(kit, netlist, header, req, run.seeds[s], run.halfWindowS), corner.vdd, cell));
    }
    auto again = engine.runAll(tight, "mc " + cell.name + " " + corner.name() + " outliers");
    for (size_t k = 0; k < which.size(); ++k) {
      run.ngspiceCpuSeconds += again[k].cpuSeconds;
      auto q = quantitiesOf(req, again[k], header, false);
      for (auto& o : bySample[which[k]]) {
        PointResult& mine = run.samples[which[k]][o.point];
        if (!q[o.point].ok) {
          o.verdict = "flagged: the tighter run " + q[o.point].reason;
          mine.ok = false;
          mine.reason = "an outlier (" + deckNumber(o.value / o.median) + " x the median) that the tighter run could not measure";
        } else {
          o.tighter = q[o.point].values.at(o.quantity);
          if (std::fabs(*o.tighter - o.value) <= kOutlierAgreement * o.scale) o.verdict = "confirmed";
          else {
            o.verdict = "replaced by the tighter run";
            mine.values[o.quantity] = *o.tighter;
          }
        }
        run.outliers.push_back(o);
      }
    }
  }
  return run;
}

}  // namespace wudel
