#include "wudel/mc/McRun.h"

#include <algorithm>
#include <cmath>

#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"

namespace wudel {

std::vector<double> McCellRun::values(size_t point, const std::string& quantity, double timeScale,
                                      int* flagged) const {
  std::vector<double> v;
  int bad = 0;
  bool transition = quantity.find("transition") != std::string::npos;
  for (auto& s : samples) {
    const auto& p = s.at(point);
    if (!p.ok) {
      ++bad;
      continue;
    }
    v.push_back(p.values.at(quantity) * (transition ? slewDerate : 1.0) / timeScale);
  }
  if (flagged) *flagged = bad;
  return v;
}

double nominalSettleGuess(double vdd, double loadF, double rampS) {
  // inv_1 near 40 ps at 1.8 V and 5 fF, about exp(1/0.035 V) slower per volt below ~0.75 V;
  // x200 covers weak cells (stacks of four, x1 drive) and large loads.
  double perFarad = 40e-12 / 7e-15;
  double scale = std::max(1.8 / vdd, std::exp((0.75 - vdd) / 0.035));
  return rampS + 200 * perFarad * (loadF + 2e-15) * scale;
}

namespace {
McDeckSpec baseSpec(const Subckt& cell, const Corner& corner, const std::vector<Arc>& arcs, const McGrid& grid) {
  McDeckSpec s;
  s.cell = &cell;
  s.corner = corner;
  s.arcs = arcs;
  s.grid = grid;
  return s;
}

void guessTimes(McDeckSpec& s, const LibertyHeader& h, double factor) {
  s.halfTimes.clear();
  s.stopTimes.clear();
  for (size_t a = 0; a < s.arcs.size(); ++a)
    for (size_t row = 0; row < s.grid.slews.size(); ++row)
      for (double ld : s.grid.loads) {
        double ramp = s.edgeSpan(row, h);
        double settle = factor * nominalSettleGuess(s.corner.vdd, ld * h.capScale, ramp);
        s.halfTimes.push_back(1e-9 + ramp + settle);
        s.stopTimes.push_back(1e-9 + 2 * (ramp + settle));
      }
}
}  // namespace

std::vector<DeckJob> mcSampleJobs(const Kit& kit, const LibertyHeader& header, McDeckSpec base, int samples,
                                  long seed0) {
  std::vector<DeckJob> jobs;
  base.section = base.corner.process + "_mm";
  for (int i = 0; i < samples; ++i) {
    base.seed = seed0 + i;
    jobs.push_back(mcSampleJob(kit, header, base));
  }
  return jobs;
}

McCellRun runMcCell(Engine& engine, const Kit& kit, const LibertyHeader& header, const Subckt& cell,
                    const Corner& corner, const std::vector<Arc>& arcs, const McGrid& grid, int samples,
                    long seed0,
                    const std::optional<InputEdges>& edges) {
  McCellRun run;
  run.cell = cell.name;
  run.corner = corner;
  run.arcs = arcs;
  run.grid = grid;
  run.slewDerate = header.slewDerate;

  McDeckSpec nom = baseSpec(cell, corner, arcs, grid);
  nom.edges = edges;
  nom.section = corner.process;
  nom.seed = seed0;
  // The nominal deck sets the samples' stop times; an edge that did not settle gets a 10x longer try.
  for (double factor : {1.0, 10.0}) {
    guessTimes(nom, header, factor);
    auto r = engine.run(mcSampleJob(kit, header, nom));
    run.ngspiceCpuSeconds += r.cpuSeconds;
    run.nominal = r.points;
    bool ok = true;
    for (auto& p : r.points) ok &= p.ok;
    if (ok) break;
  }
  for (auto& p : run.nominal)
    if (!p.ok) throw Error("mc: nominal " + cell.name + " at " + corner.name() + " flagged: " + p.reason);

  McDeckSpec smp = nom;
  smp.halfTimes.clear();
  smp.stopTimes.clear();
  size_t i = 0;
  for (size_t a = 0; a < arcs.size(); ++a)
    for (size_t row = 0; row < grid.slews.size(); ++row)
      for (size_t l = 0; l < grid.loads.size(); ++l, ++i) {
        (void)l;
        const auto& v = run.nominal[i].values;
        double ramp = nom.edgeSpan(row, header);
        double riseEdge = v.at("cell_rise") + v.at("rise_transition");
        double fallEdge = v.at("cell_fall") + v.at("fall_transition");
        double settle = kSampleSettleFactor * std::max(riseEdge, fallEdge);
        smp.halfTimes.push_back(1e-9 + ramp + settle);
        smp.stopTimes.push_back(1e-9 + 2 * (ramp + settle));
      }
  // The nominal again on the samples' own times: maxstep follows the stop time, and a nominal
  // taken with the first guess's coarser steps would show up as a false mean shift.
  {
    McDeckSpec again = smp;
    again.section = corner.process;
    auto r = engine.run(mcSampleJob(kit, header, again));
    run.ngspiceCpuSeconds += r.cpuSeconds;
    for (auto& p : r.points)
      if (!p.ok) throw Error("mc: nominal " + cell.name + " at " + corner.name() + " flagged: " + p.reason);
    run.nominal = r.points;
  }
  auto jobs = mcSampleJobs(kit, header, smp, samples, seed0);
  auto results = engine.runAll(jobs, "mc " + cell.name + " " + corner.name());
  for (int s = 0; s < samples; ++s) {
    run.seeds.push_back(seed0 + s);
    run.samples.push_back(results[static_cast<size_t>(s)].points);
    run.ngspiceCpuSeconds += results[static_cast<size_t>(s)].cpuSeconds;
  }
  return run;
}

}  // namespace wudel
