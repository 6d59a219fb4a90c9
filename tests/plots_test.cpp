// The plots `wudel report` draws through scripts/plot_*.py (Debian's /usr/bin/python3 with
// python3-matplotlib, a required tool) and the links report.md gives them.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <random>
#include <regex>
#include <unistd.h>

#include "TestPaths.h"
#include "wudel/cli/Command.h"
#include "wudel/compare/ErrorTables.h"
#include "wudel/mc/McReport.h"
#include "wudel/report/Plots.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

std::string freshDir(const std::string& tag) { return test::freshDir("plots-" + tag); }

// What `wudel compare` writes, through its own writer: alpha_power errors spread over both edges
// and the three regions; no shockley point, so hist_shockley.csv is a header alone.
void writeHistograms(const std::string& out) {
  std::vector<ErrorPoint> points;
  std::mt19937 rng(7);
  std::normal_distribution<double> err(0.1, 0.3);
  for (std::string edge : {"fall", "rise"})
    for (std::string region : {"sub", "near", "super"})
      for (int i = 0; i < 40; ++i) {
        ErrorPoint p;
        p.edge = edge;
        p.region = region;
        p.model = "alpha_power";
        p.measured = 1e-9;
        p.predicted = p.measured * (1 + err(rng));
        points.push_back(p);
      }
  makeDirs(out + "/errors");
  writeFileAtomic(out + "/errors/hist_alpha_power.csv", histogramCsv(points, "alpha_power"));
  writeFileAtomic(out + "/errors/hist_shockley.csv", histogramCsv(points, "shockley"));
  // The delay against VDD: chain inv_1, both edges, two models over five VDDs, one calibrated at
  // 1.8 V, one without a value at 0.3 V, and a perturbed twin that gets no figure of its own.
  std::vector<ErrorPoint> chain;
  for (std::string tag : {"", "vdd+50mV"})
    for (std::string edge : {"fall", "rise"})
      for (std::string model : {"oracle", "shockley"})
        for (double v : {1.8, 1.2, 0.8, 0.45, 0.3}) {
          ErrorPoint p;
          p.chain = "inv_1";
          p.tag = tag;
          p.edge = edge;
          p.vdd = v;
          p.region = v > 0.9 ? "super" : v > 0.7 ? "near" : "sub";
          p.model = model;
          p.measured = 1e-11 * std::exp(10 * (1.8 - v));
          p.calibration = v == 1.8;
          if (!(model == "shockley" && v < 0.4)) p.predicted = p.measured * (v == 1.8 ? 1.0 : 1.2);
          chain.push_back(p);
        }
  writeFileAtomic(out + "/errors/points.csv", pointsCsv(chain));
}

// What `wudel mc` writes, through its own writer: inv_1 at two VDDs, a 3 x 3 grid, 100 lognormal samples.
void writeMcSamples(const std::string& out) {
  std::mt19937 rng(11);
  makeDirs(out + "/mc/samples");
  for (double vdd : {1.8, 0.3}) {
    McCellRun run;
    run.cell = "sky130_fd_sc_hd__inv_1";
    run.corner = Corner{"tt", 25, vdd};
    Arc a;
    a.cell = run.cell;
    a.relatedPin = "A";
    a.pin = "Y";
    a.timingSense = "negative_unate";
    run.arcs = {a};
    run.grid = McGrid{{0.01, 0.1, 1.5}, {0.0005, 0.01, 0.18}};
    double median = vdd > 1 ? 30e-12 : 2e-6, sigma = vdd > 1 ? 0.05 : 0.8;
    std::lognormal_distribution<double> d(std::log(median), sigma);
    for (int k = 0; k < 100; ++k) {
      run.seeds.push_back(k + 1);
      std::vector<PointResult> pts(run.grid.points());
      for (auto& p : pts) {
        p.ok = true;
        p.values = {{"cell_rise", d(rng)}, {"cell_fall", 0.7 * d(rng)}, {"rise_transition", d(rng)},
                    {"fall_transition", d(rng)}};
      }
      run.samples.push_back(pts);
    }
    writeFileAtomic(out + "/mc/samples/" + run.corner.name() + "__inv_1.csv", samplesCsv(run, 1e-9));
  }
}

// energy/energy.csv as `wudel energy` writes it (src/wudel/energy/EnergyCommand.cpp); the last row flagged.
void writeEnergy(const std::string& out, bool everyRowFlagged = false) {
  std::string csv =
      "cell,process,temp_c,vdd,load_ff,slew_ns,delay_ns,internal_fj,switching_fj,energy_per_transition_fj,"
      "leakage_nw,cycle_ns,energy_per_op_fj,edp_fj_ns,flag\n";
  char row[400];
  for (double v : {1.8, 1.4, 1.0, 0.8, 0.6, 0.5, 0.4, 0.35, 0.3}) {
    double delay = 0.03 * std::exp((1.8 - v) * 6), edge = 8 * v * v, leak = 0.02 * v;
    double cycle = 20 * delay, eop = 0.1 * edge + leak * cycle * 1e-3;
    if (everyRowFlagged)
      std::snprintf(row, sizeof row, "inv_1,tt,25,%g,,,,,,,,,,,below the functional floor\n", v);
    else
      std::snprintf(row, sizeof row, "inv_1,tt,25,%g,9,%g,%g,%g,%g,%g,%g,%g,%g,%g,\n", v, delay, delay, edge / 3,
                    edge / 2, edge, leak, cycle, eop, eop * delay);
    csv += row;
  }
  csv += "inv_1,tt,25,0.25,,,,,,,,,,,no library (below the functional floor or char not run)\n";
  makeDirs(out + "/energy");
  writeFileAtomic(out + "/energy/energy.csv", csv);
}

// The files every main job writes: without them the report step fails (it names the first missing).
void writeRunFiles(const std::string& out) {
  const std::pair<const char*, const char*> files[] = {
      {"device/params.csv", "device,process,temp_c,w_um\nnfet_01v8,tt,25,0.65\n"},
      {"device/fits.csv", "device,model,region,median_rel_err,worst_rel_err\nnfet_01v8,square,super,0.1,0.2\n"},
      {"logic/functions.csv", "cell,pin,function\ninv_1,Y,!A\n"},
      {"char/tables.csv", "cell,corner,related_pin,pin,table,slew_ns,load_pf,flag\n"},
      {"char/floor.csv", "cell,process,temp,floor_vdd,worst_vector,flag\n"},
      {"verify/summary.csv", "name,figure,bound,comparison,pass\n"}};
  for (auto& [f, text] : files) {
    makeDirs((fs::path(out) / f).parent_path().string());
    writeFileAtomic(out + "/" + f, text);
  }
}

const Command& reportCommand() {
  for (auto& c : commands())
    if (c.name == "report") return c;
  throw Error("no report subcommand registered");
}

int runReport(const std::string& out) {
  RunContext ctx;
  ctx.config.sourcePath = "plots_test";
  ctx.outDir = out;
  return reportCommand().run(ctx);
}

// A real PNG of some substance: the signature, and more bytes than an empty canvas takes.
void expectPng(const std::string& path) {
  ASSERT_TRUE(fs::exists(path)) << path;
  std::ifstream f(path, std::ios::binary);
  char magic[8] = {};
  f.read(magic, 8);
  EXPECT_EQ(std::string(magic, 8), std::string("\x89PNG\r\n\x1a\n", 8)) << path;
  EXPECT_GT(fs::file_size(path), 20000u) << path;
}

std::vector<std::string> markdownLinks(const std::string& md) {
  std::vector<std::string> links;
  std::regex link(R"(\]\(([^)]+)\))");
  for (std::sregex_iterator i(md.begin(), md.end(), link), end; i != end; ++i) links.push_back((*i)[1]);
  return links;
}

}  // namespace

TEST(Plots, ReportDrawsEachPlotAndLinksOnlyFilesThatExist) {
  std::string out = freshDir("all");
  writeHistograms(out);
  writeMcSamples(out);
  writeEnergy(out);
  // A PNG left from an earlier run whose CSV now has no rows must not be linked.
  writeFileAtomic(out + "/errors/hist_shockley.png", "stale");
  writeRunFiles(out);

  ASSERT_EQ(runReport(out), 0);
  expectPng(out + "/errors/hist_alpha_power.png");
  expectPng(out + "/errors/delay_vdd_inv_1_fall.png");
  expectPng(out + "/errors/delay_vdd_inv_1_rise.png");
  EXPECT_FALSE(fs::exists(out + "/errors/delay_vdd_inv_1_vdd+50mV_fall.png"));
  expectPng(out + "/mc/delay_distributions.png");
  expectPng(out + "/energy/energy.png");
  EXPECT_FALSE(fs::exists(out + "/errors/hist_shockley.png"));

  std::string md = readFile(out + "/report.md");
  auto links = markdownLinks(md);
  for (auto& l : links) {
    EXPECT_FALSE(fs::path(l).is_absolute()) << l;
    EXPECT_TRUE(fs::exists(out + "/" + l)) << "report.md links " << l << ", which does not exist";
  }
  for (std::string png : {"errors/hist_alpha_power.png", "errors/delay_vdd_inv_1_fall.png", "errors/delay_vdd_inv_1_rise.png",
                          "mc/delay_distributions.png", "energy/energy.png"})
    EXPECT_NE(std::find(links.begin(), links.end(), png), links.end()) << png << " not linked:\n" << md;
  EXPECT_NE(md.find("No plot of errors/hist_shockley.csv: it has no rows.\n"), std::string::npos) << md;
  fs::remove_all(out);
}

TEST(Plots, InputsWithNoRowsRunNoScriptAndSaySoInOneLine) {
  std::string out = freshDir("empty");
  makeDirs(out + "/mc/samples");
  writeFileAtomic(out + "/mc/samples/tt_025C_0v30__sky130_fd_sc_hd__inv_1.csv",
                  "corner,cell,related_pin,pin,slew_ns,load_pf,seed,quantity,value_ns\n");
  writeEnergy(out, true);

  auto plots = plannedPlots(out);
  ASSERT_EQ(plots.size(), 2u);
  EXPECT_NO_THROW(drawPlots(out, plots));
  EXPECT_FALSE(fs::exists(out + "/work/plots"));  // no script ran
  EXPECT_EQ(plotMarkdown(out, plots, PlotKind::McDistributions), "\nNo plot of mc/samples/: it has no rows.\n");
  EXPECT_EQ(plotMarkdown(out, plots, PlotKind::EnergyVsVdd), "\nNo plot of energy/energy.csv: it has no measured rows.\n");
  EXPECT_EQ(plotMarkdown(out, plots, PlotKind::ErrorHistogram), "");  // compare did not run: nothing to say
  fs::remove_all(out);
}

TEST(Plots, AFailingScriptFailsTheStepWithOneLineNamingIt) {
  std::string out = freshDir("bad");
  makeDirs(out + "/errors");
  writeFileAtomic(out + "/errors/hist_alpha_power.csv",
                  "model,edge,region,rel_error_lo,rel_error_hi,count\nalpha_power,fall,sub,-1,-0.9,many\n");
  writeEnergy(out);
  writeRunFiles(out);  // the step's failure below is the plot's alone

  auto plots = plannedPlots(out);
  try {
    drawPlots(out, plots);
    FAIL() << "a malformed hist CSV was drawn";
  } catch (const Error& e) {
    std::string what = e.what();
    EXPECT_EQ(what.find('\n'), std::string::npos) << what;
    EXPECT_EQ(what.rfind("scripts/plot_hist.py failed (exit 1): plot_hist: ", 0), 0u) << what;
    EXPECT_NE(what.find("hist_alpha_power.csv"), std::string::npos) << what;
    EXPECT_NE(what.find("'many'"), std::string::npos) << what;
  }
  // The other scripts still ran; the failed plot says why in report.md instead of a link.
  expectPng(out + "/energy/energy.png");
  std::string hist = plotMarkdown(out, plots, PlotKind::ErrorHistogram);
  EXPECT_NE(hist.find("No plot of errors/hist_alpha_power.csv: scripts/plot_hist.py failed"), std::string::npos) << hist;
  EXPECT_EQ(hist.find("]("), std::string::npos) << hist;

  // The report step writes report.md and then fails.
  EXPECT_EQ(runReport(out), 1);
  EXPECT_TRUE(fs::exists(out + "/report.md"));
  fs::remove_all(out);
}

// A garbled delay in errors/points.csv fails the delay-against-VDD figure with one line naming the
// file and the value, and its figures say why instead of linking a PNG.
TEST(Plots, AGarbledPointFailsTheDelayFigureNamingIt) {
  std::string out = freshDir("bad-points");
  makeDirs(out + "/errors");
  writeFileAtomic(out + "/errors/points.csv",
                  "chain,cell,arc,corner,perturbation,vdd,edge,region,measured_s,model,reference_vdd,calibration,"
                  "predicted_s,rel_error,abs_log_error,reason\n"
                  "inv_1,sky130_fd_sc_hd__inv_1,A->Y,tt_025C_1v80,,1.8,fall,super,2e-11,oracle,1.8,true,2e-11,0,0,\n"
                  "inv_1,sky130_fd_sc_hd__inv_1,A->Y,tt_025C_0v30,,0.3,fall,sub,fast,oracle,1.8,false,1e-6,,,\n");
  auto plots = plannedPlots(out);
  ASSERT_EQ(plots.size(), 1u);
  EXPECT_EQ(plots[0].png, "errors/delay_vdd_inv_1_fall.png");
  try {
    drawPlots(out, plots);
    FAIL() << "a garbled points.csv was drawn";
  } catch (const Error& e) {
    std::string what = e.what();
    EXPECT_EQ(what.find('\n'), std::string::npos) << what;
    EXPECT_EQ(what.rfind("scripts/plot_delay_vdd.py failed (exit 1): plot_delay_vdd: ", 0), 0u) << what;
    EXPECT_NE(what.find("'fast'"), std::string::npos) << what;
  }
  EXPECT_FALSE(fs::exists(out + "/errors/delay_vdd_inv_1_fall.png"));
  std::string md = plotMarkdown(out, plots, PlotKind::DelayVsVdd);
  EXPECT_NE(md.find("No plot of errors/points.csv: scripts/plot_delay_vdd.py failed"), std::string::npos) << md;
  fs::remove_all(out);
}
