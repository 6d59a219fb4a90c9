#include "wudel/verify/figures/EnergyFigures.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <regex>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/report/CsvTable.h"
#include "wudel/spice/CellInstance.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/StepControl.h"
#include "wudel/util/Error.h"

namespace wudel::figures {

namespace {

std::string lower(std::string s) {
  for (auto& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return s;
}

std::string num(double v) { return deckNumber(v); }

// A column's number; a missing column or a field that is not a whole number throws.
CsvTable readTable(const std::string& path) {
  if (!std::filesystem::exists(path)) throw Error("no " + path + ": run wudel energy first");
  auto t = readCsv(path);
  if (t.header.empty()) throw Error(path + " is empty");
  return t;
}

std::string instance(const Subckt& cell, const std::string& name, std::map<std::string, std::string> nets,
                     const std::string& supply) {
  nets["VPWR"] = nets["VPB"] = supply;
  nets["VGND"] = nets["VNB"] = "0";
  return cellInstance(cell, name, nets);
}

const independent::DriverWaveform& waveform(const independent::LibraryCell& lib, bool rises) {
  const std::string& name = rises ? lib.riseWaveform : lib.fallWaveform;
  auto it = lib.waveforms.find(name);
  if (name.empty() || it == lib.waveforms.end())
    throw Error("energy figures: " + lib.name + " declares no driver_waveform_" + (rises ? "rise" : "fall") + " group");
  return it->second;
}

// The state index of an input assignment: bit k is the k-th input of the library's pin order.
unsigned stateIndex(const std::vector<std::string>& inputs, const std::map<std::string, bool>& v) {
  unsigned s = 0;
  for (size_t k = 0; k < inputs.size(); ++k)
    if (v.at(inputs[k])) s |= 1u << k;
  return s;
}

}  // namespace

std::vector<EnergyFigure> readEnergyFigures(const std::string& path) {
  auto t = readTable(path);
  std::vector<EnergyFigure> out;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    EnergyFigure f;
    f.cell = t.text(r, "cell", path);
    f.process = t.text(r, "process", path);
    f.tempC = t.number(r, "temp_c", path);
    f.vdd = t.number(r, "vdd", path);
    f.flag = t.text(r, "flag", path);
    if (f.flag.empty()) {
      f.loadF = t.number(r, "load_ff", path) * 1e-15;
      f.slewS = t.number(r, "slew_ns", path) * 1e-9;
      f.delayS = t.number(r, "delay_ns", path) * 1e-9;
      f.perEdgeJ = t.number(r, "energy_per_transition_fj", path) * 1e-15;
      f.leakageW = t.number(r, "leakage_nw", path) * 1e-9;
      f.perOpJ = t.number(r, "energy_per_op_fj", path) * 1e-15;
    }
    out.push_back(f);
  }
  return out;
}

std::vector<MinEnergyFigure> readMinEnergyFigures(const std::string& path) {
  auto t = readTable(path);
  std::vector<MinEnergyFigure> out;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    MinEnergyFigure m;
    m.cell = t.text(r, "cell", path);
    m.process = t.text(r, "process", path);
    m.tempC = t.number(r, "temp_c", path);
    m.found = !t.text(r, "min_energy_vdd", path).empty();
    if (m.found) {
      m.minVdd = t.number(r, "min_energy_vdd", path);
      m.minPerOpJ = t.number(r, "energy_per_op_fj", path) * 1e-15;
      m.refVdd = t.number(r, "ref_vdd", path);
      m.refPerOpJ = t.number(r, "ref_energy_per_op_fj", path) * 1e-15;
    }
    out.push_back(m);
  }
  return out;
}

double statedLoad(const independent::LibraryCell& lib) {
  double sum = 0;
  int n = 0;
  for (auto& p : lib.pins)
    if (p.direction == "input") {
      sum += p.capacitance;
      ++n;
    }
  if (!n || !(sum > 0)) throw Error("energy figures: " + lib.name + " has no input pin capacitance");
  return kFanout * sum / n;
}

EnergyDeck energyDeck(const Kit& kit, const Subckt& inv1, const std::vector<EnergyDeckCell>& cells, double unitRise,
                      double unitFall, const std::string& process) {
  if (cells.empty()) throw Error("energy figures: no cell to run");
  if (!(unitRise > 0 && unitFall > 0)) throw Error("energy figures: no receiver unit (inv_1 A's rise/fall capacitance)");
  EnergyDeck d;
  const double vdd = cells[0].lib.vdd;
  const double tempC = cells[0].lib.tempC;

  // The window: one half holds the slowest cell's edge twice and ten times its stated delay and
  // slew, so that a figure off by a factor of several still leaves every output settled.
  double lead = 0, half = 0;
  for (auto& c : cells) {
    if (!(c.figure.slewS > 0)) throw Error("energy figures: " + c.lib.name + " has no stated slew");
    double te = std::max(independent::declaredEdge(waveform(c.lib, true), c.figure.slewS, c.lib).back().first,
                         independent::declaredEdge(waveform(c.lib, false), c.figure.slewS, c.lib).back().first);
    lead = std::max(lead, 0.05 * te);
    half = std::max(half, 2 * te + 10 * (std::fabs(c.figure.delayS) + c.figure.slewS));
  }
  d.tRise = lead;
  d.tFall = lead + half;
  d.tEnd = lead + 2 * half;

  std::string leakCircuit, cycleCircuit, leakStates, measures;
  unsigned maxStates = 1;
  size_t point = 0;  // leakage points, then (from 0 again) cycle points
  for (size_t ci = 0; ci < cells.size(); ++ci) {
    CellCycle cc;
    cc.lib = cells[ci].lib;
    cc.cell = cells[ci].figure.cell;
    cc.slewS = cells[ci].figure.slewS;
    cc.loadF = statedLoad(cc.lib);
    const auto inputs = cc.lib.inputs();
    const auto outputs = cc.lib.outputs();
    if (outputs.size() != 1) throw Error("energy figures: " + cc.lib.name + " has " + std::to_string(outputs.size()) + " outputs; the deck takes one");
    const Subckt& net = *cells[ci].netlist;
    const std::string c = std::to_string(ci);
    // The leakage copy.
    std::map<std::string, std::string> lk;
    for (auto& i : inputs) {
      leakCircuit += "VLK" + c + "_" + lower(i) + " lk" + c + "_" + lower(i) + " 0 PWL(0 0 1 0)\n";
      lk[i] = "lk" + c + "_" + lower(i);
    }
    lk[outputs[0]] = "lko" + c;
    leakCircuit += "VLK" + c + " vlk" + c + " 0 " + num(vdd) + "\n" + instance(net, "lk" + c, lk, "vlk" + c) + "\n";
    const unsigned n = 1u << inputs.size();
    maxStates = std::max(maxStates, n);
    cc.firstLeakPoint = point;
    for (unsigned s = 0; s < n; ++s) {
      std::map<std::string, bool> st;
      for (size_t k = 0; k < inputs.size(); ++k) st[inputs[k]] = (s >> k) & 1u;
      cc.states.push_back(st);
    }
    point += n;
    d.cells.push_back(std::move(cc));
  }
  const size_t leakPoints = point;
  point = 0;
  const double vin = vdd * cells[0].lib.inputThreshold, vout = vdd * cells[0].lib.outputThreshold;
  size_t k = 0;
  for (auto& cc : d.cells) {
    const Subckt& net = *cells[&cc - &d.cells[0]].netlist;
    const auto inputs = cc.lib.inputs();
    const std::string o = cc.lib.outputs()[0];
    const auto arcs = independent::arcsFromFunctions(cc.lib);
    cc.firstCyclePoint = point;
    const auto rise = independent::declaredEdge(waveform(cc.lib, true), cc.slewS, cc.lib);
    const auto fall = independent::declaredEdge(waveform(cc.lib, false), cc.slewS, cc.lib);
    std::string pwl = "0 0";
    for (auto& [t, share] : rise) pwl += " " + num(d.tRise + t) + " " + num(vdd * share);
    for (auto& [t, share] : fall) pwl += " " + num(d.tFall + t) + " " + num(vdd * (1 - share));
    const double lo = vdd * cc.lib.slewLower, hi = vdd * cc.lib.slewUpper;
    for (auto& g : cc.lib.timing)
      for (auto& a : arcs) {
        if (a.relatedPin != g.relatedPin || a.pin != g.pin || a.sense != g.sense) continue;
        for (auto& sides : a.sides) {
          CycleRun run;
          run.relatedPin = a.relatedPin, run.pin = a.pin, run.sense = a.sense, run.sides = sides;
          const bool firstRises = a.sense == "positive_unate";
          const std::string ks = std::to_string(k);
          std::map<std::string, std::string> nets;
          for (auto& i : inputs) nets[i] = i == a.relatedPin ? "ci" + ks : (sides.at(i) ? "vhi" : "0");
          nets[o] = "co" + ks;
          const double g1 = cc.loadF / (firstRises ? unitRise : unitFall), g2 = cc.loadF / (firstRises ? unitFall : unitRise);
          const double sw = d.tFall - 0.02 * half;
          cycleCircuit += "* copy " + ks + ": " + cc.cell + " " + a.relatedPin + " -> " + a.pin + " (" + a.sense + "), " +
                          independent::sidesText(sides) + "; slew " + num(cc.slewS) + " s, load " + num(cc.loadF) + " F\n";
          cycleCircuit += "VS" + ks + " cs" + ks + " 0 " + num(vdd) + "\n";
          cycleCircuit += "VI" + ks + " ci" + ks + " 0 PWL(" + pwl + ")\n";
          cycleCircuit += instance(net, "c" + ks, nets, "cs" + ks) + "\n";
          cycleCircuit += "E" + ks + " ce" + ks + " 0 co" + ks + " 0 1\nVL" + ks + " ce" + ks + " cr" + ks + " 0\n";
          cycleCircuit += instance(inv1, "r" + ks, {{"A", "cr" + ks}, {"Y", "cq" + ks}}, "vrcv") + "\n";
          for (int j = 1; j <= 4; ++j)
            cycleCircuit += instance(inv1, "r" + ks + "_" + std::to_string(j), {{"A", "cq" + ks}, {"Y", "cq" + ks + "_" + std::to_string(j)}}, "vrcv") + "\n";
          cycleCircuit += "VG" + ks + " cg" + ks + " 0 PWL(0 " + num(g1) + " " + num(sw) + " " + num(g1) + " " + num(sw + 0.01 * half) + " " + num(g2) + ")\n";
          cycleCircuit += "B" + ks + " co" + ks + " 0 I = i(vl" + ks + ")*v(cg" + ks + ")\n";
          const std::string d1 = firstRises ? "rise" : "fall", d2 = firstRises ? "fall" : "rise";
          const std::string node = "v(co" + ks + ")";
          auto m = [&](const std::string& name, const std::string& body) {
            measures += "meas tran " + name + ks + " " + body + "\n";
          };
          m("d1_", "trig v(ci" + ks + ") val=" + num(vin) + " rise=1 targ " + node + " val=" + num(vout) + " " + d1 + "=LAST");
          m("d2_", "trig v(ci" + ks + ") val=" + num(vin) + " fall=1 targ " + node + " val=" + num(vout) + " " + d2 + "=LAST");
          m("s1_", "trig " + node + " val=" + num(firstRises ? lo : hi) + " " + d1 + "=LAST targ " + node + " val=" + num(firstRises ? hi : lo) + " " + d1 + "=LAST");
          m("s2_", "trig " + node + " val=" + num(firstRises ? hi : lo) + " " + d2 + "=LAST targ " + node + " val=" + num(firstRises ? lo : hi) + " " + d2 + "=LAST");
          m("x1_", "when " + node + "=" + num(vout) + " " + d1 + "=LAST");
          m("x2_", "when " + node + "=" + num(vout) + " " + d2 + "=LAST");
          m("y1_", "find " + node + " at=" + num(d.tFall));
          m("y2_", "find " + node + " at=" + num(d.tEnd));
          measures += "let qc" + ks + " = integ(i(vs" + ks + "))\n";
          m("q_", "find qc" + ks + " at=" + num(d.tEnd));
          const std::string p = std::to_string(point);
          for (const char* q : {"d1", "d2", "s1", "s2", "x1", "x2", "y1", "y2", "q"})
            measures += "echo \"@@ " + p + " " + q + " $&" + q + "_" + ks + "\"\n";
          cc.runs.push_back(run);
          ++point;
          ++k;
        }
      }
  }
  // The leakage states: state s of every cell at once (s modulo its count of states).
  for (unsigned s = 0; s < maxStates; ++s) {
    for (size_t ci = 0; ci < d.cells.size(); ++ci) {
      auto& cc = d.cells[ci];
      const auto inputs = cc.lib.inputs();
      const unsigned sc = s % static_cast<unsigned>(cc.states.size());
      for (auto& i : inputs) {
        const std::string v = num(cc.states[sc].at(i) ? vdd : 0);
        leakStates += "alter @vlk" + std::to_string(ci) + "_" + lower(i) + "[pwl] = [ 0 " + v + " 1 " + v + " ]\n";
      }
    }
    leakStates += "op\n";
    for (size_t ci = 0; ci < d.cells.size(); ++ci) {
      auto& cc = d.cells[ci];
      if (s >= cc.states.size()) continue;
      const std::string p = std::to_string(cc.firstLeakPoint + s), c = std::to_string(ci);
      leakStates += "echo \"@@ " + p + " leak $&i(vlk" + c + ")\"\necho \"@@ " + p + " level $&v(lko" + c + ")\"\n";
    }
    leakStates += "destroy all\n";
  }
  // Time steps: truncation-error control at trtol 1 with the NLDM decks' abstol and chgtol for the
  // VDD (the template says what that costs in accuracy).
  const std::string step = std::regex_replace(stepControlOptions(vdd), std::regex("trtol=[^ ]+"), "trtol=1");
  DeckVars v = {{"COMBINED_LIB", kit.combinedLib()}, {"PROCESS", process}, {"CELL_NETLIST", kit.cellNetlist()},
                {"TEMP", num(tempC)}, {"VDD", num(vdd)}, {"STEP_CONTROL", step}, {"TRTOL", "1"},
                {"T_RISE", num(d.tRise)}, {"T_FALL", num(d.tFall)}, {"T_END", num(d.tEnd)},
                {"LEAK_CIRCUIT", leakCircuit}, {"CYCLE_CIRCUIT", cycleCircuit}, {"LEAK_STATES", leakStates},
                {"CYCLE_MEASURES", measures}, {"OPTIONS", "{{OPTIONS}}"}, {"MAX_TIMEPOINTS", "{{MAX_TIMEPOINTS}}"},
                {"MAXSTEP_DIVISOR", "{{MAXSTEP_DIVISOR}}"}};
  const std::string where = std::string(process) + " " + num(vdd) + " V";
  d.leakage.label = "figures energy leakage " + where;
  d.leakage.deck = DeckTemplate::fromText(DeckTemplate::load("verify/energy_figure_leakage.sp").render(v), "verify/energy_figure_leakage.sp");
  d.leakage.points = static_cast<int>(leakPoints);
  d.leakage.measures = {"leak", "level"};
  d.cycle.label = "figures energy cycles " + where;
  d.cycle.deck = DeckTemplate::fromText(DeckTemplate::load("verify/energy_figure.sp").render(v), "verify/energy_figure.sp");
  d.cycle.points = static_cast<int>(point);
  d.cycle.measures = {"d1", "d2", "s1", "s2", "x1", "x2", "y1", "y2", "q"};
  return d;
}

void readEnergyResults(const DeckResult& leakage, const DeckResult& cycle, EnergyDeck& d) {
  for (auto& cc : d.cells) {
    const double vdd = cc.lib.vdd;
    const auto inputs = cc.lib.inputs();
    cc.stateLeakW.assign(cc.states.size(), 0);
    cc.stateLevel.assign(cc.states.size(), 0);
    cc.stateMeasured.assign(cc.states.size(), false);
    for (size_t s = 0; s < cc.states.size(); ++s) {
      size_t p = cc.firstLeakPoint + s;
      if (p >= leakage.points.size() || !leakage.points[p].ok) continue;
      cc.stateLeakW[s] = -vdd * leakage.points[p].values.at("leak");
      cc.stateLevel[s] = leakage.points[p].values.at("level");
      cc.stateMeasured[s] = true;
    }
    for (size_t k = 0; k < cc.runs.size(); ++k) {
      auto& run = cc.runs[k];
      size_t p = cc.firstCyclePoint + k;
      if (p >= cycle.points.size() || !cycle.points[p].ok) {
        run.flag = p < cycle.points.size() ? cycle.points[p].reason : "no result";
        continue;
      }
      auto before = run.sides, after = run.sides;
      before[run.relatedPin] = false;
      after[run.relatedPin] = true;
      const unsigned a = stateIndex(inputs, before), b = stateIndex(inputs, after);
      if (!cc.stateMeasured[a] || !cc.stateMeasured[b]) {
        run.flag = "the leakage of its states was not measured";
        continue;
      }
      auto& v = cycle.points[p].values;
      // Settled: the output ends each half within 1 % of VDD of the state's own DC level.
      if (std::fabs(v.at("y1") - cc.stateLevel[b]) > 0.01 * vdd || std::fabs(v.at("y2") - cc.stateLevel[a]) > 0.01 * vdd) {
        run.flag = "the output did not settle in a half of the cycle";
        continue;
      }
      const double x1 = v.at("x1"), x2 = v.at("x2");
      const double pa = cc.stateLeakW[a], pb = cc.stateLeakW[b];
      const double leak = pa * x1 + pb * (x2 - x1) + pa * (d.tEnd - x2);
      run.energyJ = -vdd * v.at("q") - leak;
      run.d1 = v.at("d1"), run.d2 = v.at("d2");
      run.s1 = v.at("s1") / cc.lib.slewDerate, run.s2 = v.at("s2") / cc.lib.slewDerate;
      run.measured = true;
    }
  }
}

EnergyRunFigures runFigures(const CellCycle& c) {
  EnergyRunFigures f;
  int groups = 0;
  double e = 0, dl = 0, tr = 0;
  for (auto& g : c.lib.timing) {
    const CycleRun* slowest = nullptr;
    for (auto& r : c.runs) {
      if (r.relatedPin != g.relatedPin || r.pin != g.pin || r.sense != g.sense) continue;
      if (!r.measured) {
        f.flag = "a run of " + g.relatedPin + " -> " + g.pin + " was not measured: " + r.flag;
        return f;
      }
      if (!slowest || r.d1 + r.d2 > slowest->d1 + slowest->d2) slowest = &r;
    }
    if (!slowest) {
      f.flag = "the timing group " + g.relatedPin + " -> " + g.pin + " (" + g.sense + ") has no sensitising vector";
      return f;
    }
    e += slowest->energyJ / 2;
    dl += (slowest->d1 + slowest->d2) / 2;
    tr += (slowest->s1 + slowest->s2) / 2;
    ++groups;
  }
  if (!groups) {
    f.flag = "no timing group";
    return f;
  }
  double leak = 0;
  for (size_t s = 0; s < c.states.size(); ++s) {
    if (!c.stateMeasured[s]) {
      f.flag = "a leakage state was not measured";
      return f;
    }
    leak += c.stateLeakW[s];
  }
  f.perEdgeJ = e / groups;
  f.delayS = dl / groups;
  f.transitionS = tr / groups;
  f.leakageW = leak / double(c.states.size());
  f.perOpJ = kActivity * f.perEdgeJ + f.leakageW * kLogicDepth * f.delayS;
  f.measured = true;
  return f;
}

}  // namespace wudel::figures
