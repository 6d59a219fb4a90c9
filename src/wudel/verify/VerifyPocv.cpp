// The statistical path check: OpenSTA's skew-normal POCV arrival of a five-inv_1 chain, from the
// LVF groups `wudel mc` wrote, against a local-mismatch Monte Carlo of the same chain in ngspice.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/mc/McPlan.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/PocvCheck.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/VerifyChecks.h"
#include "wudel/util/Csv.h"
#include "wudel/verify/GateRows.h"
#include "wudel/config/Spec.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

const char* kInv = "sky130_fd_sc_hd__inv_1";

// Checked are the mean and the spec's quantile (95 %), against the spec's pocv bound, the nominal
// path's, which this check extends from the mean to the spread: at 100 samples the 99 % and
// 99.865 % quantiles are the top one or two samples (their 95 % interval has no upper end), so
// they are reported in pocv_path.csv but not held to a bound.

bool hasLvf(const std::string& libPath) {
  if (!std::filesystem::exists(libPath)) return false;
  auto lib = parseLibertyFile(libPath);
  auto* c = lib->child("cell", kInv);
  if (!c) return false;
  for (auto* pin : c->children("pin"))
    for (auto* t : pin->children("timing"))
      if (t->child("ocv_std_dev_cell_rise") && t->child("ocv_skewness_cell_fall")) return true;
  return false;
}

std::string fmt(double v) { return csvNumber(v); }  // the CSV files' 6 digits

}  // namespace

void verifyPocvPath(RunContext& ctx, const std::vector<Corner>& withLib, const std::string& summary) {
  McPlan plan = mcPlan(ctx.config);
  if (std::find(plan.cells.begin(), plan.cells.end(), kInv) == plan.cells.end()) {
    std::printf("verify: statistical path not checked: inv_1 has no Monte Carlo in this configuration\n");
    return;
  }
  // The lowest Monte Carlo VDD that has a library: the subthreshold corner, where the spread is.
  const Corner* corner = nullptr;
  for (auto& c : plan.corners)
    for (auto& w : withLib)
      if (w.name() == c.name() && (!corner || c.vdd < corner->vdd)) corner = &c;
  if (!corner) {
    // The configuration plans the check; without a Monte Carlo corner's library it cannot run.
    auto low = std::min_element(plan.corners.begin(), plan.corners.end(), [](const Corner& a, const Corner& b) { return a.vdd < b.vdd; });
    std::string where = low == plan.corners.end() ? std::string("no_corner") : low->name();
    std::fprintf(stderr, "verify: statistical path not checked: no Monte Carlo corner has a library under %s/lib\n",
                 ctx.outDir.c_str());
    upsertSummary(summary, {countRow("pocv_inv5_" + where + "_no_library", 1)});
    return;
  }
  const Corner c = *corner;
  // The merged library with the Monte Carlo's LVF (wudel mc), which the written one withholds.
  std::string lib = ctx.outDir + "/mc/lvf_lib/" + c.name() + ".lib";
  std::string prefix = "pocv_inv5_" + c.name();
  if (!hasLvf(lib)) {
    std::fprintf(stderr, "verify: %s has no LVF groups for inv_1: run wudel mc first\n", lib.c_str());
    upsertSummary(summary, {countRow(prefix + "_lvf_missing", 1)});
    return;
  }
  auto nl = CellNetlist::readFile(ctx.kit->cellNetlist());
  auto header = readLibertyHeader(ctx.kit->shippedLiberty("tt_025C_1v80"));
  // Input slew and output load between grid points of inv_1's own tables, as the path check does.
  std::vector<double> s, l;
  libraryIndex(lib, kInv, s, l);
  const size_t need = spec().sta.betweenIndexPoints[1];
  if (s.size() < need || l.size() < need) {
    std::fprintf(stderr, "verify: %s: inv_1's index has fewer than %zu points: no point between the spec's two\n",
                 lib.c_str(), need);
    upsertSummary(summary, {countRow(prefix + "_index_too_short", 1)});
    return;
  }
  double slew = betweenIndexPoints(s), load = betweenIndexPoints(l);

  std::vector<SummaryRow> rows;
  StaPocvTiming sta;
  try {
    sta = staPocvTiming(lib, slew, load);
  } catch (const Error& e) {
    std::fprintf(stderr, "verify: %s\n", e.what());
    upsertSummary(summary, {countRow(prefix + "_sta_failed", 1)});
    return;
  }
  // The window must hold the slowest sample: twice STA's 99.865 % arrival; a sample that needs
  // more doubles it in the deck.
  double half = 2 * std::max(sta.rise.quantileNs.back(), sta.fall.quantileNs.back()) * header.timeScale +
                fullSwingRampSeconds(slew, header);
  auto run = runPocvChain(*ctx.engine, *ctx.kit, nl, header, c, slew, load, half, ctx.config.mc.samples,
                          ctx.config.mc.seed);

  std::ostringstream samples;
  samples << "seed,tpd_rise_ns,tpd_fall_ns,flag\n";
  for (size_t i = 0; i < run.samples.size(); ++i) {
    auto& p = run.samples[i];
    samples << run.seeds[i] << ",";
    if (p.ok) samples << fmt(p.values.at("tpd_rise") / header.timeScale) << "," << fmt(p.values.at("tpd_fall") / header.timeScale) << ",\n";
    else samples << ",,\"" << p.reason << "\"\n";
  }
  writeFileAtomic(ctx.outDir + "/verify/pocv_samples.csv", samples.str());

  std::ostringstream csv;
  csv << "corner,a_edge,y_edge,slew_ns,load_pf,samples,flagged,quantity,p,z,spice_ns,spice_ci_lo,spice_ci_hi,sta_ns,rel_error\n";
  for (const char* edge : {"rise", "fall"}) {
    const StaPocvPath& path = edge[0] == 'r' ? sta.rise : sta.fall;
    std::string q = std::string("tpd_") + edge, name = prefix + "_" + edge;
    std::vector<double> x;
    int flagged = 0;
    for (auto& p : run.samples) {
      if (p.ok) x.push_back(p.values.at(q) / header.timeScale);
      else ++flagged;
    }
    // A sample that never settled is the slow tail: without it every quantile is biased low.
    if (flagged || !run.nominal.ok) {
      std::fprintf(stderr, "verify: %s: %d of %zu samples flagged%s\n", name.c_str(), flagged, run.samples.size(),
                   run.nominal.ok ? "" : ", nominal flagged");
      rows.push_back(countRow(name + "_flagged_samples", static_cast<double>(flagged + (run.nominal.ok ? 0 : 1))));
      continue;
    }
    auto figures = comparePocv(x, run.nominal.values.at(q) / header.timeScale, path);
    int checkedRows = 0;
    for (auto& f : figures) {
      csv << c.name() << "," << edge << "," << (edge[0] == 'r' ? "fall" : "rise") << "," << fmt(slew) << ","
          << fmt(load) << "," << x.size() << "," << flagged << "," << f.quantity << "," << (f.p ? fmt(f.p) : "")
          << "," << (f.p ? fmt(f.z) : "") << "," << fmt(f.spiceNs) << "," << (f.spiceCi.lo ? fmt(*f.spiceCi.lo) : "")
          << "," << (f.spiceCi.hi ? fmt(*f.spiceCi.hi) : "") << "," << fmt(f.staNs) << "," << fmt(f.relError())
          << "\n";
      std::printf("pocv %s a %s: %s%s: sta %.5g ns, spice %.5g ns (%+.1f %%)\n", c.name().c_str(), edge,
                  f.quantity.c_str(), f.p ? (" " + fmt(100 * f.p) + " %").c_str() : "", f.staNs, f.spiceNs,
                  100 * f.relError());
      bool checked = f.quantity == "mean" || (f.quantity == "quantile" && std::fabs(f.z - spec().sta.pocvCheckedZ) < 1e-9);
      if (checked) {
        std::string label = f.quantity == "mean" ? "mean" : "q95";
        rows.push_back(pocvRow(name, label, f.relError()));
        ++checkedRows;
      }
    }
    // The mean and the 95 % quantile both, or a row that says which part of the comparison is missing.
    if (checkedRows != 2) rows.push_back(countRow(name + "_checked_figures_missing", static_cast<double>(2 - checkedRows)));
  }
  writeFileAtomic(ctx.outDir + "/verify/pocv_path.csv", csv.str());
  std::printf("pocv %s: %zu samples, %.0f ngspice cpu s, %.0f s wall\n", c.name().c_str(), run.samples.size(),
              run.cpuSeconds, run.wallSeconds);
  upsertSummary(summary, rows);
}

}  // namespace wudel
