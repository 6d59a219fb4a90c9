#include "wudel/char/FunctionalFloor.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

const char* const kFloorCriterion =
    "DC operating point of every input vector: logic-1 outputs >= 90% VDD, logic-0 outputs <= 10% VDD "
    "(logic values from the 1.8 V operating point); and for every input, swept 0..VDD with the other inputs "
    "at a sensitising vector, a positive noise margin min(VIL-VOL, VOH-VIH) of the cell's input-to-output "
    "DC transfer (VIL, VIH at |gain| = 1); floor = lowest grid VDD with it and every higher grid VDD passing";

double TransferMargins::margin() const { return std::min(vil - vol, voh - vih); }

TransferMargins transferMargins(const std::vector<double>& vout, double vdd) {
  TransferMargins m;
  if (vout.size() < 3) return m;
  size_t n = vout.size() - 1;
  double dx = vdd / static_cast<double>(n);
  // Gain on the midpoints between samples.
  std::vector<double> g(n), x(n);
  for (size_t k = 0; k < n; ++k) {
    g[k] = std::fabs(vout[k + 1] - vout[k]) / dx;
    x[k] = (static_cast<double>(k) + 0.5) * dx;
  }
  auto cross = [&](size_t a, size_t b) {  // input where |gain| passes 1 between midpoints a and b
    double t = (1.0 - g[a]) / (g[b] - g[a]);
    return x[a] + t * (x[b] - x[a]);
  };
  size_t first = n, last = n;
  for (size_t k = 0; k < n; ++k)
    if (g[k] >= 1.0) {
      if (first == n) first = k;
      last = k;
    }
  if (first == n) return m;
  m.vil = first == 0 ? 0.0 : cross(first - 1, first);
  m.vih = last == n - 1 ? vdd : cross(last, last + 1);
  m.vol = *std::min_element(vout.begin(), vout.end());
  m.voh = *std::max_element(vout.begin(), vout.end());
  m.valid = true;
  return m;
}

namespace {

struct FloorDeck {
  std::string cell, process;
  double tempC;
  CellPins pins;
  std::vector<double> vdds;  // the grid, highest first
  FloorOptions options;
};

DeckVars commonVars(const Kit& kit, const Subckt& sc, const FloorDeck& d) {
  std::ostringstream temp;
  temp << d.tempC;
  return {{"GMIN", spiceNumber(d.options.gmin)},
          {"ABSTOL", spiceNumber(std::min(1e-12, d.options.gmin))},
          {"CELL", d.cell},
          {"COMBINED_LIB", kit.combinedLib()},
          {"PROCESS", d.process},
          {"CELL_NETLIST", kit.cellNetlist()},
          {"TEMP", temp.str()},
          {"SOURCES", inputSources(d.pins, false)},
          {"INSTANCE", cellInstance(sc, d.pins)}};
}

std::string joinVolts(const std::vector<double>& v) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : " ") + spiceNumber(x);
  return s;
}

DeckJob operatingPointJob(const Kit& kit, const Subckt& sc, const FloorDeck& d) {
  DeckJob job;
  job.label = "floor " + d.cell + " " + d.process + " " + spiceNumber(d.tempC) + "C";
  job.deck = DeckTemplate::load("floor_dc.sp");
  job.vars = commonVars(kit, sc, d);
  std::vector<double> vdds{kFloorReferenceVdd};
  vdds.insert(vdds.end(), d.vdds.begin(), d.vdds.end());
  int nvec = vectorCount(d.pins);
  std::string bits, apply, report;
  for (size_t j = 0; j < d.pins.inputs.size(); ++j) {
    std::string name = "bit_" + inputNode(d.pins.inputs[j]).substr(3);
    bits += "compose " + name + " values";
    for (int k = 0; k < nvec; ++k) bits += inputBit(k, j, d.pins.inputs.size()) ? " 1" : " 0";
    bits += "\n";
    apply += "    alter " + inputSource(d.pins.inputs[j]) + " dc = v*" + name + "[k]\n";
  }
  for (auto& o : d.pins.outputs) {
    std::string vec = "o_" + outputNode(o).substr(4);
    report += "    let " + vec + " = v(" + outputNode(o) + ")\n    echo \"@@ $&p " + o + " $&" + vec + "\"\n";
    job.measures.push_back(o);
  }
  job.vars["VDDS"] = joinVolts(vdds);
  job.vars["VECTOR_COUNT"] = std::to_string(nvec);
  job.vars["VECTOR_BITS"] = bits;
  job.vars["APPLY"] = apply;
  job.vars["REPORT"] = report;
  job.points = static_cast<int>(vdds.size()) * nvec;
  job.timeoutSeconds = 600;
  return job;
}

struct Sweep {
  size_t input, output;
  int sideVector;
};

DeckJob noiseMarginJob(const Kit& kit, const Subckt& sc, const FloorDeck& d, const std::vector<Sweep>& sweeps) {
  DeckJob job;
  job.label = "floor-nm " + d.cell + " " + d.process + " " + spiceNumber(d.tempC) + "C";
  job.deck = DeckTemplate::load("floor_nm.sp");
  job.vars = commonVars(kit, sc, d);
  job.vars["VDDS"] = joinVolts(d.vdds);
  job.vars["STEPS"] = std::to_string(kFloorSweepSteps);
  size_t nv = d.vdds.size();
  std::string s;
  for (size_t w = 0; w < sweeps.size(); ++w) {
    auto& sw = sweeps[w];
    const std::string& in = d.pins.inputs[sw.input];
    s += "* sweep " + std::to_string(w) + ": " + in + " -> " + d.pins.outputs[sw.output] + ", other inputs as in " +
         whenString(d.pins, sw.sideVector) + "\n";
    s += "let i = 0\nwhile i < length(vdds) - 1\n  let v = vdds[i]\n  alter vdd dc = v\n";
    for (size_t j = 0; j < d.pins.inputs.size(); ++j)
      s += "  alter " + inputSource(d.pins.inputs[j]) + " dc = " +
           (j != sw.input && inputBit(sw.sideVector, j, d.pins.inputs.size()) ? "v" : "0") + "\n";
    s += "  let st = v/" + std::to_string(kFloorSweepSteps) + "\n";
    // Half a step past VDD: a stop of exactly VDD loses the last sample to rounding now and then.
    s += "  let stop = v + st/2\n";
    s += "  dc " + inputSource(in) + " 0 $&stop $&st\n";
    s += "  let p = " + std::to_string(w * nv) + " + i\n";
    s += "  let yy = v(" + outputNode(d.pins.outputs[sw.output]) + ")\n";
    s += "  let kk = 0\n  while kk < length(yy)\n    let yk = yy[kk]\n    echo \"@@ $&p s$&kk $&yk\"\n"
         "    let kk = kk + 1\n  end\n  destroy all\n  let i = i + 1\nend\n";
  }
  job.vars["SWEEPS"] = s;
  for (int k = 0; k <= kFloorSweepSteps; ++k) job.measures.push_back("s" + std::to_string(k));
  job.points = static_cast<int>(sweeps.size() * nv);
  job.timeoutSeconds = 600;
  return job;
}

std::string fmtVolts(double v) {
  std::ostringstream o;
  o << v;
  return o.str();
}

// Logic values at the reference VDD, the sensitising vectors, and the level check per grid VDD.
std::vector<Sweep> judgeLevels(FloorResult& r, const FloorDeck& d, const DeckResult& dr) {
  int nvec = vectorCount(d.pins);
  size_t nout = d.pins.outputs.size();
  r.refOutputs.assign(static_cast<size_t>(nvec), std::vector<bool>(nout, false));
  for (int k = 0; k < nvec; ++k) {
    auto& p = dr.points[static_cast<size_t>(k)];
    if (!p.ok) {
      r.flag = "reference operating point at 1.8 V failed for " + whenString(d.pins, k) + ": " + p.reason;
      return {};
    }
    for (size_t o = 0; o < nout; ++o) {
      double lvl = p.values.at(d.pins.outputs[o]) / kFloorReferenceVdd;
      if (lvl > 0.1 && lvl < 0.9) {
        r.flag = "output " + d.pins.outputs[o] + " is not a logic level at 1.8 V for " + whenString(d.pins, k);
        return {};
      }
      r.refOutputs[static_cast<size_t>(k)][o] = lvl >= 0.5;
    }
  }
  std::vector<Sweep> sweeps;
  r.sensitisingVector.assign(d.pins.inputs.size(), -1);
  for (size_t j = 0; j < d.pins.inputs.size(); ++j) {
    int flip = 1 << (d.pins.inputs.size() - 1 - j);
    for (int k = 0; k < nvec && r.sensitisingVector[j] < 0; ++k)
      for (size_t o = 0; o < nout; ++o)
        if (r.refOutputs[static_cast<size_t>(k)][o] != r.refOutputs[static_cast<size_t>(k ^ flip)][o]) {
          r.sensitisingVector[j] = k;
          sweeps.push_back({j, o, k});
          break;
        }
  }
  for (size_t i = 0; i < d.vdds.size(); ++i) {
    FloorCheck c;
    c.vdd = d.vdds[i];
    double worst = 1e9;
    for (int k = 0; k < nvec; ++k) {
      auto& p = dr.points[(i + 1) * static_cast<size_t>(nvec) + static_cast<size_t>(k)];
      if (!p.ok) {
        c.why = "operating point flagged for " + whenString(d.pins, k) + ": " + p.reason;
        worst = -1;
        break;
      }
      for (size_t o = 0; o < nout; ++o) {
        double frac = p.values.at(d.pins.outputs[o]) / c.vdd;
        double pct = 100.0 * (r.refOutputs[static_cast<size_t>(k)][o] ? frac : 1.0 - frac);
        if (pct < worst) {
          worst = pct;
          c.worstVector = whenString(d.pins, k) + " -> " + d.pins.outputs[o];
        }
      }
    }
    if (worst >= 0) {
      c.worstLevelPct = worst;
      if (worst < kFloorLevelPct) c.why = "output level " + fmtVolts(std::round(worst * 10) / 10) + "% of VDD at " + c.worstVector;
    }
    r.checks.push_back(c);
  }
  return sweeps;
}

void judgeMargins(FloorResult& r, const FloorDeck& d, const std::vector<Sweep>& sweeps, const DeckResult* dr) {
  size_t nv = d.vdds.size();
  for (size_t i = 0; i < nv; ++i) {
    auto& c = r.checks[i];
    std::string nmWhy;
    for (size_t w = 0; w < sweeps.size() && dr; ++w) {
      auto& p = dr->points[w * nv + i];
      const std::string& in = d.pins.inputs[sweeps[w].input];
      if (!p.ok) {
        nmWhy = "noise-margin sweep of " + in + " flagged: " + p.reason;
        c.noiseMargin.reset();
        break;
      }
      std::vector<double> y;
      for (int k = 0; k <= kFloorSweepSteps; ++k) y.push_back(p.values.at("s" + std::to_string(k)));
      auto m = transferMargins(y, c.vdd);
      if (!m.valid) {
        nmWhy = "no gain above 1 from " + in;
        c.noiseMargin.reset();
        c.noiseMarginInput = in;
        break;
      }
      if (!c.noiseMargin || m.margin() < *c.noiseMargin) {
        c.noiseMargin = m.margin();
        c.noiseMarginInput = in;
      }
    }
    if (nmWhy.empty() && c.noiseMargin && *c.noiseMargin <= 0)
      nmWhy = "noise margin " + fmtVolts(std::round(*c.noiseMargin * 1e4) / 10) + " mV from " + c.noiseMarginInput;
    if (!nmWhy.empty()) c.why += (c.why.empty() ? "" : "; ") + nmWhy;
    c.pass = c.why.empty() && c.worstLevelPct.has_value();
  }
  for (auto& c : r.checks) {
    if (!c.pass) {
      r.worstVector = c.worstVector;
      break;
    }
    r.floorVdd = c.vdd;
    r.worstVector = c.worstVector;
  }
}

}  // namespace

std::vector<FloorResult> findFloors(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                    const std::vector<std::string>& cells, const std::vector<std::string>& processes,
                                    const std::vector<double>& temperatures, const std::vector<double>& vdds,
                                    const FloorOptions& options) {
  if (vdds.empty()) throw Error("floor: empty VDD grid");
  std::vector<double> grid = vdds;
  std::sort(grid.begin(), grid.end(), std::greater<double>());
  std::vector<FloorDeck> decks;
  std::vector<DeckJob> jobs;
  for (auto& cell : cells)
    for (auto& proc : processes)
      for (double t : temperatures) {
        const Subckt& sc = netlist.cell(cell);
        decks.push_back({cell, proc, t, cellPins(sc), grid, options});
        if (decks.back().pins.outputs.empty()) throw Error(cell + ": no port drives a drain or source, no output");
        jobs.push_back(operatingPointJob(kit, sc, decks.back()));
      }
  auto opResults = engine.runAll(jobs, "floor levels");

  std::vector<FloorResult> results(decks.size());
  std::vector<std::vector<Sweep>> sweeps(decks.size());
  std::vector<DeckJob> nmJobs;
  std::vector<long> nmIndex(decks.size(), -1);
  for (size_t n = 0; n < decks.size(); ++n) {
    auto& r = results[n];
    r.cell = decks[n].cell;
    r.process = decks[n].process;
    r.tempC = decks[n].tempC;
    r.pins = decks[n].pins;
    r.gmin = options.gmin;
    sweeps[n] = judgeLevels(r, decks[n], opResults[n]);
    if (r.flag.empty() && !sweeps[n].empty()) {
      nmIndex[n] = static_cast<long>(nmJobs.size());
      nmJobs.push_back(noiseMarginJob(kit, netlist.cell(r.cell), decks[n], sweeps[n]));
    }
  }
  auto nmResults = engine.runAll(nmJobs, "floor noise margins");
  for (size_t n = 0; n < decks.size(); ++n)
    if (results[n].flag.empty())
      judgeMargins(results[n], decks[n], sweeps[n], nmIndex[n] < 0 ? nullptr : &nmResults[static_cast<size_t>(nmIndex[n])]);
  return results;
}

bool belowFloor(const std::vector<FloorResult>& floors, const std::string& cell, const Corner& corner,
                std::string* reason) {
  auto say = [&](const std::string& s) {
    if (reason) *reason = s;
    return true;
  };
  for (auto& f : floors) {
    if (f.cell != cell || f.process != corner.process || std::fabs(f.tempC - corner.tempC) > 1e-6) continue;
    if (!f.flag.empty()) return say("functional floor not judged: " + f.flag);
    if (!f.floorVdd)
      return say("below functional floor: fails at every VDD of the grid (" +
                 (f.checks.empty() ? std::string() : f.checks.front().why) + ")");
    if (corner.vdd < *f.floorVdd - 1e-9) {
      std::string why;
      for (auto& c : f.checks)
        if (!c.pass) {
          why = " (at " + fmtVolts(c.vdd) + " V: " + c.why + ")";
          break;
        }
      return say("below functional floor " + fmtVolts(*f.floorVdd) + " V" + why);
    }
    if (reason) reason->clear();
    return false;
  }
  return say("no functional floor search for " + cell + " at " + corner.process + " " + fmtVolts(corner.tempC) + " C");
}

void writeFloorCsv(const std::string& dir, const std::vector<FloorResult>& floors) {
  std::ostringstream out;
  out << "cell,process,temp,floor_vdd,criterion,worst_vector";
  std::vector<double> grid;
  for (auto& f : floors)
    if (!f.checks.empty()) {
      for (auto& c : f.checks) grid.push_back(c.vdd);
      break;
    }
  for (double v : grid) out << ",level_pct_" << voltsName(v) << ",nm_mv_" << voltsName(v);
  out << ",flag\n";
  auto quote = [](const std::string& s) {
    std::string q = "\"";
    for (char ch : s) q += ch == '"' ? std::string("\"\"") : std::string(1, ch);
    return q + "\"";
  };
  for (auto& f : floors) {
    out << f.cell << "," << f.process << "," << f.tempC << ",";
    if (f.floorVdd) out << *f.floorVdd;
    out << "," << quote(std::string(kFloorCriterion) + "; gmin=" + spiceNumber(f.gmin) + " S") << "," << quote(f.worstVector);
    for (double v : grid) {
      const FloorCheck* c = nullptr;
      for (auto& x : f.checks)
        if (std::fabs(x.vdd - v) < 1e-9) c = &x;
      out << ",";
      if (c && c->worstLevelPct) out << std::round(*c->worstLevelPct * 100) / 100;
      out << ",";
      if (c && c->noiseMargin) out << std::round(*c->noiseMargin * 1e4) / 10;
    }
    out << "," << quote(f.flag) << "\n";
  }
  makeDirs(dir + "/char");
  writeFileAtomic(dir + "/char/floor.csv", out.str());
}

}  // namespace wudel
