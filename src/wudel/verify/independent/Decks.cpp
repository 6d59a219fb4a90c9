#include "wudel/verify/independent/Decks.h"

#include <algorithm>
#include <cmath>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/CellInstance.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/StepControl.h"
#include "wudel/util/Error.h"

namespace wudel::independent {

namespace {

std::string lower(std::string s) {
  for (auto& ch : s) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
  return s;
}

std::string num(double v) { return deckNumber(v); }

// An instance of a kit cell with its supplies on `supply` and ground 0.
std::string instance(const Subckt& cell, const std::string& name, std::map<std::string, std::string> nets,
                     const std::string& supply) {
  nets["VPWR"] = nets["VPB"] = supply;
  nets["VGND"] = nets["VNB"] = "0";
  return cellInstance(cell, name, nets);
}

// A kit inv_1 from `in` to `out` whose output drives four inv_1 inputs (open outputs).
std::string fo4Inverter(const Subckt& inv1, const std::string& name, const std::string& in, const std::string& out,
                        const std::string& supply) {
  std::string s = instance(inv1, name, {{"A", in}, {"Y", out}}, supply) + "\n";
  for (int k = 1; k <= 4; ++k)
    s += instance(inv1, name + "_" + std::to_string(k), {{"A", out}, {"Y", out + "_" + std::to_string(k)}}, supply) + "\n";
  return s;
}

// The PWL list "t v t v ..." of the declared edge starting at td, rising or falling.
std::string edgePwl(const std::vector<std::pair<double, double>>& edge, double td, double vdd, bool rises) {
  std::string s = "0 " + num(rises ? 0 : vdd);
  for (auto& [t, share] : edge) s += " " + num(td + t) + " " + num(vdd * (rises ? share : 1 - share));
  return s;
}

const DriverWaveform& waveform(const LibraryCell& lib, bool rises) {
  const std::string& name = rises ? lib.riseWaveform : lib.fallWaveform;
  auto it = lib.waveforms.find(name);
  if (name.empty() || it == lib.waveforms.end())
    throw Error("independent: " + lib.name + " declares no driver_waveform_" + (rises ? "rise" : "fall") + " group");
  return it->second;
}

std::string sideLevels(const std::map<std::string, bool>& sides, double vdd) {
  std::string s;
  for (auto& [pin, high] : sides)
    s += "alter @v" + lower(pin) + "[pwl] = [ 0 " + num(high ? vdd : 0) + " 1 " + num(high ? vdd : 0) + " ]\n";
  return s;
}

}  // namespace

CellDecks cellDecks(const Kit& kit, const Subckt& cell, const Subckt& inv1, const LibraryCell& lib,
                    const std::vector<Arc>& arcs, const ReceiverUnit& unit, const std::string& process) {
  CellDecks out;
  const double vdd = lib.vdd;
  const auto inputs = lib.inputs();
  const auto outputs = lib.outputs();
  if (outputs.size() != 1) throw Error("independent: " + lib.name + " has " + std::to_string(outputs.size()) + " outputs; the decks take one");
  const std::string o = outputs[0];
  const std::string oNode = "n_" + lower(o);
  const std::string step = stepControlOptions(vdd, stepControlCurrentScale(cell));
  DeckVars common = {{"COMBINED_LIB", kit.combinedLib()}, {"PROCESS", process}, {"CELL_NETLIST", kit.cellNetlist()},
                     {"TEMP", num(lib.tempC)}, {"VDD", num(vdd)}, {"CELL", lib.name}, {"STEP_CONTROL", step}};

  // Timing and internal power.
  std::string sources, points;
  std::map<std::string, std::string> nets;
  for (auto& i : inputs) {
    sources += "V" + lower(i) + " n_" + lower(i) + " 0 PWL(0 0 1 0)\n";
    nets[i] = "n_" + lower(i);
  }
  nets[o] = oNode;
  auto point = DeckTemplate::load("verify/arc_check_point.inc");
  size_t runs = 0;
  // One run: arc a under `sides`, the input edge, at point p; numbered on from every run before it.
  auto addRun = [&](const Arc& a, const TimingGroup* g, const std::map<std::string, bool>& sides, bool inRises,
                    const OffGridPoint& p, std::vector<ArcRun>& list) {
    ArcRun r;
    r.relatedPin = a.relatedPin, r.pin = a.pin, r.sense = a.sense, r.sides = sides;
    r.inputRises = inRises, r.slew = p.slew, r.load = p.load;
    const bool outRises = r.outputRises();
    auto edge = declaredEdge(waveform(lib, inRises), p.slew, lib);
    const double tedge = edge.back().first;
    const double td = 0.05 * tedge;
    // The window: long enough for the library's own delay and transition many times over, so
    // that a library off by a factor of several still leaves the output settled.
    const Table2& dt = outRises ? g->cellRise : g->cellFall;
    const Table2& st = outRises ? g->riseTransition : g->fallTransition;
    double libTime = (dt.empty() ? 0 : std::fabs(dt.at(p.slew, p.load))) + (st.empty() ? 0 : std::fabs(st.at(p.slew, p.load)));
    double window = td + 2 * tedge + 10 * libTime;
    // The load the library states its index holds: k = C / unit inv_1 pins, or a capacitor C.
    const bool gates = lib.loadModel == "gates";
    const double u = outRises ? unit.rise : unit.fall;
    const double lo = vdd * lib.slewLower, hi = vdd * lib.slewUpper;
    DeckVars v = {{"K", std::to_string(runs)}, {"REL", lower(a.relatedPin)}, {"REL_NODE", "n_" + lower(a.relatedPin)},
                  {"OUT", oNode}, {"IN_EDGE", inRises ? "rise" : "fall"}, {"OUT_EDGE", outRises ? "rise" : "fall"},
                  {"SENSE", a.sense}, {"SIDES", sidesText(sides)}, {"SLEW", num(p.slew)}, {"LOAD", num(p.load)},
                  {"COUNT", num(gates ? p.load / u : 0)}, {"CAP", num(gates ? 1e-21 : p.load)},
                  {"LOAD_KIND", gates ? num(p.load / u) + " inv_1 pins" : "a capacitor"},
                  {"SIDE_LEVELS", sideLevels(sides, vdd)},
                  {"V_BEFORE", num(inRises ? 0 : vdd)}, {"V_AFTER", num(inRises ? vdd : 0)},
                  {"EDGE", edgePwl(edge, td, vdd, inRises)}, {"TD", num(td)}, {"TEDGE", num(tedge)}, {"WINDOW", num(window)},
                  {"IN_V", num(vdd * lib.inputThreshold)}, {"IN_DIR", inRises ? "rise" : "fall"},
                  {"OUT_V", num(vdd * lib.outputThreshold)}, {"OUT_DIR", outRises ? "rise" : "fall"},
                  {"SLEW_FROM_V", num(outRises ? lo : hi)}, {"SLEW_TO_V", num(outRises ? hi : lo)},
                  {"MAXSTEP_DIVISOR", "{{MAXSTEP_DIVISOR}}"}};
    points += point.render(v) + "\n";
    list.push_back(r);
    ++runs;
  };
  for (auto& a : arcs) {
    const TimingGroup* g = nullptr;
    for (auto& t : lib.timing)
      if (t.relatedPin == a.relatedPin && t.pin == a.pin && t.sense == a.sense) g = &t;
    if (!g || g->cellRise.empty()) continue;  // the judgement counts the arc as missing
    for (auto& p : offGridPoints(g->cellRise))
      for (auto& sides : a.sides)
        for (bool inRises : {true, false}) addRun(a, g, sides, inRises, p, out.arcRuns);
  }
  // The limits: every arc, vector and input edge with the input pin's max_transition as its slew,
  // into the output pin's max_capacitance (the same load model): the slowest output transition
  // there is the output's max_transition by the rule (char/OutputLimits.h). Pins without both
  // limits run nothing here, and the judgement counts them.
  for (auto& a : arcs) {
    const TimingGroup* g = nullptr;
    for (auto& t : lib.timing)
      if (t.relatedPin == a.relatedPin && t.pin == a.pin && t.sense == a.sense) g = &t;
    const Pin* in = lib.pin(a.relatedPin);
    const Pin* outPin = lib.pin(a.pin);
    if (!g || g->cellRise.empty() || !in || !outPin || !(in->maxTransition > 0) || !(outPin->maxCapacitance > 0)) continue;
    for (auto& sides : a.sides)
      for (bool inRises : {true, false}) addRun(a, g, sides, inRises, OffGridPoint{in->maxTransition, outPin->maxCapacitance}, out.limitRuns);
  }
  if (lib.loadModel != "gates" && lib.loadModel != "capacitor")
    throw Error("independent: " + lib.name + " states no load model it was measured into");
  if (lib.loadModel == "gates" && !(unit.rise > 0 && unit.fall > 0))
    throw Error("independent: no receiver unit (inv_1 A's capacitance) at this corner");
  DeckVars av = common;
  av["INPUT_SOURCES"] = sources;
  av["DUT"] = instance(cell, "dut", nets, "vpwr");
  av["OUT"] = oNode;
  av["RECEIVER"] = fo4Inverter(inv1, "lrcv", "lr", "lq", "vrcv");
  av["POINTS"] = points;
  // The point blocks are rendered first; the engine fills the retry rung's divisor in the whole deck.
  out.arcs.label = "independent arcs " + lib.name;
  out.arcs.deck = DeckTemplate::fromText(DeckTemplate::load("verify/arc_check.sp").render([&] {
    DeckVars keep = av;
    keep["OPTIONS"] = "{{OPTIONS}}";
    keep["MAX_TIMEPOINTS"] = "{{MAX_TIMEPOINTS}}";
    return keep;
  }()), "verify/arc_check.sp");
  out.arcs.points = static_cast<int>(out.arcRuns.size() + out.limitRuns.size());
  out.arcs.measures = {"delay", "transition", "energy", "settled"};

  // Leakage and pin capacitance.
  std::string leakCircuit, leakStates, pinCircuits, vectors, edgeRuns;
  std::map<std::string, std::string> leakNets;
  for (auto& i : inputs) {
    leakCircuit += "VLK" + lower(i) + " lk_" + lower(i) + " 0 PWL(0 0 1 0)\n";
    leakNets[i] = "lk_" + lower(i);
  }
  leakNets[o] = "lk_out";
  leakCircuit += instance(cell, "leak", leakNets, "vlk") + "\n";
  const unsigned nStates = 1u << inputs.size();
  for (unsigned s = 0; s < nStates; ++s) {
    LeakageRun lr;
    for (size_t k = 0; k < inputs.size(); ++k) {
      bool high = (s >> k) & 1u;
      lr.state[inputs[k]] = high;
      leakStates += "alter @vlk" + lower(inputs[k]) + "[pwl] = [ 0 " + num(high ? vdd : 0) + " 1 " + num(high ? vdd : 0) + " ]\n";
    }
    leakStates += "op\necho \"@@ " + std::to_string(s) + " leak $&i(vlk)\"\necho \"@@ " + std::to_string(s) + " level $&v(lk_out)\"\ndestroy all\n";
    out.leakRuns.push_back(lr);
  }
  // The driver's edge: the middle of the slew index the cell's first timing group is on.
  double slew = 0;
  for (auto& g : lib.timing)
    if (!g.cellRise.empty()) {
      slew = g.cellRise.index1[g.cellRise.index1.size() / 2];
      break;
    }
  if (!(slew > 0)) throw Error("independent: " + lib.name + " has no slew index");
  auto fallEdge = declaredEdge(waveform(lib, false), slew, lib);
  auto riseEdge = declaredEdge(waveform(lib, true), slew, lib);
  const double tedge = std::max(fallEdge.back().first, riseEdge.back().first);
  const double td = 0.05 * tedge;
  int base = static_cast<int>(nStates);
  std::vector<std::string> kpins;
  for (auto& i : inputs) {
    // Side levels: the first vector under which this pin switches the output.
    std::map<std::string, bool> sides;
    for (auto& a : arcs)
      if (a.relatedPin == i && !a.sides.empty()) {
        sides = a.sides.front();
        break;
      }
    const std::string k = lower(i);
    kpins.push_back(k);
    pinCircuits += "* pin " + i + " (" + sidesText(sides) + ")\n";
    pinCircuits += instance(inv1, "pd" + k, {{"A", "drv"}, {"Y", "pin_" + k}}, "vpwr") + "\n";
    for (int c = 1; c <= 4; ++c) {
      std::map<std::string, std::string> n;
      for (auto& j : inputs) n[j] = j == i ? "pin_" + k : (sides[j] ? "vhi" : "0");
      const std::string on = "o" + k + std::to_string(c);
      n[o] = on;
      pinCircuits += instance(cell, "pc" + k + std::to_string(c), n, "vpwr") + "\n";
      for (int r = 1; r <= 4; ++r)
        pinCircuits += instance(inv1, "pr" + k + std::to_string(c) + std::to_string(r), {{"A", on}, {"Y", on + "_" + std::to_string(r)}}, "vpwr") + "\n";
    }
    pinCircuits += instance(inv1, "pt" + k, {{"A", "drv"}, {"Y", "lump_" + k}}, "vpwr") + "\n";
    pinCircuits += "CPC" + k + " lump_" + k + " 0 8f\n";
    vectors += "let c" + k + " = 8e-15\nlet cp" + k + " = 0\nlet fp" + k + " = 0\nlet f" + k + " = 0\nlet cnext" + k + " = 0\nlet dr" + k + " = 0\n";
  }
  for (bool pinsRise : {true, false}) {
    // The pins rise when the driver's input falls.
    const std::string pwl = edgePwl(pinsRise ? fallEdge : riseEdge, td, vdd, !pinsRise);
    const std::string dd = pinsRise ? "fall" : "rise", pd = pinsRise ? "rise" : "fall";
    const std::string rail = pinsRise ? "vdd" : "0";
    edgeRuns += "* The pins " + std::string(pinsRise ? "rise" : "fall") + ".\nalter @vdrv[pwl] = [ " + pwl + " ]\n";
    edgeRuns += "let tw = " + num(td + 4 * tedge) + "\n";
    for (auto& k : kpins) edgeRuns += "let c" + k + " = 8e-15\n";
    // The window: doubled until every real and lumped node has reached its rail.
    edgeRuns += "let n = 0\nlet settled = 0\nwhile settled = 0\n";
    for (auto& k : kpins) edgeRuns += "  alter cpc" + k + " = $&c" + k + "\n";
    edgeRuns += "  let maxstep = tw/100/{{MAXSTEP_DIVISOR}}\n  let tsim = 1.01*tw\n  tran $&maxstep $&tsim 0 $&maxstep\n  let settled = 1\n";
    for (auto& k : kpins)
      for (const std::string& node : {"pin_" + k, "lump_" + k})
        edgeRuns += "  meas tran y" + node + " find v(" + node + ") at=$&tw\n  if abs(y" + node + " - " + rail +
                    ") > 0.01*vdd\n    let settled = 0\n  end\n";
    edgeRuns += "  destroy all\n  if settled = 0\n    let tw = 2*tw\n  end\n  let n = n + 1\n  if n > 8\n    let settled = 1\n  end\nend\n";
    // The secant search, all pins at once: six transients (nand3_2 at 0.35 V: the residual below 1e-4 after the fourth).
    for (auto& k : kpins) edgeRuns += "let cp" + k + " = 0\n";
    edgeRuns += "let n = 0\nwhile n < 6\n";
    for (auto& k : kpins) edgeRuns += "  alter cpc" + k + " = $&c" + k + "\n";
    edgeRuns += "  tran $&maxstep $&tsim 0 $&maxstep\n";
    for (auto& k : kpins) {
      edgeRuns += "  meas tran mdr" + k + " trig v(drv) val=" + num(vdd / 2) + " " + dd + "=1 targ v(pin_" + k + ") val=" + num(vdd / 2) + " " + pd + "=LAST\n";
      edgeRuns += "  meas tran mdl" + k + " trig v(drv) val=" + num(vdd / 2) + " " + dd + "=1 targ v(lump_" + k + ") val=" + num(vdd / 2) + " " + pd + "=LAST\n";
      edgeRuns += "  let dr" + k + " = mdr" + k + "\n";
      edgeRuns += "  let f" + k + " = mdl" + k + " - mdr" + k + "\n";
      edgeRuns += "  let cnext" + k + " = c" + k + "*mdr" + k + "/mdl" + k + "\n";
      edgeRuns += "  if cp" + k + " > 0\n    if abs(f" + k + " - fp" + k + ") > 0\n      let cnext" + k + " = c" + k + " - f" + k + "*(c" + k +
                  " - cp" + k + ")/(f" + k + " - fp" + k + ")\n    end\n  end\n";
      edgeRuns += "  if cnext" + k + " > 4*c" + k + "\n    let cnext" + k + " = 4*c" + k + "\n  end\n";
      edgeRuns += "  if cnext" + k + " < c" + k + "/4\n    let cnext" + k + " = c" + k + "/4\n  end\n";
      edgeRuns += "  if n < 5\n    let cp" + k + " = c" + k + "\n    let fp" + k + " = f" + k + "\n    let c" + k + " = cnext" + k + "\n  end\n";
    }
    edgeRuns += "  destroy all\n  let n = n + 1\nend\n";
    for (size_t idx = 0; idx < kpins.size(); ++idx) {
      const auto& k = kpins[idx];
      int pt = base + 2 * static_cast<int>(idx) + (pinsRise ? 0 : 1);
      edgeRuns += "let cpin = c" + k + "/4\nlet mis = abs(f" + k + ")/dr" + k + "\n";
      edgeRuns += "echo \"@@ " + std::to_string(pt) + " cap $&cpin\"\necho \"@@ " + std::to_string(pt) + " mismatch $&mis\"\n";
    }
  }
  vectors += "let cpin = 0\nlet mis = 0\n";
  for (size_t idx = 0; idx < kpins.size(); ++idx) {
    for (bool rises : {true, false}) {
      PinCapRun r;
      r.pin = inputs[idx];
      r.rises = rises;
      out.capRuns.push_back(r);
    }
  }
  DeckVars sv = common;
  sv["WINDOW"] = num(td + 4 * tedge);
  sv["NSTATES"] = std::to_string(nStates);
  sv["LEAK_CIRCUIT"] = leakCircuit;
  sv["PIN_CIRCUITS"] = pinCircuits;
  sv["VECTORS"] = vectors;
  sv["LEAK_STATES"] = leakStates;
  sv["EDGE_RUNS"] = edgeRuns;
  sv["OPTIONS"] = "{{OPTIONS}}";
  sv["MAX_TIMEPOINTS"] = "{{MAX_TIMEPOINTS}}";
  sv["MAXSTEP_DIVISOR"] = "{{MAXSTEP_DIVISOR}}";
  out.statics.label = "independent statics " + lib.name;
  out.statics.deck = DeckTemplate::fromText(DeckTemplate::load("verify/statics_check.sp").render(sv), "verify/statics_check.sp");
  out.statics.points = static_cast<int>(nStates + out.capRuns.size());
  for (unsigned s = 0; s < nStates; ++s) out.statics.pointMeasures.push_back({"leak", "level"});
  for (size_t k = 0; k < out.capRuns.size(); ++k) out.statics.pointMeasures.push_back({"cap", "mismatch"});
  return out;
}

void readArcResults(const DeckResult& r, std::vector<ArcRun>& runs, double slewDerate, size_t first) {
  for (size_t n = 0; n < runs.size(); ++n) {
    auto& run = runs[n];
    const size_t k = first + n;
    if (k >= r.points.size() || !r.points[k].ok) {
      run.flag = k < r.points.size() ? r.points[k].reason : "no result";
      continue;
    }
    auto& v = r.points[k].values;
    if (v.at("settled") < 0.5) {
      run.flag = "the output did not settle in the window";
      continue;
    }
    run.delay = v.at("delay");
    run.transition = v.at("transition") / slewDerate;
    run.energy = v.at("energy");
    run.measured = true;
  }
}

void readStaticsResults(const DeckResult& r, std::vector<LeakageRun>& leaks, std::vector<PinCapRun>& caps, double vdd) {
  for (size_t s = 0; s < leaks.size(); ++s)
    if (s < r.points.size() && r.points[s].ok) {
      leaks[s].watts = -vdd * r.points[s].values.at("leak");
      leaks[s].level = r.points[s].values.at("level") / vdd;
      leaks[s].measured = true;
    }
  for (size_t k = 0; k < caps.size(); ++k) {
    size_t p = leaks.size() + k;
    if (p >= r.points.size() || !r.points[p].ok) {
      caps[k].flag = p < r.points.size() ? r.points[p].reason : "no result";
      continue;
    }
    // The secant search must have met the real delay: a residual above 0.2 % is no capacitance.
    if (r.points[p].values.at("mismatch") > 2e-3) {
      caps[k].flag = "the lumped twin's delay did not meet the real one";
      continue;
    }
    caps[k].cap = r.points[p].values.at("cap");
    caps[k].measured = true;
  }
}

}  // namespace wudel::independent
