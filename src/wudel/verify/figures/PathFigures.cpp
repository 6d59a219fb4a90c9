#include "wudel/verify/figures/PathFigures.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <regex>

#include "wudel/config/Spec.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/report/CsvTable.h"
#include "wudel/spice/CellInstance.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/Engine.h"
#include "wudel/spice/StepControl.h"
#include "wudel/util/Error.h"
#include "wudel/verify/GateRows.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/independent/LibraryCell.h"

namespace wudel::figures {

namespace {

const std::string kPrefix = "sky130_fd_sc_hd__";

std::string num(double v) { return deckNumber(v); }

double number(const CsvTable& t, size_t r, const std::string& col, const std::string& path) {
  if (t.column(col) < 0) throw Error(path + ": no column " + col);
  const std::string s = t.at(r, col);
  size_t used = 0;
  double v = 0;
  try {
    v = std::stod(s, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (s.empty() || used != s.size() || !std::isfinite(v))
    throw Error(path + " row " + std::to_string(r + 2) + ": " + col + " \"" + s + "\" is not a number");
  return v;
}

std::string instance(const Subckt& cell, const std::string& name, std::map<std::string, std::string> nets) {
  nets["VPWR"] = nets["VPB"] = "vpwr";
  nets["VGND"] = nets["VNB"] = "0";
  return cellInstance(cell, name, nets);
}

std::string rowName(const std::string& corner, const std::string& path, int fanout) {
  return corner + "_paths_" + path + "_fo" + std::to_string(fanout);
}

}  // namespace

bool FigurePath::inverts() const {
  bool inv = false;
  for (auto& s : stages) inv ^= (s.cell != "buf_8");
  return inv;
}

std::vector<FigurePath> figurePaths() {
  FigurePath chain{"chain",
                   {{"inv_1", "A", "Y", {}},
                    {"nand3_2", "A", "Y", {{"B", true}, {"C", true}}},
                    {"nor4_1", "A", "Y", {{"B", false}, {"C", false}, {"D", false}}},
                    {"buf_8", "A", "X", {}}},
                   spec().sta.chainOutputLoadPf * 1e-12, false};
  FigurePath inv5{"inv5", {}, 0, true};
  for (int k = 0; k < 5; ++k) inv5.stages.push_back({"inv_1", "A", "Y", {}});
  return {chain, inv5};
}

std::vector<PathFigure> readPathFigures(const std::string& path) {
  if (!std::filesystem::exists(path)) throw Error("no " + path + ": the path gates did not run");
  auto t = readCsv(path);
  if (t.header.empty()) throw Error(path + " is empty");
  for (const char* c : {"corner", "path", "fanout", "edge", "slew_ns", "sta_ns", "spice_ns"})
    if (t.column(c) < 0) throw Error(path + ": no column " + c);
  std::vector<PathFigure> out;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    PathFigure f;
    f.corner = t.at(r, "corner");
    f.path = t.at(r, "path");
    f.edge = t.at(r, "edge");
    f.fanout = static_cast<int>(number(t, r, "fanout", path));
    f.slewS = number(t, r, "slew_ns", path) * 1e-9;
    f.measured = !t.at(r, "spice_ns").empty() && !t.at(r, "sta_ns").empty();
    if (f.measured) {
      f.staS = number(t, r, "sta_ns", path) * 1e-9;
      f.spiceS = number(t, r, "spice_ns", path) * 1e-9;
    }
    out.push_back(f);
  }
  return out;
}

FigureJudgement judgePathFigures(const std::string& corner, const std::vector<PathFigure>& reported,
                                 const std::vector<PathRun>& runs, const std::map<std::string, double>& summaryFigures) {
  FigureJudgement j;
  const double bound = spec().independent.pathDelayRelError;
  for (auto& run : runs) {
    const std::string base = "independent_figure_" + rowName(corner, run.path, run.fanout) + "_";
    const PathFigure *rise = nullptr, *fall = nullptr;
    for (auto& f : reported)
      if (f.corner == corner && f.path == run.path && f.fanout == run.fanout) (f.edge == "rise" ? rise : f.edge == "fall" ? fall : rise) = &f;
    if (!rise || !fall || !rise->measured || !fall->measured) {
      j.rows.push_back(countRow(base + "no_figure", 1));
      continue;
    }
    if (!run.measured) {
      j.rows.push_back(countRow(base + "not_measured", 1));
      continue;
    }
    double worst = 0, worstSta = 0;
    for (auto [f, r] : {std::make_pair(rise, run.riseS), std::make_pair(fall, run.fallS)}) {
      double e = std::fabs(f->spiceS - r) / r;
      worst = std::max(worst, e);
      worstSta = std::max(worstSta, std::fabs(f->staS - r) / r);
      char buf[400];
      std::snprintf(buf, sizeof buf, "path_spice_delay,%s,%s_fo%d,%s,%.8g,%.8g,%.6g\n", corner.c_str(), run.path.c_str(), run.fanout,
                    f->edge.c_str(), f->spiceS, r, e);
      j.csv += buf;
    }
    j.rows.push_back({base + "spice_delay_worst_abs_rel_error", worst, bound, worst <= bound});
    const std::string gate = "paths_" + corner + "_" + run.path + "_fo" + std::to_string(run.fanout) + "_worst_abs_rel_error";
    auto it = summaryFigures.find(gate);
    if (it == summaryFigures.end() || !std::isfinite(it->second)) {
      j.rows.push_back(countRow(base + "error_figure_missing", 1));
      continue;
    }
    double diff = std::fabs(it->second - worstSta);
    j.rows.push_back({base + "error_figure_difference", diff, bound, diff <= bound});
    char buf[400];
    std::snprintf(buf, sizeof buf, "path_error_figure,%s,%s_fo%d,worst,%.8g,%.8g,%.6g\n", corner.c_str(), run.path.c_str(), run.fanout,
                  it->second, worstSta, diff);
    j.csv += buf;
  }
  return j;
}

FigureJudgement verifyPathFigures(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary) {
  FigureJudgement all;
  std::vector<PathFigure> reported;
  std::map<std::string, double> summaryFigures;
  try {
    reported = readPathFigures(ctx.outDir + "/verify/paths.csv");
    for (auto& r : readSummary(summary)) summaryFigures[r.name] = r.figure;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "verify: path figures not judged: %s\n", e.what());
    for (auto& c : corners)
      for (auto& p : figurePaths())
        for (int f : {1, 2, 4}) all.rows.push_back(countRow("independent_figure_" + rowName(c.name(), p.name, f) + "_no_figure", 1));
    return all;
  }
  auto nl = CellNetlist::readFile(ctx.kit->cellNetlist());
  const auto paths = figurePaths();
  const std::vector<int> fanouts = {1, 2, 4};
  struct Pending {
    Corner corner;
    std::vector<PathRun> runs;
    std::string problem;
  };
  std::vector<Pending> pending;
  std::vector<DeckJob> jobs;
  std::vector<size_t> jobOf;
  for (auto& c : corners) {
    Pending p;
    p.corner = c;
    for (auto& path : paths)
      for (int f : fanouts) p.runs.push_back({path.name, f, false, "", 0, 0});
    try {
      // The input slew the path gates state for the corner (the same for every row).
      double slew = 0, scale = 0;
      for (auto& r : reported)
        if (r.corner == c.name()) {
          slew = r.slewS;
          if (r.measured) scale = std::max({scale, r.staS, r.spiceS});
        }
      if (!(slew > 0)) throw Error("verify/paths.csv has no row at " + c.name());
      auto lib = independent::readLibraryCell(ctx.outDir + "/lib/" + c.name() + ".lib", kPrefix + "inv_1");
      auto wave = [&](bool rises) -> const independent::DriverWaveform& {
        auto it = lib.waveforms.find(rises ? lib.riseWaveform : lib.fallWaveform);
        if (it == lib.waveforms.end()) throw Error(lib.name + " declares no driver waveform on A");
        return it->second;
      };
      const auto rise = independent::declaredEdge(wave(true), slew, lib);
      const auto fall = independent::declaredEdge(wave(false), slew, lib);
      const double vdd = lib.vdd;
      const double te = std::max(rise.back().first, fall.back().first);
      // A half holds the edge twice and ten times the slowest delay either side reports.
      const double lead = 0.05 * te, half = 2 * te + 10 * scale;
      const double tRise = lead, tFall = lead + half, tEnd = lead + 2 * half;
      std::string pwl = "0 0";
      for (auto& [t, s] : rise) pwl += " " + num(tRise + t) + " " + num(vdd * s);
      for (auto& [t, s] : fall) pwl += " " + num(tFall + t) + " " + num(vdd * (1 - s));
      std::string circuit, measures;
      const double vin = vdd * lib.inputThreshold, vout = vdd * lib.outputThreshold;
      int k = 0;
      for (auto& path : paths)
        for (int f : fanouts) {
          const std::string pk = path.name + std::to_string(f);
          circuit += "* " + path.name + " at fanout " + std::to_string(f) + "\n";
          std::string in = "pa";
          for (size_t s = 0; s < path.stages.size(); ++s) {
            const auto& st = path.stages[s];
            const bool last = s + 1 == path.stages.size();
            const std::string out = last ? pk + "_y" : pk + "_n" + std::to_string(s + 1);
            std::map<std::string, std::string> nets = {{st.input, in}, {st.output, out}};
            for (auto& [pin, v] : st.held) nets[pin] = v ? "vhi" : "0";
            circuit += instance(nl.cell(kPrefix + st.cell), pk + "_u" + std::to_string(s + 1), nets) + "\n";
            const int extra = last ? (path.yDrivesFanout ? f : 0) : f - 1;
            for (int j = 1; j <= extra; ++j)
              circuit += instance(nl.cell(kPrefix + "inv_1"), pk + "_l" + std::to_string(s + 1) + "_" + std::to_string(j),
                                  {{"A", out}, {"Y", out + "_m" + std::to_string(j)}}) + "\n";
            in = out;
          }
          if (path.loadF > 0) circuit += "C" + pk + " " + pk + "_y 0 " + num(path.loadF) + "\n";
          const std::string y = "v(" + pk + "_y)";
          const std::string up = path.inverts() ? "fall" : "rise", down = path.inverts() ? "rise" : "fall";
          measures += "meas tran r" + pk + " trig v(pa) val=" + num(vin) + " rise=1 targ " + y + " val=" + num(vout) + " " + up + "=LAST\n";
          measures += "meas tran f" + pk + " trig v(pa) val=" + num(vin) + " fall=1 targ " + y + " val=" + num(vout) + " " + down + "=LAST\n";
          measures += "meas tran a" + pk + " find " + y + " at=" + num(tFall) + "\n";
          measures += "meas tran b" + pk + " find " + y + " at=" + num(tEnd) + "\n";
          const std::string pt = std::to_string(k++);
          measures += "echo \"@@ " + pt + " rise $&r" + pk + "\"\necho \"@@ " + pt + " fall $&f" + pk + "\"\n";
          measures += "echo \"@@ " + pt + " y1 $&a" + pk + "\"\necho \"@@ " + pt + " y2 $&b" + pk + "\"\n";
        }
      // Time steps as the energy figures' deck: trtol 1, the NLDM decks' abstol and chgtol.
      const std::string step = std::regex_replace(stepControlOptions(vdd), std::regex("trtol=[^ ]+"), "trtol=1");
      DeckVars v = {{"COMBINED_LIB", ctx.kit->combinedLib()}, {"PROCESS", c.process}, {"CELL_NETLIST", ctx.kit->cellNetlist()},
                    {"TEMP", num(c.tempC)}, {"VDD", num(vdd)}, {"STEP_CONTROL", step}, {"TRTOL", "1"},
                    {"T_RISE", num(tRise)}, {"T_FALL", num(tFall)}, {"T_END", num(tEnd)}, {"INPUT_PWL", pwl},
                    {"PATHS", circuit}, {"MEASURES", measures}, {"OPTIONS", "{{OPTIONS}}"},
                    {"MAX_TIMEPOINTS", "{{MAX_TIMEPOINTS}}"}, {"MAXSTEP_DIVISOR", "{{MAXSTEP_DIVISOR}}"}};
      DeckJob job;
      job.label = "figures paths " + c.name();
      job.deck = DeckTemplate::fromText(DeckTemplate::load("verify/path_figure.sp").render(v), "verify/path_figure.sp");
      job.points = k;
      job.measures = {"rise", "fall", "y1", "y2"};
      jobs.push_back(job);
      jobOf.push_back(pending.size());
    } catch (const std::exception& e) {
      p.problem = e.what();
      std::fprintf(stderr, "verify: path figures at %s: %s\n", c.name().c_str(), e.what());
    }
    pending.push_back(p);
  }
  auto done = jobs.empty() ? std::vector<DeckResult>{} : ctx.engine->runAll(jobs, "figures paths");
  for (size_t j = 0; j < done.size(); ++j) {
    auto& p = pending[jobOf[j]];
    const double vdd = p.corner.vdd;
    for (size_t k = 0; k < p.runs.size(); ++k) {
      auto& run = p.runs[k];
      if (k >= done[j].points.size() || !done[j].points[k].ok) {
        run.flag = k < done[j].points.size() ? done[j].points[k].reason : "no result";
        continue;
      }
      auto& v = done[j].points[k].values;
      bool inverts = false;
      for (auto& path : paths)
        if (path.name == run.path) inverts = path.inverts();
      // Settled: y ends each half within 1 % of VDD of the rail it was driven to.
      const double y1 = inverts ? 0 : vdd, y2 = inverts ? vdd : 0;
      if (std::fabs(v.at("y1") - y1) > 0.01 * vdd || std::fabs(v.at("y2") - y2) > 0.01 * vdd) {
        run.flag = "the output did not settle in a half of the cycle";
        continue;
      }
      run.riseS = v.at("rise");
      run.fallS = v.at("fall");
      run.measured = true;
    }
  }
  for (auto& p : pending) {
    auto j = judgePathFigures(p.corner.name(), reported, p.runs, summaryFigures);
    all.rows.insert(all.rows.end(), j.rows.begin(), j.rows.end());
    all.csv += j.csv;
  }
  return all;
}

}  // namespace wudel::figures
