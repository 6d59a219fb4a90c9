// wudel report: DIR/report.md, the final numbers only, from the CSV files the other parts wrote.
#include <chrono>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <sstream>

#include "wudel/cli/Command.h"
#include "wudel/report/CompareSection.h"
#include "wudel/report/CsvTable.h"
#include "wudel/report/MultSection.h"
#include "wudel/spice/Engine.h"
#include "wudel/spice/NgspiceProcess.h"
#include "wudel/util/Files.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

bool flaggedRow(const CsvTable& t, size_t r) { return !t.at(r, "flag").empty(); }
bool failedRow(const CsvTable& t, size_t r) { return t.at(r, "pass") != "true"; }
bool mainWidth(const CsvTable& t, size_t r) {
  // The widths the cells use most: nfet 0.65 um, pfets 1.0 um.
  auto w = t.at(r, "w_um");
  return w == "0.65" || w == "1";
}

std::string section(const std::string& title, const std::string& body) { return "\n## " + title + "\n\n" + body; }

std::string fileOr(const std::string& path, const std::string& what) {
  return fs::exists(path) ? "" : "(not run: no " + what + ")\n";
}

int runReport(RunContext& ctx) {
  const std::string& o = ctx.outDir;
  std::ostringstream md;
  md << "# WUDEL report\n\n";
  md << "Configuration `" << ctx.config.sourcePath << "`; " << ctx.config.cells.size() << " cells, "
     << ctx.config.corners().size() << " corners; " << ngspiceVersion() << ".\n";
  if (ctx.engine) {
    auto& s = ctx.engine->stats();
    md << "This process: " << s.decks.load() << " decks, " << s.ngspiceCalls.load() << " ngspice calls, "
       << s.cacheHits.load() << " cache hits, " << s.flaggedPoints.load() << " flagged points, "
       << s.cpuMillis.load() / 1000.0 << " s of ngspice CPU.\n";
  }
  md << "Every figure below was measured by this project's own ngspice runs; shipped Liberty files are only the reference.\n";

  auto params = readCsv(o + "/device/params.csv");
  md << section("Devices (extracted)", fileOr(o + "/device/params.csv", "device/params.csv") +
                markdownTable(params, {"device", "process", "temp_c", "w_um", "vth_cc_low_v", "vth_cc_high_v",
                                       "vth_gm_v", "swing_mv_per_dec", "m", "dibl_v_per_v"}, mainWidth));
  auto fits = readCsv(o + "/device/fits.csv");
  md << section("Model fits to the I-V sweeps (relative current error)",
                fileOr(o + "/device/fits.csv", "device/fits.csv") +
                    markdownTable(fits, {"device", "process", "temp_c", "w_um", "model", "region", "median_rel_err",
                                         "worst_rel_err"}, mainWidth));
  md << section("Delay models against measured chain delays", compareSection(o));
  md << section("Logic", markdownTable(readCsv(o + "/logic/functions.csv"), {}));
  md << section("Functional floor",
                markdownTable(readCsv(o + "/char/floor.csv"), {"cell", "process", "temp", "floor_vdd", "worst_vector", "flag"}));
  md << section("Shipped corners: median |error| of our tables (bound 25 %)",
                markdownTable(readCsv(o + "/char/shipped_compare.csv"), {}));
  auto q = readCsv(o + "/mc/quantiles.csv");
  md << section("Monte Carlo delay distributions", fileOr(o + "/mc/quantiles.csv", "mc/quantiles.csv") + markdownTable(q, {}, nullptr, 60));
  md << section("Minimum-energy VDD (energy per operation = 0.1 x energy per output edge + leakage x 20 delays; "
                "fanout of four, the cell's own slew; ref: the highest VDD)",
                fileOr(o + "/energy/min_energy.csv", "energy/min_energy.csv") +
                    markdownTable(readCsv(o + "/energy/min_energy.csv"),
                                  {"cell", "process", "temp_c", "min_energy_vdd", "energy_per_op_fj", "ref_vdd",
                                   "ref_energy_per_op_fj", "min_at_lowest_vdd"}));
  md << section("16x16 multiplier against VDD (Yosys, OpenSTA, report_power)", multSection(o));
  auto summary = readCsv(o + "/verify/summary.csv");
  md << section("Verify (name, figure, bound, pass)", fileOr(o + "/verify/summary.csv", "verify/summary.csv") +
                                                          markdownTable(summary, {}) + "\nFailed checks:\n\n" +
                                                          markdownTable(summary, {}, failedRow));
  md << section("Statistical path: OpenSTA skew-normal POCV against SPICE Monte Carlo (five inv_1)",
                fileOr(o + "/verify/pocv_path.csv", "verify/pocv_path.csv") +
                    markdownTable(readCsv(o + "/verify/pocv_path.csv"), {}) +
                    "\nrel_error = (sta - spice) / spice; checked (bound 10 %): mean and the 95 % quantile.\n");
  auto tables = readCsv(o + "/char/tables.csv");
  md << section("Flagged points (never given a value)",
                markdownTable(tables, {"cell", "corner", "related_pin", "pin", "table", "slew_ns", "load_pf", "flag"}, flaggedRow, 40));
  std::string left = fs::exists(o + "/char/left_out.txt") ? readFile(o + "/char/left_out.txt") : "";
  md << section("Cells left out of merged libraries", left.empty() ? "(none)\n" : "```\n" + left + "```\n");
  writeFileAtomic(o + "/report.md", md.str());
  std::printf("report: %s/report.md\n", o.c_str());
  return 0;
}

const CommandRegistrar reg({"report", "write DIR/report.md from the measured CSV files",
                            "Final numbers only: devices, fits, model errors, logic, floors, shipped-corner medians,\n"
                            "Monte Carlo quantiles, the verify summary, flagged points.",
                            runReport, 70});

}  // namespace
}  // namespace wudel
