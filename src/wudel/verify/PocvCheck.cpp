#include "wudel/verify/PocvCheck.h"
#include "wudel/char/ArcCircuit.h"

#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/mc/McDeck.h"
#include "wudel/spice/CellInstance.h"
#include "wudel/spice/StepControl.h"
#include "wudel/util/Error.h"
#include "wudel/util/SourceDir.h"
#include "wudel/verify/ToolProcess.h"
#include "wudel/config/Spec.h"
#include "wudel/verify/ToolChecks.h"

namespace wudel {

namespace {

std::string num(double v) { return deckNumber(v); }

double normalCdf(double z) { return 0.5 * std::erfc(-z / std::sqrt(2.0)); }

// The transistor-level twin of sta/inv_chain5.v.
std::string chainInstances(const CellNetlist& nl) {
  const Subckt& inv = nl.cell("sky130_fd_sc_hd__inv_1");
  const char* nets[] = {"a", "n1", "n2", "n3", "n4", "y"};
  std::ostringstream s;
  for (int i = 0; i < 5; ++i)
    s << cellInstance(inv, "u" + std::to_string(i + 1), {{"A", nets[i]}, {"Y", nets[i + 1]}}) << "\n";
  return s.str();
}

}  // namespace

const std::vector<double>& pocvQuantileZ() {
  return spec().sta.pocvQuantilesZ;
}

StaPocvTiming parseStaPocv(const std::string& output, const std::vector<double>& z, const std::string& expect, bool moments) {
  StaPocvTiming t;
  bool seen[2] = {false, false};
  for (auto* p : {&t.rise, &t.fall}) p->quantileNs.assign(z.size(), NAN), p->z = z;
  std::istringstream in(output);
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("@@ ", 0) != 0) continue;
    std::istringstream ls(line.substr(3));
    std::string edge, what;
    if (!(ls >> edge >> what) || (edge != "rise" && edge != "fall")) continue;
    StaPocvPath& p = edge == "rise" ? t.rise : t.fall;
    seen[edge == "rise" ? 0 : 1] = true;
    double a = NAN, b = NAN;
    if (what == "stages" && ls >> a) p.stages = static_cast<int>(a);
    else if (what == "nominal" && ls >> a) p.nominalNs = a;
    else if (what == "mean" && ls >> a) p.meanNs = a;
    else if (what == "sigma" && ls >> a) p.sigmaNs = a;
    else if (what == "quantile" && ls >> a >> b)
      for (size_t i = 0; i < z.size(); ++i)
        if (std::fabs(z[i] - a) < 1e-6) p.quantileNs[i] = b;
  }
  if (auto problem = pathTypeProblem(output, expect); !problem.empty()) throw Error(problem);
  for (int e = 0; e < 2; ++e) {
    const StaPocvPath& p = e == 0 ? t.rise : t.fall;
    if (!seen[e] || (moments && (p.stages == 0 || !(p.sigmaNs > 0))))
      throw Error("OpenSTA reported no POCV path for a " + std::string(e ? "fall" : "rise"));
    for (double q : p.quantileNs)
      if (std::isnan(q)) throw Error("OpenSTA reported no arrival for a requested sta_pocv_quantile");
  }
  return t;
}

namespace {
std::string runPocvTcl(const std::string& lib, double slewNs, double loadPf, const std::string& pathDelay,
                       const std::string& mode, int* exitCode) {
  std::string zs;
  for (double z : pocvQuantileZ()) zs += (zs.empty() ? "" : " ") + num(z);
  auto r = runTool({"sta", "-no_init", "-no_splash", "-exit", sourceDir() + "/sta/pocv_path.tcl"},
                   (std::filesystem::temp_directory_path() / ("wudel-pocv-" + std::to_string(::getpid()))).string(),
                   {{"WUDEL_LIB", std::filesystem::absolute(lib).string()}, {"WUDEL_SLEW", num(slewNs)},
                    {"WUDEL_LOAD", num(loadPf)}, {"WUDEL_QUANTILES", zs}, {"WUDEL_PATH_DELAY", pathDelay},
                    {"WUDEL_POCV_MODE", mode}, {"TMPDIR", "/tmp"}});
  *exitCode = r.exitCode;
  return r.output;
}
StaPocvTiming parsed(const std::string& lib, const std::string& out, int exitCode, const std::string& expect, bool moments) {
  try {
    if (exitCode != 0) throw Error("exit status " + std::to_string(exitCode));
    return parseStaPocv(out, pocvQuantileZ(), expect, moments);
  } catch (const Error& e) {
    std::string o = out;
    for (auto& ch : o) if (ch == '\n') ch = ' ';
    throw Error(std::string(e.what()) + " with " + lib + ": " + o.substr(0, 300));
  }
}
}  // namespace

StaPocvTiming staPocvTiming(const std::string& lib, double slewNs, double loadPf, const std::string& pathDelay,
                            const std::string& mode) {
  int code = 0;
  auto out = runPocvTcl(lib, slewNs, loadPf, pathDelay, mode, &code);
  return parsed(lib, out, code, spec().sta.pathDelay, mode == "skew_normal");
}

StaPocvTiming staPocvEarly(const std::string& lib, double slewNs, double loadPf, const std::string& mode) {
  int code = 0;
  auto out = runPocvTcl(lib, slewNs, loadPf, "min", mode, &code);
  return parsed(lib, out, code, "min", mode == "skew_normal");
}

std::vector<PocvFigure> comparePocvEarly(std::vector<double> x, const StaPocvPath& early) {
  if (x.size() < 3) throw Error("the statistical path check needs at least 3 measured samples");
  std::sort(x.begin(), x.end());
  std::vector<PocvFigure> out;
  for (size_t i = 0; i < early.z.size(); ++i) {
    double p = normalCdf(-early.z[i]);
    out.push_back({"early_quantile", p, early.z[i], quantile(x, p), early.quantileNs.at(i), quantileInterval(x, p)});
  }
  return out;
}

std::vector<PocvFigure> comparePocv(std::vector<double> x, double spiceNominalNs, const StaPocvPath& sta) {
  if (x.size() < 3) throw Error("the statistical path check needs at least 3 measured samples");
  std::sort(x.begin(), x.end());
  Moments m = moments(x);
  std::vector<PocvFigure> out;
  out.push_back({"nominal", 0, 0, spiceNominalNs, sta.nominalNs, {}});
  out.push_back({"mean", 0, 0, m.mean, sta.meanNs, {}});
  out.push_back({"sigma", 0, 0, m.stdDev, sta.sigmaNs, {}});
  for (size_t i = 0; i < sta.z.size(); ++i) {
    double p = normalCdf(sta.z[i]);
    out.push_back({"quantile", p, sta.z[i], quantile(x, p), sta.quantileNs.at(i), quantileInterval(x, p)});
  }
  return out;
}

std::vector<DeckJob> pocvChainJobs(const Kit& kit, const CellNetlist& nl, const LibertyHeader& h, const Corner& c,
                                   double slewNs, double loadPf, double halfGuessS, const std::vector<long>& seeds,
                                   const std::string& section) {
  auto deck = DeckTemplate::load("mc_chain.sp");
  std::string inst = chainInstances(nl);
  if (h.inputThresholdPctRise != h.outputThresholdPctRise || h.inputThresholdPctRise != h.inputThresholdPctFall ||
      h.outputThresholdPctRise != h.outputThresholdPctFall || h.slewLowerPctRise != h.slewLowerPctFall ||
      h.slewUpperPctRise != h.slewUpperPctFall)
    throw Error("mc_chain.sp assumes one delay threshold and one pair of slew thresholds for all edges");
  double v = c.vdd;
  std::vector<DeckJob> jobs;
  for (long seed : seeds) {
    DeckJob j;
    j.label = "pocv chain " + c.name() + " " + section + " seed " + std::to_string(seed);
    j.deck = deck;
    j.vars = {{"COMBINED_LIB", kit.combinedLib()}, {"SECTION", section}, {"CELL_NETLIST", kit.cellNetlist()},
              {"TEMP", num(c.tempC)}, {"SEED", std::to_string(seed)}, {"VDD", num(v)},
              {"STEP_CONTROL", stepControlOptions(v)},
              {"RAMP", num(fullSwingRampSeconds(slewNs, h))}, {"HALF_GUESS", num(halfGuessS)},
              {"INSTANCES", inst}, {"LOAD", num(loadPf * h.capScale)},
              {"VMID", num(v * h.inputThresholdPctRise / 100)},
              {"SLEW_LO", num(v * h.slewLowerPctRise / 100)}, {"SLEW_HI", num(v * h.slewUpperPctRise / 100)}};
    j.points = 1;
    j.measures = {"tpd_rise", "tpd_fall"};
    // A sample that does not settle in 8 doublings will not on a tighter rung either.
    j.maxAttempts = 2;
    jobs.push_back(std::move(j));
  }
  return jobs;
}

PocvChainRun runPocvChain(Engine& engine, const Kit& kit, const CellNetlist& nl, const LibertyHeader& h,
                          const Corner& c, double slewNs, double loadPf, double halfGuessS, int samples, long seed0) {
  auto t0 = std::chrono::steady_clock::now();
  PocvChainRun run;
  run.corner = c;
  run.slewNs = slewNs;
  run.loadPf = loadPf;
  for (int i = 0; i < samples; ++i) run.seeds.push_back(seed0 + i);
  auto jobs = pocvChainJobs(kit, nl, h, c, slewNs, loadPf, halfGuessS, {seed0}, c.process);
  auto mc = pocvChainJobs(kit, nl, h, c, slewNs, loadPf, halfGuessS, run.seeds, c.process + "_mm");
  jobs.insert(jobs.end(), mc.begin(), mc.end());
  auto results = engine.runAll(jobs, "pocv chain " + c.name());
  run.nominal = results.at(0).points.at(0);
  for (size_t i = 0; i < results.size(); ++i) {
    run.cpuSeconds += results[i].cpuSeconds;
    if (i) run.samples.push_back(results[i].points.at(0));
  }
  run.wallSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return run;
}

}  // namespace wudel
