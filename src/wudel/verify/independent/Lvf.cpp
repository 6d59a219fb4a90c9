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
#include "wudel/util/HarrellDavis.h"

namespace wudel::independent {

namespace {

const char* kQuantities[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const char* kStatistics[] = {"ocv_sigma_early", "ocv_sigma_late", "ocv_std_dev", "ocv_mean_shift", "ocv_skewness"};

std::string lower(std::string s) {
  for (auto& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return s;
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

LvfDecks lvfDecks(const Kit& kit, const Subckt& cell, const Subckt& receiver, const LibraryCell& lib,
                  const std::vector<LvfTable>& lvf, const std::string& process, double unitRiseF, double unitFallF) {
  if (lib.inputs().size() != 1 || lib.outputs().size() != 1) throw Error("independent LVF: " + lib.name + " is not a one-input cell");
  if (lvf.empty()) throw Error("independent LVF: no LVF groups of " + lib.name);
  // The load the library states its index holds: receivers of the written unit, or a capacitor.
  if (lib.loadModel != "gates" && lib.loadModel != "capacitor")
    throw Error("independent LVF: " + lib.name + " states no load model it was measured into");
  const bool gates = lib.loadModel == "gates";
  if (gates && (!(unitRiseF > 0) || !(unitFallF > 0))) throw Error("independent LVF: no inv_1 pin capacitance for the load's unit");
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
  // Every copy's receiver and its fanout-of-four load, scaled per run (ngspice's {$copy} names the copy).
  std::string scale;
  if (!gates) scale = "  alter @cl{$copy}[capacitance] = cload\n";
  else for (const char* inst : {"xr", "xq"})
    for (auto& t : receiver.transistors)
      scale += "  alter @m." + std::string(inst) + "{$copy}.x1." + lower(t.name) + ".m" + lower(t.model) + "[m] = " +
               (inst[1] == 'r' ? "mr" : "mq") + "\n";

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
                    {"COUNT", deckNumber(gates ? run.load / (outRises ? unitRiseF : unitFallF) : 0)},
                    {"LOAD_KIND", gates ? "= " + deckNumber(run.load / (outRises ? unitRiseF : unitFallF)) + " inv_1 pins" : "on a capacitor"}, {"SCALE_COPY", scale},
                    {"EDGE", pwl}, {"WINDOW", deckNumber(td + 2 * tedge + 10 * libTime)}, {"COPIES", std::to_string(copies)},
                    {"IN_V", deckNumber(vdd * lib.inputThreshold)}, {"IN_DIR", run.inputRises ? "rise" : "fall"},
                    {"OUT_V", deckNumber(vdd * lib.outputThreshold)}, {"OUT_DIR", outRises ? "rise" : "fall"},
                    {"SLEW_FROM_V", deckNumber(outRises ? lo : hi)}, {"SLEW_TO_V", deckNumber(outRises ? hi : lo)},
                    {"V_AFTER", deckNumber(run.inputRises ? vdd : 0)}, {"MAXSTEP_DIVISOR", "{{MAXSTEP_DIVISOR}}"}};
      text += tpl.render(v) + "\n";
    }
    return text;
  };
  std::map<std::string, std::string> rcvNets = {{"A", "A"}, {"Y", "Y"}, {"VPWR", "VPWR"}, {"VPB", "VPWR"}, {"VGND", "VGND"}, {"VNB", "VGND"}};
  const std::string rcvSubckt = ".subckt lvfchk_receiver A Y VPWR VGND MC_MM_SWITCH=0\n" + cellInstance(receiver, "1", rcvNets) +
                                "\n.ends lvfchk_receiver";
  auto deck = [&](const std::string& section, long seed, int copies) {
    std::string netlist;
    for (int c = 0; c < copies; ++c) {
      const std::string k = std::to_string(c);
      std::map<std::string, std::string> nets = {{in, "n_in"}, {out, "y" + k}};
      nets["VPWR"] = nets["VPB"] = "vpwr";
      nets["VGND"] = nets["VNB"] = "0";
      if (gates)
        netlist += cellInstance(cell, k, nets) + "\nXr" + k + " y" + k + " r" + k + " vpwr 0 lvfchk_receiver\nXq" + k + " r" + k +
                   " q" + k + " vpwr 0 lvfchk_receiver\n";
      else
        netlist += cellInstance(cell, k, nets) + "\nCl" + k + " y" + k + " 0 1e-15\n";
    }
    DeckVars v = {{"CELL", lib.name}, {"VDD", deckNumber(vdd)}, {"SECTION", section}, {"TEMP", deckNumber(lib.tempC)},
                  {"COPIES", std::to_string(copies)}, {"COMBINED_LIB", kit.combinedLib()}, {"CELL_NETLIST", kit.cellNetlist()},
                  {"SEED", std::to_string(seed)}, {"OPTIONS", "{{OPTIONS}}"}, {"STEP_CONTROL", stepControlOptions(vdd, stepControlCurrentScale(cell))},
                  {"IN", lower(in)}, {"RECEIVER_SUBCKT", rcvSubckt}, {"COPIES_NETLIST", netlist}, {"MAX_TIMEPOINTS", "{{MAX_TIMEPOINTS}}"},
                  {"RUNS", runsText(copies)}};
    DeckJob j;
    j.label = "independent LVF " + lib.name + " " + section + " seed " + std::to_string(seed);
    j.deck = DeckTemplate::fromText(DeckTemplate::load("verify/lvf_check.sp").render(v), "verify/lvf_check.sp");
    j.points = static_cast<int>(d.runs.size()) * copies;
    j.measures = {"delay", "transition"};
    return j;
  };
  for (int k = 0; k < kLvfDecks; ++k) d.jobs.push_back(deck(process + "_mm", lvfSeed(k), kLvfCopies));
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

std::map<std::string, double> lvfStatistics(std::vector<double> x, double nominal, double z) {
  std::sort(x.begin(), x.end());
  const double n = static_cast<double>(x.size());
  double mean = 0;
  for (double v : x) mean += v;
  mean /= n;
  double m2 = 0;
  for (double v : x) m2 += (v - mean) * (v - mean);
  const double sd = std::sqrt(m2 / (n - 1));
  // Harrell-Davis quantiles at Phi(-z), 1/2 and Phi(z).
  const double pLow = 0.5 * std::erfc(z / std::sqrt(2.0));
  const double q50 = harrellDavisQuantile(x, 0.5);
  const double late = (harrellDavisQuantile(x, 1 - pLow) - q50) / z, early = (q50 - harrellDavisQuantile(x, pLow)) / z;
  if (!(late > 0) || !(early > 0)) throw Error("independent LVF: no spread on one side of the median");
  // The skewness of the shifted lognormal through the same three quantiles.
  const double shape = std::log(late / early) / z, e = std::exp(shape * shape);
  return {{"ocv_sigma_early", early},
          {"ocv_sigma_late", late},
          {"ocv_std_dev", sd},
          {"ocv_mean_shift", mean - nominal},
          {"ocv_skewness", (shape < 0 ? -1 : 1) * (e + 2) * std::sqrt(e - 1)}};
}

LvfSpread lvfSpread(const std::vector<double>& x, double nominal, double z, int librarySamples, int resamples) {
  if (x.size() < 3 || librarySamples < 3) throw Error("independent LVF: too few samples to judge");
  LvfSpread out;
  out.value = lvfStatistics(x, nominal, z);
  std::mt19937_64 rng(20240917);
  std::uniform_int_distribution<size_t> pick(0, x.size() - 1);
  for (auto* se : {&out.seRun, &out.seLibrary}) {
    const size_t size = se == &out.seRun ? x.size() : static_cast<size_t>(librarySamples);
    std::map<std::string, std::vector<double>> draws;
    std::vector<double> b(size);
    for (int r = 0; r < resamples; ++r) {
      for (auto& v : b) v = x[pick(rng)];
      try {
        for (auto& [k, v] : lvfStatistics(b, nominal, z)) draws[k].push_back(v);
      } catch (const Error&) {
      }
    }
    for (auto& [k, v] : draws) {
      if (v.size() < static_cast<size_t>(resamples) / 2) throw Error("independent LVF: most resamples had no fit");
      double m = 0, ss = 0;
      for (double d : v) m += d;
      m /= static_cast<double>(v.size());
      for (double d : v) ss += (d - m) * (d - m);
      (*se)[k] = std::sqrt(ss / static_cast<double>(v.size() - 1));
    }
  }
  return out;
}

double lvfFamilyK(int items) {
  if (items < 1) throw Error("independent LVF: no item to judge");
  // Phi^-1(1 - 0.025 / items) by bisection on the complementary error function.
  const double tail = 0.025 / items;
  double lo = 0, hi = 40;
  for (int i = 0; i < 200; ++i) {
    double mid = 0.5 * (lo + hi);
    (0.5 * std::erfc(mid / std::sqrt(2.0)) > tail ? lo : hi) = mid;
  }
  return 0.5 * (lo + hi);
}

const char* lvfCsvHeader() {
  return "corner,cell,statistic,quantity,slew_s,load_f,library,run,ci_low,ci_high,se_run,se_library,k,samples,inside\n";
}

LvfJudgement judgeLvf(const std::string& corner, const std::string& cell, const std::vector<LvfTable>& lvf,
                      const std::vector<LvfRun>& runs, const std::vector<std::map<std::string, LvfSamples>>& samples,
                      int librarySamples, double z) {
  LvfJudgement j;
  const std::string base = "independent_lvf_" + corner + "_" + cell + "_";
  std::map<std::string, int> outside, judged, items;
  int unjudged = 0;
  // The items of each row first: the family the interval's k is for.
  for (size_t r = 0; r < runs.size(); ++r)
    for (auto& [q, s] : samples[r])
      for (auto& t : lvf)
        if (t.quantity == q) ++items[t.statistic];
  for (size_t r = 0; r < runs.size(); ++r)
    for (auto& [q, s] : samples[r]) {
      auto it = s.samples.find("x");
      if (s.flagged || !s.nominalMeasured || it == s.samples.end() || it->second.size() < 3) {
        ++unjudged;
        continue;
      }
      LvfSpread sp;
      try {
        sp = lvfSpread(it->second, s.nominal, z, librarySamples);
      } catch (const Error&) {
        ++unjudged;
        continue;
      }
      for (auto& t : lvf) {
        if (t.quantity != q) continue;
        const double libv = t.table.at(runs[r].slew, runs[r].load), run = sp.value.at(t.statistic);
        const double k = lvfFamilyK(items[t.statistic]);
        const double half = k * std::hypot(sp.seRun.at(t.statistic), sp.seLibrary.at(t.statistic));
        const double lo = run - half, hi = run + half;
        bool inside = std::isfinite(libv) && libv >= lo && libv <= hi;
        ++judged[t.statistic];
        if (!inside) ++outside[t.statistic];
        char buf[640];
        std::snprintf(buf, sizeof buf, "%s,%s,%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.4g,%zu,%s\n", corner.c_str(), cell.c_str(),
                      t.statistic.c_str(), q.c_str(), runs[r].slew, runs[r].load, libv, run, lo, hi, sp.seRun.at(t.statistic),
                      sp.seLibrary.at(t.statistic), k, it->second.size(), inside ? "true" : "false");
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
