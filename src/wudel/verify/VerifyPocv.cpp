// The statistical path check: OpenSTA's POCV arrivals (late and early, both modes) of a five-inv_1
// chain, from the LVF groups `wudel mc` wrote, against a local-mismatch Monte Carlo of the same chain
// in ngspice, at every Monte Carlo corner.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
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

// Checked, in the spec's mode, are the mean and the late arrival at the spec's quantile (95 %),
// against the spec's pocv bound, the nominal path's, which this check extends from the mean to the
// spread; the early arrivals (5 % and below) are reported beside them, and none may be negative: at 100 samples the 1 %, 99 % and 0.135 %, 99.865 % quantiles
// are the last one or two samples (their 95 % interval has no outer end), so they are reported in
// pocv_path.csv but not held to a bound; an early arrival below zero at any of them fails.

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

// The modes OpenSTA 3.1 has for LVF besides scalar. The spec's (sta.pocv_mode) is gated; the other
// is timed and reported beside it (verify/pocv_path.csv, the README says why it is not gated).
const char* const kPocvModes[] = {"skew_normal", "normal"};

void verifyPocvCorner(RunContext& ctx, const Corner& c, std::vector<SummaryRow>& rows, std::string& csvText,
                      std::string& samplesText) {
  std::string lib = ctx.outDir + "/mc/lvf_lib/" + c.name() + ".lib";
  std::string prefix = "pocv_inv5_" + c.name();
  if (!hasLvf(lib)) {
    std::fprintf(stderr, "verify: %s has no LVF groups for inv_1: run wudel mc first\n", lib.c_str());
    rows.push_back(countRow(prefix + "_lvf_missing", 1));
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
    rows.push_back(countRow(prefix + "_index_too_short", 1));
    return;
  }
  double slew = betweenIndexPoints(s), load = betweenIndexPoints(l);

  std::map<std::string, StaPocvTiming> late, early;
  try {
    for (const char* mode : kPocvModes) {
      late[mode] = staPocvTiming(lib, slew, load, spec().sta.pathDelay, mode);
      early[mode] = staPocvEarly(lib, slew, load, mode);
    }
  } catch (const Error& e) {
    std::fprintf(stderr, "verify: %s\n", e.what());
    rows.push_back(countRow(prefix + "_sta_failed", 1));
    return;
  }
  const std::string& gated = spec().sta.pocvMode;
  if (!late.count(gated)) {
    rows.push_back(countRow(prefix + "_spec_mode_not_timed", 1));
    return;
  }
  // The window must hold the slowest sample: twice STA's 99.865 % arrival; a sample that needs
  // more doubles it in the deck.
  double half = 2 * std::max(late[gated].rise.quantileNs.back(), late[gated].fall.quantileNs.back()) * header.timeScale +
                fullSwingRampSeconds(slew, header);
  auto run = runPocvChain(*ctx.engine, *ctx.kit, nl, header, c, slew, load, half, ctx.config.mc.samples,
                          ctx.config.mc.seed);

  for (size_t i = 0; i < run.samples.size(); ++i) {
    auto& p = run.samples[i];
    samplesText += c.name() + "," + std::to_string(run.seeds[i]) + ",";
    if (p.ok) samplesText += fmt(p.values.at("tpd_rise") / header.timeScale) + "," + fmt(p.values.at("tpd_fall") / header.timeScale) + ",\n";
    else samplesText += ",,\"" + p.reason + "\"\n";
  }

  for (const char* edge : {"rise", "fall"}) {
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
    int checkedRows = 0, negative = 0;
    for (const char* mode : kPocvModes) {
      const bool isGated = gated == mode;
      const StaPocvPath& lp = edge[0] == 'r' ? late[mode].rise : late[mode].fall;
      const StaPocvPath& ep = edge[0] == 'r' ? early[mode].rise : early[mode].fall;
      auto figures = comparePocv(x, run.nominal.values.at(q) / header.timeScale, lp);
      auto e = comparePocvEarly(x, ep);
      figures.insert(figures.end(), e.begin(), e.end());
      for (auto& f : figures) {
        // Normal mode prints no moments: its nominal, mean and sigma are not figures.
        if (!isGated && (f.quantity == "nominal" || f.quantity == "mean" || f.quantity == "sigma")) continue;
        if (f.quantity == "early_quantile" && f.staNs < 0) ++negative;
        const bool atZ = std::fabs(f.z - spec().sta.pocvCheckedZ) < 1e-9;
        // Early arrivals are reported, not gated: OpenSTA's arithmetic cannot give them at 0.35 V in
        // either mode (README, "What OpenSTA makes of the LVF"; UNMET.md).
        const bool checked = isGated && (f.quantity == "mean" || (f.quantity == "quantile" && atZ));
        csvText += c.name() + "," + mode + "," + edge + "," + (edge[0] == 'r' ? "fall" : "rise") + "," + fmt(slew) + "," +
                   fmt(load) + "," + std::to_string(x.size()) + "," + std::to_string(flagged) + "," + f.quantity + "," +
                   (f.p ? fmt(f.p) : "") + "," + (f.p ? fmt(f.z) : "") + "," + fmt(f.spiceNs) + "," +
                   (f.spiceCi.lo ? fmt(*f.spiceCi.lo) : "") + "," + (f.spiceCi.hi ? fmt(*f.spiceCi.hi) : "") + "," +
                   fmt(f.staNs) + "," + fmt(f.relError()) + "," + (checked ? "true" : "false") + "\n";
        std::printf("pocv %s %s a %s: %s%s: sta %.5g ns, spice %.5g ns (%+.1f %%)%s\n", c.name().c_str(), mode, edge,
                    f.quantity.c_str(), f.p ? (" " + fmt(100 * f.p) + " %").c_str() : "", f.staNs, f.spiceNs,
                    100 * f.relError(), checked ? " [gated]" : "");
        if (checked) {
          std::string label = f.quantity == "mean" ? "mean" : "late_q95";
          rows.push_back(pocvRow(name, label, f.relError()));
          ++checkedRows;
        }
      }
    }
    // An early arrival below zero (any mode, any reported quantile) is no arrival.
    rows.push_back(countRow(name + "_negative_early_arrivals", negative));
    // The mean and the late quantile, or a row that says which part is missing.
    if (checkedRows != 2) rows.push_back(countRow(name + "_checked_figures_missing", static_cast<double>(2 - checkedRows)));
  }
  std::printf("pocv %s: %zu samples, %.0f ngspice cpu s, %.0f s wall\n", c.name().c_str(), run.samples.size(),
              run.cpuSeconds, run.wallSeconds);
}

void verifyPocvPath(RunContext& ctx, const std::vector<Corner>& withLib, const std::string& summary) {
  McPlan plan = mcPlan(ctx.config);
  if (std::find(plan.cells.begin(), plan.cells.end(), kInv) == plan.cells.end()) {
    std::printf("verify: statistical path not checked: inv_1 has no Monte Carlo in this configuration\n");
    return;
  }
  std::vector<SummaryRow> rows;
  std::string csv = "corner,mode,a_edge,y_edge,slew_ns,load_pf,samples,flagged,quantity,p,z,spice_ns,spice_ci_lo,spice_ci_hi,sta_ns,rel_error,gated\n";
  std::string samples = "corner,seed,tpd_rise_ns,tpd_fall_ns,flag\n";
  // Every Monte Carlo corner: each must have its library (the configuration plans the check).
  for (auto& c : plan.corners) {
    bool has = false;
    for (auto& w : withLib) has = has || w.name() == c.name();
    if (!has) {
      std::fprintf(stderr, "verify: statistical path at %s not checked: no library under %s/lib\n", c.name().c_str(),
                   ctx.outDir.c_str());
      rows.push_back(countRow("pocv_inv5_" + c.name() + "_no_library", 1));
      continue;
    }
    verifyPocvCorner(ctx, c, rows, csv, samples);
  }
  if (plan.corners.empty()) rows.push_back(countRow("pocv_inv5_no_corner_no_library", 1));
  writeFileAtomic(ctx.outDir + "/verify/pocv_samples.csv", samples);
  writeFileAtomic(ctx.outDir + "/verify/pocv_path.csv", csv);
  upsertSummary(summary, rows);
}

}  // namespace wudel
