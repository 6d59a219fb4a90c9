#include "wudel/verify/independent/Lvf.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <random>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/spice/CellInstance.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/StepControl.h"
#include "wudel/util/Error.h"

namespace wudel::independent {

namespace {

const char* kQuantities[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const char* kStatistics[] = {"ocv_sigma_early", "ocv_sigma_late", "ocv_std_dev", "ocv_mean_shift", "ocv_skewness"};
constexpr double kZ = 2.3263478740408408;  // Phi^-1(0.99)

std::string lower(std::string s) {
  for (auto& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return s;
}

// Linear interpolation between order statistics at h = (n - 1) p.
double quantile(const std::vector<double>& sorted, double p) {
  double h = (sorted.size() - 1) * p;
  size_t lo = static_cast<size_t>(std::floor(h));
  size_t hi = std::min(lo + 1, sorted.size() - 1);
  return sorted[lo] + (h - lo) * (sorted[hi] - sorted[lo]);
}

std::vector<std::pair<double, double>> edgeOf(const LibraryCell& lib, bool rises, double slew) {
  const std::string& name = rises ? lib.riseWaveform : lib.fallWaveform;
  auto it = lib.waveforms.find(name);
  if (it == lib.waveforms.end()) throw Error("independent LVF: " + lib.name + " declares no driver waveform");
  return declaredEdge(it->second, slew, lib);
}

}  // namespace

std::vector<LvfTable> readLvf(const std::string& libPath, const std::string& cellName) {
  auto lib = parseLibertyFile(libPath);
  double t = 1e-9, c = 1e-12;
  {
    auto cell = readLibraryCell(libPath, cellName);
    t = cell.timeUnit;
    c = cell.capUnit;
  }
  const LibertyGroup* cell = lib->child("cell", cellName);
  if (!cell) throw Error("independent LVF: no cell " + cellName + " in " + libPath);
  std::vector<LvfTable> out;
  for (auto* pin : cell->children("pin"))
    for (auto* tg : pin->children("timing"))
      for (auto& g : tg->groups) {
        std::string type = g->type;
        for (auto q : kQuantities) {
          std::string stat;
          if (type == std::string("ocv_sigma_") + q) stat = "ocv_sigma_" + g->value("sigma_type");
          else if (type == std::string("ocv_std_dev_") + q) stat = "ocv_std_dev";
          else if (type == std::string("ocv_mean_shift_") + q) stat = "ocv_mean_shift";
          else if (type == std::string("ocv_skewness_") + q) stat = "ocv_skewness";
          else continue;
          LvfTable lt{stat, q, {}};
          lt.table.index1 = parseLibertyList(g->find("index_1")->values.at(0));
          lt.table.index2 = parseLibertyList(g->find("index_2")->values.at(0));
          for (auto& x : lt.table.index1) x *= t;
          for (auto& x : lt.table.index2) x *= c;
          const double scale = stat == "ocv_skewness" ? 1.0 : t;
          for (auto& row : g->find("values")->values) {
            auto r = parseLibertyList(row);
            for (auto& v : r) v *= scale;
            lt.table.values.push_back(r);
          }
          out.push_back(lt);
        }
      }
  return out;
}

LvfDecks lvfDecks(const Kit& kit, const Subckt& cell, const LibraryCell& lib, const std::vector<LvfTable>& lvf,
                  const std::string& process) {
  if (lib.inputs().size() != 1 || lib.outputs().size() != 1) throw Error("independent LVF: " + lib.name + " is not a one-input cell");
  if (lvf.empty()) throw Error("independent LVF: no LVF groups of " + lib.name);
  const std::string in = lib.inputs()[0], out = lib.outputs()[0];
  const TimingGroup* g = lib.timing.empty() ? nullptr : &lib.timing[0];
  if (!g) throw Error("independent LVF: no timing group of " + lib.name);
  const bool positive = g->sense == "positive_unate";
  const double vdd = lib.vdd;
  LvfDecks d;
  const auto& grid = lvf[0].table;
  for (double s : grid.index1)
    for (double l : grid.index2)
      for (bool rises : {true, false}) d.runs.push_back({s, l, rises});

  auto runsText = [&](int copies) {
    std::string text;
    auto tpl = DeckTemplate::load("verify/lvf_check_run.inc");
    for (size_t r = 0; r < d.runs.size(); ++r) {
      const auto& run = d.runs[r];
      const bool outRises = positive == run.inputRises;
      auto edge = edgeOf(lib, run.inputRises, run.slew);
      const double tedge = edge.back().first, td = 0.05 * tedge;
      std::string pwl = "0 " + deckNumber(run.inputRises ? 0 : vdd);
      for (auto& [t, share] : edge) pwl += " " + deckNumber(td + t) + " " + deckNumber(vdd * (run.inputRises ? share : 1 - share));
      // The window: the library's nominal delay and transition many times over (a slow sample at
      // 0.35 V is several sigma out, and sigma is a fifth of the delay there).
      const Table2& dt = outRises ? g->cellRise : g->cellFall;
      const Table2& st = outRises ? g->riseTransition : g->fallTransition;
      double libTime = std::fabs(dt.at(run.slew, run.load)) + std::fabs(st.at(run.slew, run.load));
      const double lo = vdd * lib.slewLower, hi = vdd * lib.slewUpper;
      DeckVars v = {{"RUN", std::to_string(r)}, {"IN", lower(in)}, {"IN_EDGE", run.inputRises ? "rises" : "falls"},
                    {"OUT_EDGE", outRises ? "rises" : "falls"}, {"SLEW", deckNumber(run.slew)}, {"LOAD", deckNumber(run.load)},
                    {"EDGE", pwl}, {"WINDOW", deckNumber(td + 2 * tedge + 10 * libTime)}, {"COPIES", std::to_string(copies)},
                    {"IN_V", deckNumber(vdd * lib.inputThreshold)}, {"IN_DIR", run.inputRises ? "rise" : "fall"},
                    {"OUT_V", deckNumber(vdd * lib.outputThreshold)}, {"OUT_DIR", outRises ? "rise" : "fall"},
                    {"SLEW_FROM_V", deckNumber(outRises ? lo : hi)}, {"SLEW_TO_V", deckNumber(outRises ? hi : lo)},
                    {"V_AFTER", deckNumber(run.inputRises ? vdd : 0)}, {"MAXSTEP_DIVISOR", "{{MAXSTEP_DIVISOR}}"}};
      text += tpl.render(v) + "\n";
    }
    return text;
  };
  auto deck = [&](const std::string& section, long seed, int copies) {
    std::string netlist;
    for (int c = 0; c < copies; ++c) {
      std::map<std::string, std::string> nets = {{in, "n_in"}, {out, "y" + std::to_string(c)}};
      nets["VPWR"] = nets["VPB"] = "vpwr";
      nets["VGND"] = nets["VNB"] = "0";
      netlist += cellInstance(cell, std::to_string(c), nets) + "\nC" + std::to_string(c) + " y" + std::to_string(c) + " 0 cload\n";
    }
    DeckVars v = {{"CELL", lib.name}, {"VDD", deckNumber(vdd)}, {"SECTION", section}, {"TEMP", deckNumber(lib.tempC)},
                  {"COPIES", std::to_string(copies)}, {"COMBINED_LIB", kit.combinedLib()}, {"CELL_NETLIST", kit.cellNetlist()},
                  {"SEED", std::to_string(seed)}, {"OPTIONS", "{{OPTIONS}}"}, {"STEP_CONTROL", stepControlOptions(vdd, stepControlCurrentScale(cell))},
                  {"IN", lower(in)}, {"COPIES_NETLIST", netlist}, {"MAX_TIMEPOINTS", "{{MAX_TIMEPOINTS}}"}, {"RUNS", runsText(copies)}};
    DeckJob j;
    j.label = "independent LVF " + lib.name + " " + section + " seed " + std::to_string(seed);
    j.deck = DeckTemplate::fromText(DeckTemplate::load("verify/lvf_check.sp").render(v), "verify/lvf_check.sp");
    j.points = static_cast<int>(d.runs.size()) * copies;
    j.measures = {"delay", "transition"};
    return j;
  };
  for (int k = 0; k < kLvfDecks; ++k) d.jobs.push_back(deck(process + "_mm", kLvfSeeds[k], kLvfCopies));
  d.jobs.push_back(deck(process, 1, 1));
  return d;
}

std::vector<std::map<std::string, LvfSamples>> readLvfResults(const std::vector<DeckResult>& results,
                                                              const std::vector<LvfRun>& runs, double slewDerate, bool positive) {
  std::vector<std::map<std::string, LvfSamples>> out(runs.size());
  auto names = [&](bool inputRises) {
    return positive == inputRises ? std::pair<std::string, std::string>{"cell_rise", "rise_transition"}
                                  : std::pair<std::string, std::string>{"cell_fall", "fall_transition"};
  };
  for (size_t deck = 0; deck < results.size(); ++deck) {
    const bool nominal = deck + 1 == results.size();
    const int copies = nominal ? 1 : kLvfCopies;
    for (size_t r = 0; r < runs.size(); ++r) {
      auto [dn, tn] = names(runs[r].inputRises);
      for (int c = 0; c < copies; ++c) {
        size_t k = r * copies + c;
        const PointResult* p = k < results[deck].points.size() ? &results[deck].points[k] : nullptr;
        if (!p || !p->ok || p->values.at("delay") > 1e29 || p->values.at("transition") > 1e29) {
          ++out[r][dn].flagged;
          ++out[r][tn].flagged;
          continue;
        }
        double dv = p->values.at("delay"), tv = p->values.at("transition") / slewDerate;
        if (nominal) {
          out[r][dn].nominal = dv, out[r][dn].nominalMeasured = true;
          out[r][tn].nominal = tv, out[r][tn].nominalMeasured = true;
        } else {
          out[r][dn].samples["x"].push_back(dv);
          out[r][tn].samples["x"].push_back(tv);
        }
      }
    }
  }
  return out;
}

std::map<std::string, double> lvfStatistics(std::vector<double> x, double nominal) {
  std::sort(x.begin(), x.end());
  const double n = static_cast<double>(x.size());
  double mean = 0;
  for (double v : x) mean += v;
  mean /= n;
  double m2 = 0, m3 = 0;
  for (double v : x) {
    m2 += (v - mean) * (v - mean);
    m3 += (v - mean) * (v - mean) * (v - mean);
  }
  const double sd = std::sqrt(m2 / (n - 1));
  const double g1 = (m3 / n) / std::pow(m2 / n, 1.5);
  const double q50 = quantile(x, 0.5);
  return {{"ocv_sigma_early", (q50 - quantile(x, 0.01)) / kZ},
          {"ocv_sigma_late", (quantile(x, 0.99) - q50) / kZ},
          {"ocv_std_dev", sd},
          {"ocv_mean_shift", mean - nominal},
          {"ocv_skewness", g1 * std::sqrt(n * (n - 1)) / (n - 2)}};
}

std::map<std::string, std::pair<double, double>> lvfIntervals(const std::vector<double>& x, double nominal, int resamples) {
  std::mt19937_64 rng(20240917);
  std::uniform_int_distribution<size_t> pick(0, x.size() - 1);
  std::map<std::string, std::vector<double>> draws;
  std::vector<double> b(x.size());
  for (int r = 0; r < resamples; ++r) {
    for (auto& v : b) v = x[pick(rng)];
    for (auto& [k, v] : lvfStatistics(b, nominal)) draws[k].push_back(v);
  }
  std::map<std::string, std::pair<double, double>> out;
  for (auto& [k, v] : draws) {
    std::sort(v.begin(), v.end());
    out[k] = {quantile(v, 0.025), quantile(v, 0.975)};
  }
  return out;
}

const char* lvfCsvHeader() { return "corner,cell,statistic,quantity,slew_s,load_f,library,run,ci_low,ci_high,samples,inside\n"; }

LvfJudgement judgeLvf(const std::string& corner, const std::string& cell, const std::vector<LvfTable>& lvf,
                      const std::vector<LvfRun>& runs, const std::vector<std::map<std::string, LvfSamples>>& samples) {
  LvfJudgement j;
  const std::string base = "independent_lvf_" + corner + "_" + cell + "_";
  std::map<std::string, int> outside, judged;
  int unjudged = 0;
  for (size_t r = 0; r < runs.size(); ++r)
    for (auto& [q, s] : samples[r]) {
      auto it = s.samples.find("x");
      if (s.flagged || !s.nominalMeasured || it == s.samples.end() || it->second.size() < 3) {
        ++unjudged;
        continue;
      }
      auto stats = lvfStatistics(it->second, s.nominal);
      auto ci = lvfIntervals(it->second, s.nominal);
      for (auto& t : lvf) {
        if (t.quantity != q) continue;
        double libv = t.table.at(runs[r].slew, runs[r].load);
        auto [lo, hi] = ci.at(t.statistic);
        bool inside = libv >= lo && libv <= hi;
        ++judged[t.statistic];
        if (!inside) ++outside[t.statistic];
        char buf[512];
        std::snprintf(buf, sizeof buf, "%s,%s,%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%zu,%s\n", corner.c_str(), cell.c_str(),
                      t.statistic.c_str(), q.c_str(), runs[r].slew, runs[r].load, libv, stats.at(t.statistic), lo, hi,
                      it->second.size(), inside ? "true" : "false");
        j.csv += buf;
      }
    }
  if (unjudged) j.rows.push_back({base + "points_not_measured", double(unjudged), 0, false});
  for (auto s : kStatistics) {
    if (!judged[s]) {
      j.rows.push_back({base + s + "_not_judged", 1, 0, false});
      continue;
    }
    j.rows.push_back({base + s + "_outside_ci", double(outside[s]), 0, outside[s] == 0});
  }
  return j;
}

}  // namespace wudel::independent
