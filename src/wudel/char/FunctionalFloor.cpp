#include "wudel/char/FunctionalFloor.h"

#include <algorithm>
#include <map>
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

LeastMargin leastNoiseMargin(const std::vector<SweptTransfer>& transfers, double vdd) {
  LeastMargin l;
  for (auto& t : transfers) {
    if (!t.flag.empty()) {
      l.why = "noise-margin sweep of " + t.input + " flagged: " + t.flag;
      l.margin.reset();
      break;
    }
    auto m = transferMargins(t.vout, vdd);
    if (!m.valid) {
      l.why = "no gain above 1 from " + t.input;
      l.margin.reset();
      l.input = t.input;
      break;
    }
    if (!l.margin || m.margin() < *l.margin) {
      l.margin = m.margin();
      l.input = t.input;
    }
  }
  return l;
}

namespace {

struct FloorDeck {
  std::string cell, process;
  double tempC;
  CellPins pins;
  std::vector<double> vdds;  // the grid, highest first
  FloorOptions options;
};

size_t levelPoints(const FloorDeck& d) { return (d.vdds.size() + 1) * static_cast<size_t>(vectorCount(d.pins)); }

std::string bitVector(const std::string& input) { return "bit_" + inputNode(input).substr(3); }
std::string refVector(const std::string& output) { return "ref_" + outputNode(output).substr(4); }

// Input j's part of floor.sp: pick its sensitising vector from the 1.8 V levels, then sweep it.
std::string sweepBlock(const FloorDeck& d, size_t j) {
  const CellPins& pins = d.pins;
  const std::string& in = pins.inputs[j];
  int flip = 1 << (pins.inputs.size() - 1 - j);
  std::string s = "* input " + in + ": its sensitising vector (sk) and output (so), then its transfer per grid VDD\n";
  s += "let sk = -1\nlet so = -1\nlet k = 0\nwhile k < nvec\n  if " + bitVector(in) + "[k] = 0\n";
  for (size_t o = 0; o < pins.outputs.size(); ++o) {
    std::string r = refVector(pins.outputs[o]);
    s += "    if sk < 0\n      if (" + r + "[k] ge 0.9) ne (" + r + "[k + " + std::to_string(flip) +
         "] ge 0.9)\n        let sk = k\n        let so = " + std::to_string(o) + "\n      end\n    end\n";
  }
  s += "  end\n  let k = k + 1\nend\n";
  s += "let i = 0\nwhile i < length(vdds) - 1\n  let v = vdds[i]\n";
  s += "  let p = " + std::to_string(levelPoints(d) + j * d.vdds.size()) + " + i\n";
  s += "  echo \"@@ $&p side $&sk\"\n  echo \"@@ $&p out $&so\"\n  if sk >= 0\n    alter vdd dc = v\n";
  for (size_t i = 0; i < pins.inputs.size(); ++i)
    s += "    alter " + inputSource(pins.inputs[i]) + " dc = " + (i == j ? "0" : "v*" + bitVector(pins.inputs[i]) + "[sk]") + "\n";
  s += "    let st = v/" + std::to_string(kFloorSweepSteps) + "\n";
  // Half a step past VDD: a stop of exactly VDD loses the last sample to rounding now and then.
  s += "    let stop = v + st/2\n";
  s += "    dc " + inputSource(in) + " 0 $&stop $&st\n";
  for (size_t o = 0; o < pins.outputs.size(); ++o)
    s += "    if so = " + std::to_string(o) + "\n      let yy = v(" + outputNode(pins.outputs[o]) + ")\n    end\n";
  s += "    let kk = 0\n    while kk < length(yy)\n      let yk = yy[kk]\n      echo \"@@ $&p s$&kk $&yk\"\n"
       "      let kk = kk + 1\n    end\n    destroy all\n  end\n  let i = i + 1\nend\n";
  return s;
}

// One floor.sp deck per cell, process and temperature: levels, then noise-margin sweeps.
DeckJob floorJob(const Kit& kit, const Subckt& sc, const FloorDeck& d) {
  DeckJob job;
  job.label = "floor " + d.cell + " " + d.process + " " + deckNumber(d.tempC) + "C";
  job.deck = DeckTemplate::load("floor.sp");
  std::vector<double> levels{kFloorReferenceVdd};
  levels.insert(levels.end(), d.vdds.begin(), d.vdds.end());
  int nvec = vectorCount(d.pins);
  std::string bits, apply, report, refs, sweeps;
  for (size_t j = 0; j < d.pins.inputs.size(); ++j) {
    const std::string& in = d.pins.inputs[j];
    bits += "compose " + bitVector(in) + " values";
    for (int k = 0; k < nvec; ++k) bits += inputBit(k, j, d.pins.inputs.size()) ? " 1" : " 0";
    bits += "\n";
    apply += "    alter " + inputSource(in) + " dc = v*" + bitVector(in) + "[k]\n";
  }
  std::vector<std::string> outs;
  for (auto& o : d.pins.outputs) {
    std::string vec = "o_" + outputNode(o).substr(4);
    refs += "let " + refVector(o) + " = vector(nvec)\n";
    report += "    let " + vec + " = v(" + outputNode(o) + ")\n    echo \"@@ $&p " + o + " $&" + vec + "\"\n" +
              "    if i = 0\n      let " + refVector(o) + "[k] = " + vec + "\n    end\n";
    outs.push_back(o);
  }
  for (size_t j = 0; j < d.pins.inputs.size(); ++j) sweeps += sweepBlock(d, j);
  job.vars = {{"GMIN", deckNumber(d.options.gmin)},
              {"ABSTOL", deckNumber(std::min(1e-12, d.options.gmin))},
              {"CELL", d.cell},
              {"COMBINED_LIB", kit.combinedLib()},
              {"PROCESS", d.process},
              {"CELL_NETLIST", kit.cellNetlist()},
              {"TEMP", deckNumber(d.tempC)},
              {"SOURCES", inputSources(d.pins, false)},
              {"INSTANCE", cellInstance(sc, d.pins)},
              {"STEPS", std::to_string(kFloorSweepSteps)},
              {"LEVEL_POINTS", std::to_string(levelPoints(d))},
              {"LEVEL_VDDS", deckNumbers(levels)},
              {"VDDS", deckNumbers(d.vdds)},
              {"VECTOR_COUNT", std::to_string(nvec)},
              {"VECTOR_BITS", bits},
              {"REF_VECTORS", refs},
              {"APPLY", apply},
              {"REPORT", report},
              {"SWEEPS", sweeps}};
  job.pointMeasures.assign(levelPoints(d), outs);
  // The samples are required only where a sweep ran; the caller checks them (marginPoints).
  job.pointMeasures.resize(levelPoints(d) + d.pins.inputs.size() * d.vdds.size(), {"side", "out"});
  job.points = static_cast<int>(job.pointMeasures.size());
  // Every NLDM deck of char waits on the floors; the fo4 decks beside them gate only some.
  job.priority = 1;
  return job;
}

struct Sweep {
  size_t input, output;
  int sideVector;
};

// The deck's sweep points of the sweeps the levels pick, in judgeMargins' order (sweep * grid VDDs
// + VDD index). A point whose deck chose another vector or output, or that lacks samples, is flagged.
DeckResult marginPoints(const FloorDeck& d, const std::vector<Sweep>& sweeps, const DeckResult& dr) {
  DeckResult m;
  size_t nv = d.vdds.size();
  for (auto& s : sweeps)
    for (size_t i = 0; i < nv; ++i) {
      PointResult p = dr.points.at(levelPoints(d) + s.input * nv + i);
      if (p.ok && (p.values.at("side") != s.sideVector || p.values.at("out") != static_cast<double>(s.output))) {
        p.ok = false;
        p.reason = "the deck swept " + d.pins.inputs[s.input] + " at vector " + deckNumber(p.values.at("side")) +
                   " into output " + deckNumber(p.values.at("out")) + ", the levels give vector " +
                   std::to_string(s.sideVector) + " into output " + std::to_string(s.output);
      }
      for (int k = 0; p.ok && k <= kFloorSweepSteps; ++k)
        if (!p.values.count("s" + std::to_string(k))) {
          p.ok = false;
          p.reason = "measure s" + std::to_string(k) + " not reported (sweep of " + d.pins.inputs[s.input] + " stopped early)";
        }
      if (!p.ok) p.values.clear();
      m.points.push_back(p);
    }
  return m;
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
    if (dr) {
      std::vector<SweptTransfer> transfers;
      for (size_t w = 0; w < sweeps.size(); ++w) {
        auto& p = dr->points[w * nv + i];
        SweptTransfer t{d.pins.inputs[sweeps[w].input], {}, p.ok ? "" : p.reason};
        if (p.ok)
          for (int k = 0; k <= kFloorSweepSteps; ++k) t.vout.push_back(p.values.at("s" + std::to_string(k)));
        transfers.push_back(std::move(t));
      }
      auto least = leastNoiseMargin(transfers, c.vdd);
      c.noiseMargin = least.margin;
      c.noiseMarginInput = least.input;
      nmWhy = least.why;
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
  std::vector<Corner> corners;
  for (auto& proc : processes)
    for (double t : temperatures)
      for (double v : vdds) corners.push_back(Corner{proc, t, v});
  return findFloors(engine, kit, netlist, cells, corners, options);
}

std::vector<FloorResult> findFloors(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                    const std::vector<std::string>& cells, const std::vector<Corner>& corners,
                                    const FloorOptions& options) {
  if (corners.empty()) throw Error("floor: no corner");
  // (process, temperature) in the order the corners first name them, each with its VDDs, highest first.
  std::vector<std::pair<std::string, double>> pairs;
  std::map<std::pair<std::string, double>, std::vector<double>> grids;
  for (auto& c : corners) {
    auto key = std::make_pair(c.process, c.tempC);
    if (!grids.count(key)) pairs.push_back(key);
    auto& g = grids[key];
    if (std::none_of(g.begin(), g.end(), [&](double v) { return std::fabs(v - c.vdd) < 1e-9; })) g.push_back(c.vdd);
  }
  for (auto& [key, g] : grids) std::sort(g.begin(), g.end(), std::greater<double>());
  std::vector<FloorDeck> decks;
  std::vector<DeckJob> jobs;
  for (auto& cell : cells)
    for (auto& key : pairs) {
      const Subckt& sc = netlist.cell(cell);
      decks.push_back({cell, key.first, key.second, cellPins(sc), grids.at(key), options});
      if (decks.back().pins.outputs.empty()) throw Error(cell + ": no port drives a drain or source, no output");
      jobs.push_back(floorJob(kit, sc, decks.back()));
    }
  auto deckResults = engine.runAll(jobs, "floor levels and noise margins");

  std::vector<FloorResult> results(decks.size());
  for (size_t n = 0; n < decks.size(); ++n) {
    const FloorDeck& d = decks[n];
    auto& r = results[n];
    r.cell = d.cell;
    r.process = d.process;
    r.tempC = d.tempC;
    r.pins = d.pins;
    r.gmin = options.gmin;
    auto sweeps = judgeLevels(r, d, deckResults[n]);
    if (!r.flag.empty()) continue;
    // An input the levels leave unsensitised must have been left unswept by the deck too.
    for (size_t j = 0; j < d.pins.inputs.size() && r.flag.empty(); ++j) {
      const PointResult& p = deckResults[n].points.at(levelPoints(d) + j * d.vdds.size());
      if (r.sensitisingVector[j] < 0 && p.ok && p.values.at("side") >= 0)
        r.flag = "the floor deck swept " + d.pins.inputs[j] + ", which the 1.8 V levels leave unsensitised";
    }
    if (!r.flag.empty()) continue;
    DeckResult margins = marginPoints(d, sweeps, deckResults[n]);
    judgeMargins(r, d, sweeps, sweeps.empty() ? nullptr : &margins);
  }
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
  // Every VDD any row was judged at, highest first: named corners give each (process, temperature)
  // its own VDDs, and a row leaves the others' columns empty.
  std::vector<double> grid;
  for (auto& f : floors)
    for (auto& c : f.checks)
      if (std::none_of(grid.begin(), grid.end(), [&](double v) { return std::fabs(v - c.vdd) < 1e-9; })) grid.push_back(c.vdd);
  std::sort(grid.begin(), grid.end(), std::greater<double>());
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
    out << "," << quote(std::string(kFloorCriterion) + "; gmin=" + deckNumber(f.gmin) + " S") << "," << quote(f.worstVector);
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
