// The path gates of `wudel verify` (src/wudel/verify/PathGates.h) at every
// corner with a merged library: rows in verify/summary.csv, every measurement in verify/paths.csv.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LibertyDriverWaveform.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/PathGates.h"
#include "wudel/verify/PreDriver.h"
#include "wudel/verify/WirePath.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/VerifyChecks.h"
#include "wudel/verify/GateRows.h"

namespace wudel {

namespace {

// The slew of every row comes from this cell's index (pathGateInputSlew says which point).
const char* kSlewCell = "sky130_fd_sc_hd__inv_1";

// sta_ns .. flag of a paths.csv line (or the whole line, with the case's fields first): only what was
// measured gets a number, OpenSTA's when it ran, ngspice's when the deck did.
std::string resultCsvLine(const PathGateResult& r, bool tailOnly) {
  bool staRan = !r.staFailed && r.missingCells.empty() && (r.driver.empty() || r.measured);
  auto sta = [&](double v) { return staRan ? csvNumber(v) : std::string(); };
  auto spice = [&](double v) { return r.measured ? csvNumber(v) : std::string(); };
  std::string head = tailOnly ? "" : csvField(r.corner.name()) + "," + csvField(r.path) + "," + std::to_string(r.fanout) +
                                         "," + r.edge + "," + csvNumber(r.slewNs) + ",";
  return head + sta(r.staNs) + "," + spice(r.spiceNs) + "," + spice(r.relError()) + "," + spice(r.spiceSlewNs) + "," +
         sta(r.staSlewNs) + "," + csvField(r.flag) + "\n";
}

}  // namespace

InputEdge declaredInputEdge(const std::string& lib, double slew, const LibertyHeader& h, const std::string& inputWaveform) {
  InputEdge e;
  auto tables = readDriverWaveforms(lib);
  for (bool rising : {true, false}) {
    const char* group = rising ? "driver_waveform_rise" : "driver_waveform_fall";
    std::string name = pinDriverWaveform(lib, kSlewCell, "A", rising);
    // Every library char writes names the edges of its tables: a missing name is a library that
    // does not say how it was measured, and the path gate cannot drive what the tables saw.
    if (name.empty()) throw Error(lib + ": inv_1 A declares no " + group);
    if (name == "ramp") {
      if (inputWaveform == "ramp") return {};
      throw Error(lib + ": inv_1 A's " + group + " is the ramp, but the configuration measures with " + inputWaveform + " edges");
    }
    auto t = std::find_if(tables.begin(), tables.end(), [&](const DriverWaveformTable& x) { return x.name == name; });
    if (t == tables.end()) throw Error(lib + ": inv_1 A names driver waveform " + name + ", which the library lacks");
    auto times = waveformTimesAt(*t, slew);
    auto& out = rising ? e.rise : e.fall;
    for (size_t m = 0; m < times.size(); ++m) out.push_back({times[m] * h.timeScale, t->levels[m]});
  }
  checkInputEdge(e);
  return e;
}

void verifyPaths(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary) {
  auto cells = CellNetlist::readFile(ctx.kit->cellNetlist());
  // Thresholds and derate from the shipped header, as every measurement of the project takes them.
  auto header = readLibertyHeader(ctx.kit->shippedLiberty("tt_025C_1v80"));
  std::vector<PathGateCase> cases;
  for (auto& p : {chainPath(), inv5Path()})
    for (int f : pathGateFanouts()) cases.push_back({p, f});
  // The wire-dominated chain is timed and printed (verify/paths.csv) but is no gate: the default
  // load model (gates) misses it by up to 21 % at 0.35 V (README, "Load model"; UNMET.md). At
  // fanout 2 and 4 only: at fanout 1 its 0.35 V deck took 410 s of ngspice CPU with gate tables.
  for (int f : {2, 4}) cases.push_back({chainWirePath(), f});
  std::vector<PathGateCase> gatedCases;
  for (auto& pc : cases)
    if (pc.path.wireLoadFactor == 0) gatedCases.push_back(pc);

  std::vector<SummaryRow> rows;
  std::vector<PathGateLibrary> libs;
  for (auto& c : corners) {
    std::string lib = ctx.outDir + "/lib/" + c.name() + ".lib";
    std::vector<double> s1, s2;
    try {
      libraryIndex(lib, kSlewCell, s1, s2);
    } catch (const Error& e) {
      // Without inv_1 neither path can be timed: every row of the corner fails naming it.
      std::fprintf(stderr, "verify: paths at %s not checked: %s\n", c.name().c_str(), e.what());
      for (auto& pc : gatedCases)
        for (const char* family : {"paths_", "paths_predriver_"})
          rows.push_back(countRow(family + c.name() + "_" + pc.path.name + "_fo" + std::to_string(pc.fanout) + "_missing_inv_1", 1));
      continue;
    }
    double slew = pathGateInputSlew(s1);
    InputEdge edge;
    try {
      edge = declaredInputEdge(lib, slew, header, ctx.config.inputWaveform);
    } catch (const Error& e) {
      std::fprintf(stderr, "verify: paths at %s not checked: %s\n", c.name().c_str(), e.what());
      // The pre-driver rows need the declared-edge run's delays to size their window: they fail too.
      for (auto& pc : gatedCases)
        for (const char* family : {"paths_", "paths_predriver_"})
          rows.push_back(countRow(family + c.name() + "_" + pc.path.name + "_fo" + std::to_string(pc.fanout) + "_no_declared_edge", 1));
      continue;
    }
    libs.push_back({c, lib, slew, edge});
  }

  std::vector<PathGateResult> results;
  if (!libs.empty())
    results = timePathGates(*ctx.engine, *ctx.kit, cells, header, libs, cases, ctx.outDir + "/work/paths");

  std::string csv =
      "corner,path,fanout,edge,slew_ns,sta_ns,spice_ns,rel_error,spice_out_slew_ns,sta_out_slew_ns,flag\n";
  for (auto& r : results) {
    csv += resultCsvLine(r, false);
    if (r.measured)
      std::printf("paths %s %s fo%d %s: slew %.4g ns: sta %.5g ns, spice %.5g ns (%+.2f %%)\n", r.corner.name().c_str(),
                  r.path.c_str(), r.fanout, r.edge.c_str(), r.slewNs, r.staNs, r.spiceNs, 100 * r.relError());
    else
      std::fprintf(stderr, "verify: paths %s %s fo%d %s not measured: %s\n", r.corner.name().c_str(), r.path.c_str(),
                   r.fanout, r.edge.c_str(), r.flag.c_str());
  }
  // Results come per library, case, then edge: each consecutive pair is one row's two edges.
  for (size_t i = 0; i + 1 < results.size(); i += 2)
    if (results[i].path != chainWirePath().name) rows.push_back(pathGateRow({results[i], results[i + 1]}));
  makeDirs(ctx.outDir + "/verify");
  writeFileAtomic(ctx.outDir + "/verify/paths.csv", csv);
  upsertSummary(summary, rows);

  // The same paths with real pre-drivers at a: the gate's own (the path's first cell at the path's
  // fanout) and the family's lightest and heaviest beside it (reported, not gated).
  std::vector<SummaryRow> preRows;
  std::vector<PreDriverRun> runs;
  std::vector<bool> gated;   // per run: the path's own pre-driver
  std::vector<PathGateResult> preResults;
  for (size_t li = 0, k = 0; li < libs.size(); ++li)
    for (size_t i = 0; i < cases.size(); ++i, k += 2) {
      // The wire-dominated chain is measured with the declared edge only (it is no gate).
      if (cases[i].path.wireLoadFactor != 0) continue;
      auto& rise = results.at(k);
      auto& fall = results.at(k + 1);
      PreDriver own = ownPreDriver(cases[i]);
      // A library that lacks a cell, or that OpenSTA cannot time the path with, fails the
      // pre-driver's row for the same reason; no deck runs for it.
      if (!rise.missingCells.empty() || rise.staFailed) {
        PathGateResult a = rise, b = fall;
        a.driver = b.driver = own.name();
        preRows.push_back(preDriverGateRow({a, b}));
        continue;
      }
      // Four path delays: ngspice's with the declared edge where it ran, so that the deck does not
      // depend on the library's tables (a planted fault in them reuses the clean run's result).
      double pathNs = rise.measured && fall.measured ? std::max(rise.spiceNs, fall.spiceNs) : std::max(rise.staNs, fall.staNs);
      double halfGuess = 4 * pathNs * header.timeScale;
      runs.push_back({libs[li], cases[i], own, halfGuess});
      gated.push_back(true);
      for (int f : preDriverFamilyFanouts()) {
        if (f == own.fanout) continue;
        runs.push_back({libs[li], cases[i], {own.stage, f}, halfGuess});
        gated.push_back(false);
      }
    }
  if (!runs.empty())
    preResults = timePreDriverPathGates(*ctx.engine, *ctx.kit, cells, header, runs, ctx.outDir + "/work/paths_predriver");
  std::string preCsv =
      "corner,path,fanout,driver,gated,edge,target_slew_ns,slew_ns,reached,sta_ns,spice_ns,rel_error,spice_out_slew_ns,"
      "sta_out_slew_ns,flag\n";
  // Per corner, the worst |error| over every pre-driver: the figure verify's report states.
  std::map<std::string, std::pair<double, std::string>> worst;
  for (size_t k = 0; k < runs.size(); ++k) {
    auto& rise = preResults.at(2 * k);
    auto& fall = preResults.at(2 * k + 1);
    for (auto* r : {&rise, &fall}) {
      preCsv += csvField(r->corner.name()) + "," + csvField(r->path) + "," + std::to_string(r->fanout) + "," +
                csvField(r->driver) + "," + (gated[k] ? "1" : "0") + "," + r->edge + "," + csvNumber(r->targetSlewNs) + "," +
                (r->measured ? csvNumber(r->slewNs) : std::string()) + "," +
                (r->measured ? std::string(r->reached ? "1" : "0") : std::string()) + "," +
                resultCsvLine(*r, true);
      if (r->measured) {
        std::printf("paths predriver %s %s fo%d %s %s: slew %.4g ns (target %.4g): sta %.5g ns, spice %.5g ns (%+.2f %%)\n",
                    r->corner.name().c_str(), r->path.c_str(), r->fanout, r->driver.c_str(), r->edge.c_str(), r->slewNs,
                    r->targetSlewNs, r->staNs, r->spiceNs, 100 * r->relError());
        auto& w = worst[r->corner.name()];
        if (std::fabs(r->relError()) > std::fabs(w.first))
          w = {r->relError(), r->path + " fo" + std::to_string(r->fanout) + " " + r->driver + " " + r->edge};
      } else {
        std::fprintf(stderr, "verify: paths predriver %s %s fo%d %s %s not measured: %s\n", r->corner.name().c_str(),
                     r->path.c_str(), r->fanout, r->driver.c_str(), r->edge.c_str(), r->flag.c_str());
      }
    }
    if (gated[k]) preRows.push_back(preDriverGateRow({rise, fall}));
  }
  for (auto& [corner, w] : worst)
    std::printf("paths predriver %s: worst over the family %+.2f %% (%s)\n", corner.c_str(), 100 * w.first, w.second.c_str());
  writeFileAtomic(ctx.outDir + "/verify/paths_predriver.csv", preCsv);
  upsertSummary(summary, preRows);
}

}  // namespace wudel
