// wudel report: DIR/report.md, the final numbers only, from the CSV files the other parts wrote.
#include <chrono>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <sstream>

#include "wudel/cli/Command.h"
#include "wudel/report/CompareSection.h"
#include "wudel/report/CsvTable.h"
#include "wudel/report/SummarySections.h"
#include "wudel/report/MultSection.h"
#include "wudel/report/PlaybackSection.h"
#include "wudel/report/Plots.h"
#include "wudel/spice/Engine.h"
#include "wudel/spice/NgspiceProcess.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/config/Spec.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

bool flaggedRow(const CsvTable& t, size_t r) { return !t.at(r, "flag").empty(); }
bool mainWidth(const CsvTable& t, size_t r) {
  // The widths the cells use most: nfet 0.65 um, pfets 1.0 um.
  auto w = t.at(r, "w_um");
  return w == "0.65" || w == "1";
}

std::string section(const std::string& title, const std::string& body) { return "\n## " + title + "\n\n" + body; }

std::string fileOr(const std::string& path, const std::string& what) {
  return fs::exists(path) ? "" : "(not run: no " + what + ")\n";
}

bool nominalWidth(const CsvTable& t, size_t r) { return mainWidth(t, r) && (t.at(r, "temp_c") == "25"); }

size_t countRows(const CsvTable& t, bool (*keep)(const CsvTable&, size_t)) {
  size_t n = 0;
  for (size_t r = 0; r < t.rows.size(); ++r) n += keep(t, r);
  return n;
}

int runReport(RunContext& ctx) {
  const std::string& o = ctx.outDir;
  // A failed plot still gets its report (the figures are in it); the step fails after writing it.
  auto plots = plannedPlots(o);
  std::string plotFailure;
  try {
    drawPlots(o, plots);
  } catch (const Error& e) {
    plotFailure = e.what();
  }
  std::ostringstream md;
  md << "# WUDEL report\n\n";
  md << "Configuration `" << ctx.config.sourcePath << "`; " << ctx.config.cells.size() << " cells, "
     << ctx.config.corners().size() << " corners; " << ngspiceVersion() << ".\n";
  double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - ctx.started).count();
  if (ctx.engine) {
    auto& s = ctx.engine->stats();
    char b[400];
    std::snprintf(b, sizeof b,
                  "This run: %.0f s wall, %ld decks, %ld ngspice calls, %ld cache hits, %ld flagged points, "
                  "%.0f s of ngspice CPU.\n",
                  wall, s.decks.load(), s.ngspiceCalls.load(), s.cacheHits.load(), s.flaggedPoints.load(),
                  s.cpuMillis.load() / 1000.0);
    md << b;
  }
  md << "Every figure below was measured by this project's own ngspice runs; shipped Liberty files are only the "
        "reference. Each section is a digest; the CSV named there holds every row.\n";

  auto summary = readCsv(o + "/verify/summary.csv");
  auto tables = readCsv(o + "/char/tables.csv");
  std::string left = fs::exists(o + "/char/left_out.txt") ? readFile(o + "/char/left_out.txt") : "";
  md << section("At a glance", checksAtAGlance(summary) + "\nFlagged table points (never given a value): " +
                                   std::to_string(countRows(tables, flaggedRow)) + ". Cells left out of a merged library: " +
                                   (left.empty() ? std::string("none") : "see the last section") + ".\n");

  md << section("Devices (extracted; the cells' main widths)",
                fileOr(o + "/device/params.csv", "device/params.csv") +
                    markdownTable(readCsv(o + "/device/params.csv"),
                                  {"device", "process", "temp_c", "w_um", "vth_v", "vth_cc_low_v", "vth_cc_high_v",
                                   "vth_gm_v", "swing_mv_per_dec", "m", "dibl_v_per_v"},
                                  mainWidth));
  md << section("Model fits to the I-V sweeps at 25 C (relative current error; other temperatures in device/fits.csv)",
                std::string("vth_v, the constant-current threshold (100 nA x W/L) on the Vgs = Vds sweep, is the one "
                            "threshold that bounds every region of the study. Rows sub, near, super: each law on the "
                            "Vgs = Vds sweep, the bias the delay formulas take; rows fit and fit_vd0: each fit on its "
                            "own points (its window in device/fits.csv), with the RMS of the residual it minimised "
                            "(relative; log for the subthreshold law).\n\n") +
                    fileOr(o + "/device/fits.csv", "device/fits.csv") +
                    markdownTable(readCsv(o + "/device/fits.csv"),
                                  {"device", "model", "region", "points", "median_rel_err", "worst_rel_err", "fit_residual_rms"},
                                  nominalWidth));
  md << section("Delay models against measured chain delays",
                compareSection(o) + plotMarkdown(o, plots, PlotKind::ErrorHistogram) +
                    "\nMeasured delay and every model's prediction against VDD, per chain and edge (log delay; "
                    "squares: the calibration points):\n\n" + plotMarkdown(o, plots, PlotKind::DelayVsVdd));
  md << section("Cell netlists", netlistSection(ctx.config.netlist, readCsv(o + "/extract/lvs.csv")));
  md << section("Device laws played back in ngspice against the kit's transistors",
                playbackSection(o) + plotMarkdown(o, plots, PlotKind::PlaybackHistogram));
  md << section("Shipped corners: median |error| of our tables against the kit's", shippedPivot(readCsv(o + "/char/shipped_compare.csv")));
  md << section("Held-out points (every corner)", heldOutDigest(readCsv(o + "/verify/heldout.csv")));
  md << section("Held-out points with a family member's edge",
                heldOutMemberDigest(readCsv(o + "/verify/heldout.csv"), readCsv(o + "/verify/heldout_member.csv")));
  md << section("The declared edge by rule over the family of real drivers", edgeRuleDigest(readCsv(o + "/char/edge_rule.csv")));
  md << section("Paths: OpenSTA with our libraries against transistor-level ngspice (bound " +
                    boundPercent(spec().bounds.pathWorst) + "; statistical path " + boundPercent(spec().bounds.pocv) + ")",
                summaryRowsStartingWith(summary, "path") +
                    "\nThe path gates with real pre-drivers at a (the path's first cell at the path's fanout, "
                    "driven by its like, gated; the family's lightest and heaviest beside it, reported), "
                    "worst |error| per corner:\n\n" +
                    fileOr(o + "/verify/paths_predriver.csv", "verify/paths_predriver.csv") +
                    preDriverDigest(readCsv(o + "/verify/paths_predriver.csv")) + "\nStatistical path, OpenSTA skew-normal POCV against a SPICE "
                "Monte Carlo of five inv_1 (rel_error = (sta - spice) / spice; checked: mean and 95 % quantile):\n\n" +
                fileOr(o + "/verify/pocv_path.csv", "verify/pocv_path.csv") +
                markdownTable(readCsv(o + "/verify/pocv_path.csv"), {}));
  md << section("Written functions and timing senses against the kit's", summaryRowsStartingWith(summary, "senses_"));
  md << section("Limits: max_capacitance and max_transition by the spec's rule, beside the kit's tt_025C_1v80 values "
                "(read as the reference, never written; verify/limits.csv, each search step in char/limits.csv)",
                fileOr(o + "/verify/limits.csv", "verify/limits.csv") + markdownTable(readCsv(o + "/verify/limits.csv"), {}) +
                    "\n" + summaryRowsStartingWith(summary, "limits_") + summaryRowsStartingWith(summary, "openroad_"));
  md << section("Monte Carlo delay distributions", fileOr(o + "/mc/quantiles.csv", "mc/quantiles.csv") +
                                                       mcDigest(readCsv(o + "/mc/quantiles.csv")) +
                                                       plotMarkdown(o, plots, PlotKind::McDistributions));
  md << section("Minimum-energy VDD (energy per operation = 0.1 x energy per output edge + leakage x 20 delays; "
                "fanout of four, the cell's own slew; ref: the highest VDD)",
                fileOr(o + "/energy/min_energy.csv", "energy/min_energy.csv") +
                    markdownTable(readCsv(o + "/energy/min_energy.csv"),
                                  {"cell", "process", "temp_c", "min_energy_vdd", "energy_per_op_fj", "ref_vdd",
                                   "ref_energy_per_op_fj", "min_at_lowest_vdd"}) +
                    plotMarkdown(o, plots, PlotKind::EnergyVsVdd));
  md << section("The report's figures against decks of their own", figuresDigest(summary));
  md << section("16x16 multiplier against VDD (Yosys, OpenSTA, report_power)", multSection(o));
  md << section("Functional floor",
                markdownTable(readCsv(o + "/char/floor.csv"), {"cell", "process", "temp", "floor_vdd", "worst_vector", "flag"}));
  md << section("Logic (functions from the netlists, proved by exhaustive simulation)",
                markdownTable(readCsv(o + "/logic/functions.csv"), {}));
  md << section("Flagged points (never given a value; first 20)",
                markdownTable(tables, {"cell", "corner", "related_pin", "pin", "table", "slew_ns", "load_pf", "flag"}, flaggedRow, 20));
  md << section("Cells left out of merged libraries", left.empty() ? "(none)\n" : "```\n" + left + "```\n");
  writeFileAtomic(o + "/report.md", md.str());
  std::printf("report: %s/report.md\n", o.c_str());
  // The files every run of the main job writes: a report without one is written (it says "not run"
  // where the file's sections go) and fails, naming the first one missing.
  std::vector<std::string> missing;
  for (auto* f : {"device/params.csv", "device/fits.csv", "logic/functions.csv", "char/tables.csv", "char/floor.csv",
                  "verify/summary.csv"})
    if (!fs::is_regular_file(o + "/" + f)) missing.push_back(f);
  if (!missing.empty()) {
    std::fprintf(stderr, "wudel report: %s/%s: missing (%zu of the run's files are; report.md says which sections lack them)\n",
                 o.c_str(), missing.front().c_str(), missing.size());
    return 1;
  }
  if (!plotFailure.empty()) {
    std::fprintf(stderr, "wudel report: %s\n", plotFailure.c_str());
    return 1;
  }
  return 0;
}

const CommandRegistrar reg({"report", "draw the plots and write DIR/report.md from the measured CSV files",
                            "Final numbers only: devices, fits, model errors, logic, floors, shipped-corner medians,\n"
                            "Monte Carlo quantiles, the verify summary, flagged points. First draws, with Debian's\n"
                            "/usr/bin/python3 and scripts/plot_*.py, the plots it links: errors/hist_<model>.png,\n"
                            "mc/delay_distributions.png, energy/energy.png (exit 1 when a plot script fails).",
                            runReport, 70});

}  // namespace
}  // namespace wudel
