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

std::string instance(const Subckt& cell, const std::string& name, std::map<std::string, std::string> nets) {
  nets["VPWR"] = nets["VPB"] = "vpwr";
  nets["VGND"] = nets["VNB"] = "0";
  return cellInstance(cell, name, nets);
}

std::string rowName(const std::string& corner, const std::string& path, int fanout) {
  return path == "path4" ? corner + "_path4" : corner + "_paths_" + path + "_fo" + std::to_string(fanout);
}

}  // namespace

bool FigurePath::inverts() const {
  bool inv = false;
  for (auto& s : stages) inv ^= s.inverts;
  return inv;
}

std::vector<FigurePath> figurePaths() {
  FigurePath chain{"chain",
                   {{"inv_1", "A", "Y", {}, true},
                    {"nand3_2", "A", "Y", {{"B", true}, {"C", true}}, true},
                    {"nor4_1", "A", "Y", {{"B", false}, {"C", false}, {"D", false}}, true},
                    {"buf_8", "A", "X", {}, false}},
                   spec().sta.chainOutputLoadPf * 1e-12, false, -1, {1, 2, 4}};
  FigurePath inv5{"inv5", {}, 0, true, -1, {1, 2, 4}};
  for (int k = 0; k < 5; ++k) inv5.stages.push_back({"inv_1", "A", "Y", {}, true});
  FigurePath path4{"path4",
                   {{"nand3_2", "A", "Y", {{"B", true}, {"C", true}}, true},
                    {"xor2_1", "A", "X", {{"B", false}}, false},
                    {"a21oi_2", "A1", "Y", {{"A2", true}, {"B1", false}}, true},
                    {"buf_8", "A", "X", {}, false}},
                   0, false, 2, {0}};
  return {chain, inv5, path4};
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
    f.fanout = static_cast<int>(t.number(r, "fanout", path));
    f.slewS = t.number(r, "slew_ns", path) * 1e-9;
    f.measured = !t.at(r, "spice_ns").empty() && !t.at(r, "sta_ns").empty();
    if (f.measured) {
      f.staS = t.number(r, "sta_ns", path) * 1e-9;
      f.spiceS = t.number(r, "spice_ns", path) * 1e-9;
    }
    out.push_back(f);
  }
  return out;
}

std::vector<PathFigure> readPath4Figures(const std::string& path) {
  if (!std::filesystem::exists(path)) throw Error("no " + path + ": the path check did not run");
  auto t = readCsv(path);
  if (t.header.empty()) throw Error(path + " is empty");
  for (const char* c : {"corner", "edge", "slew_ns", "load_pf", "sta_ns", "spice_ns"})
    if (t.column(c) < 0) throw Error(path + ": no column " + c);
  std::vector<PathFigure> out;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    PathFigure f;
    f.corner = t.at(r, "corner");
    f.path = "path4";
    f.edge = t.at(r, "edge");
    f.slewS = t.number(r, "slew_ns", path) * 1e-9;
    f.loadF = t.number(r, "load_pf", path) * 1e-12;
    f.measured = !t.at(r, "spice_ns").empty() && !t.at(r, "sta_ns").empty();
    if (f.measured) {
      f.staS = t.number(r, "sta_ns", path) * 1e-9;
      f.spiceS = t.number(r, "spice_ns", path) * 1e-9;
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
      const std::string item = run.path == "path4" ? run.path : run.path + "_fo" + std::to_string(run.fanout);
      std::snprintf(buf, sizeof buf, "path_spice_delay,%s,%s,%s,%.8g,%.8g,%.6g\n", corner.c_str(), item.c_str(), f->edge.c_str(),
                    f->spiceS, r, e);
      j.csv += buf;
    }
    j.rows.push_back({base + "spice_delay_worst_abs_rel_error", worst, bound, worst <= bound});
    if (run.path == "path4") {
      // One summary row per edge: |STA - SPICE| / SPICE.
      for (auto [f, r] : {std::make_pair(rise, run.riseS), std::make_pair(fall, run.fallS)}) {
        auto it = summaryFigures.find("path4_" + corner + "_" + f->edge + "_abs_rel_error");
        if (it == summaryFigures.end() || !std::isfinite(it->second)) {
          j.rows.push_back(countRow(base + f->edge + "_error_figure_missing", 1));
          continue;
        }
        double diff = std::fabs(it->second - std::fabs(f->staS - r) / r);
        j.rows.push_back({base + f->edge + "_error_figure_difference", diff, bound, diff <= bound});
        char buf[400];
        std::snprintf(buf, sizeof buf, "path_error_figure,%s,path4,%s,%.8g,%.8g,%.6g\n", corner.c_str(), f->edge.c_str(),
                      it->second, std::fabs(f->staS - r) / r, diff);
        j.csv += buf;
      }
      continue;
    }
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
  // The figures as the path gates and the path check wrote them; a file that is missing or garbled
  // leaves its paths without a figure, and each of their rows fails as a count.
  std::vector<PathFigure> reported;
  std::map<std::string, double> summaryFigures;
  for (auto [file, read] : {std::make_pair("/verify/paths.csv", &readPathFigures), std::make_pair("/verify/path4.csv", &readPath4Figures)}) {
    try {
      auto rows = read(ctx.outDir + file);
      reported.insert(reported.end(), rows.begin(), rows.end());
    } catch (const std::exception& e) {
      std::fprintf(stderr, "verify: path figures: %s\n", e.what());
    }
  }
  try {
    for (auto& r : readSummary(summary)) summaryFigures[r.name] = r.figure;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "verify: path figures: %s\n", e.what());
  }
  auto nl = CellNetlist::readFile(ctx.kit->cellNetlist());
  const auto paths = figurePaths();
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
      for (int f : path.fanouts) p.runs.push_back({path.name, f, false, "", 0, 0});
    try {
      // The input slews the path gates and the path check state for the corner (each the same for
      // every row of its file), path4's load, and the slowest delay either side reports.
      double gateSlew = 0, slew4 = 0, load4 = 0, scale = 0;
      for (auto& r : reported)
        if (r.corner == c.name()) {
          (r.path == "path4" ? slew4 : gateSlew) = r.slewS;
          if (r.path == "path4") load4 = r.loadF;
          if (r.measured) scale = std::max({scale, r.staS, r.spiceS});
        }
      if (!(gateSlew > 0) && !(slew4 > 0)) throw Error("neither verify/paths.csv nor verify/path4.csv has a row at " + c.name());
      auto lib = independent::readLibraryCell(ctx.outDir + "/lib/" + c.name() + ".lib", kPrefix + "inv_1");
      auto wave = [&](bool rises) -> const independent::DriverWaveform& {
        auto it = lib.waveforms.find(rises ? lib.riseWaveform : lib.fallWaveform);
        if (it == lib.waveforms.end()) throw Error(lib.name + " declares no driver waveform on A");
        return it->second;
      };
      const double vdd = lib.vdd;
      // The path gates' input: inv_1 A's declared edge; path4's: the ideal ramp of its slew
      // (full swing = slew x derate / the share of the swing between the slew thresholds).
      std::vector<std::pair<double, double>> rise, fall;
      if (gateSlew > 0) {
        rise = independent::declaredEdge(wave(true), gateSlew, lib);
        fall = independent::declaredEdge(wave(false), gateSlew, lib);
      }
      const double ramp = slew4 * lib.slewDerate / (lib.slewUpper - lib.slewLower);
      const double te = std::max({rise.empty() ? 0 : rise.back().first, fall.empty() ? 0 : fall.back().first, ramp});
      // A half holds the edge twice and ten times the slowest delay either side reports.
      const double lead = 0.05 * te, half = 2 * te + 10 * scale;
      const double tRise = lead, tFall = lead + half, tEnd = lead + 2 * half;
      std::string pwl = "0 0", pwl4 = "0 0";
      for (auto& [t, s] : rise) pwl += " " + num(tRise + t) + " " + num(vdd * s);
      for (auto& [t, s] : fall) pwl += " " + num(tFall + t) + " " + num(vdd * (1 - s));
      if (rise.empty()) pwl += " 1 0";
      if (ramp > 0)
        pwl4 += " " + num(tRise) + " 0 " + num(tRise + ramp) + " " + num(vdd) + " " + num(tFall) + " " + num(vdd) + " " + num(tFall + ramp) + " 0";
      else
        pwl4 += " 1 0";
      std::string circuit, measures;
      const double vin = vdd * lib.inputThreshold, vout = vdd * lib.outputThreshold;
      int k = 0;
      for (auto& path : paths)
        for (int f : path.fanouts) {
          const bool four = path.name == "path4";
          const std::string pk = path.name + std::to_string(f), src = four ? "pb" : "pa";
          circuit += "* " + path.name + (four ? "" : " at fanout " + std::to_string(f)) + "\n";
          std::string in = src;
          for (size_t s = 0; s < path.stages.size(); ++s) {
            const auto& st = path.stages[s];
            const bool last = s + 1 == path.stages.size();
            const std::string out = last ? pk + "_y" : pk + "_n" + std::to_string(s + 1);
            std::map<std::string, std::string> nets = {{st.input, in}, {st.output, out}};
            for (auto& [pin, v] : st.held) nets[pin] = v ? "vhi" : "0";
            circuit += instance(nl.cell(kPrefix + st.cell), pk + "_u" + std::to_string(s + 1), nets) + "\n";
            const int extra = last ? (path.yDrivesFanout ? f : 0) : (path.extraLoads >= 0 ? path.extraLoads : f - 1);
            for (int j = 1; j <= extra; ++j)
              circuit += instance(nl.cell(kPrefix + "inv_1"), pk + "_l" + std::to_string(s + 1) + "_" + std::to_string(j),
                                  {{"A", out}, {"Y", out + "_m" + std::to_string(j)}}) + "\n";
            in = out;
          }
          const double load = four ? load4 : path.loadF;
          if (load > 0) circuit += "C" + pk + " " + pk + "_y 0 " + num(load) + "\n";
          const std::string y = "v(" + pk + "_y)";
          const std::string up = path.inverts() ? "fall" : "rise", down = path.inverts() ? "rise" : "fall";
          measures += "meas tran r" + pk + " trig v(" + src + ") val=" + num(vin) + " rise=1 targ " + y + " val=" + num(vout) + " " + up + "=LAST\n";
          measures += "meas tran f" + pk + " trig v(" + src + ") val=" + num(vin) + " fall=1 targ " + y + " val=" + num(vout) + " " + down + "=LAST\n";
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
                    {"PATH4_PWL", pwl4}, {"PATHS", circuit}, {"MEASURES", measures}, {"OPTIONS", "{{OPTIONS}}"},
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
