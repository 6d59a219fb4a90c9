#include "wudel/char/PinCapacitance.h"

#include <cmath>
#include <sstream>

#include "wudel/char/FunctionalFloor.h"
#include "wudel/char/InputVectors.h"
#include "wudel/char/Leakage.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/Engine.h"
#include "wudel/spice/StepControl.h"
#include "wudel/util/Error.h"

namespace wudel {

SideInputs sideInputsFromFloor(const FloorResult& floor) {
  SideInputs s;
  size_t n = floor.pins.inputs.size();
  for (size_t j = 0; j < n && j < floor.sensitisingVector.size(); ++j) {
    int k = floor.sensitisingVector[j];
    if (k < 0) continue;
    auto& m = s[floor.pins.inputs[j]];
    for (size_t i = 0; i < n; ++i)
      if (i != j) m[floor.pins.inputs[i]] = inputBit(k, i, n);
  }
  return s;
}

SideInputs sideInputsFromArcs(const std::vector<Arc>& arcs) {
  SideInputs s;
  for (auto& a : arcs)
    if (!s.count(a.relatedPin)) s[a.relatedPin] = a.sideInputs;
  return s;
}

std::optional<double> pinCapacitance(const PinCapacitance& c) {
  if (!c.rise || !c.fall) return std::nullopt;
  return (*c.rise + *c.fall) / 2;
}

namespace {

struct Edge {
  std::string text;
  double swing;  // volts between the two threshold crossings
};

// One edge of one input: side inputs as constant PWLs, the ramp, the charge over the window.
Edge edgeBlock(const CellPins& pins, size_t input, bool rising, const std::map<std::string, bool>& side,
               double vdd, double slewS, const LibertyHeader& h, int point, SourceName source) {
  double lo = (rising ? h.slewLowerPctRise : h.slewLowerPctFall) / 100.0;
  double hi = (rising ? h.slewUpperPctRise : h.slewUpperPctFall) / 100.0;
  double ramp = slewS / h.slewDerate / (hi - lo);
  double t0 = ramp, t1 = 2 * ramp, tstop = 3 * ramp;
  // A falling ramp crosses the upper threshold first.
  double ta = t0 + (rising ? lo : 1 - hi) * ramp, tb = t0 + (rising ? hi : 1 - lo) * ramp;
  const std::string& pin = pins.inputs[input];
  std::ostringstream o;
  o << "* point " << point << ": " << pin << (rising ? " rise" : " fall") << ", other inputs";
  for (size_t j = 0; j < pins.inputs.size(); ++j)
    if (j != input) {
      auto it = side.find(pins.inputs[j]);
      o << " " << pins.inputs[j] << "=" << (it != side.end() && it->second ? 1 : 0);
    }
  o << "\n";
  for (size_t j = 0; j < pins.inputs.size(); ++j) {
    if (j == input) continue;
    auto it = side.find(pins.inputs[j]);
    std::string v = deckNumber(it != side.end() && it->second ? vdd : 0.0);
    o << "alter @" << source(pins.inputs[j]) << "[pwl] = [ 0 " << v << " 1 " << v << " ]\n";
  }
  std::string v0 = deckNumber(rising ? 0.0 : vdd), v1 = deckNumber(rising ? vdd : 0.0);
  o << "alter @" << source(pin) << "[pwl] = [ 0 " << v0 << " " << deckNumber(t0) << " " << v0 << " "
    << deckNumber(t1) << " " << v1 << " ]\n";
  o << "let maxstep = " << deckNumber(ramp / 50) << "/div\n";
  o << "tran $&maxstep " << deckNumber(tstop) << " 0 $&maxstep\n";
  // The trapezoid of the current (integ) read at both times: `meas integ` is off on the unevenly
  // spaced steps of a deck with truncation-error step control (arc_block.inc).
  o << "let qs = integ(i(" << source(pin) << "))\n";
  o << "meas tran qa find qs at=" << deckNumber(ta) << "\n";
  o << "meas tran qb find qs at=" << deckNumber(tb) << "\n";
  o << "let q = qb - qa\n";
  o << "echo \"@@ " << point << " charge $&q\"\n";
  o << "destroy all\n";
  return {o.str(), (hi - lo) * vdd};
}

}  // namespace

StaticsBlock staticsBlock(const CellNetlist& netlist, const LibertyHeader& header, const PinCapJob& job,
                          int firstPoint, bool leakage, SourceName source, const std::string& load) {
  StaticsBlock b;
  b.firstPoint = firstPoint;
  b.pins = cellPins(netlist.cell(job.cell));
  double slewS = job.setup.slewNs * header.timeScale;
  if (!load.empty()) {
    if (b.pins.outputs.size() != 1)
      throw Error("pin capacitance of " + job.cell + ": a deck with one load capacitor serves one-output cells only");
    b.edges += "* Pin capacitance: the output loaded with " + deckNumber(job.setup.loadPf * header.capScale) +
              " F, as pin_cap.sp loads it.\nalter " + load + " " + deckNumber(job.setup.loadPf * header.capScale) +
              "\nlet div = {{MAXSTEP_DIVISOR}}\n";
  }
  int point = firstPoint;
  for (size_t i = 0; i < b.pins.inputs.size(); ++i) {
    auto it = job.sides.find(b.pins.inputs[i]);
    std::map<std::string, bool> side = it == job.sides.end() ? std::map<std::string, bool>{} : it->second;
    for (bool rising : {true, false}) {
      Edge e = edgeBlock(b.pins, i, rising, side, job.corner.vdd, slewS, header, point++, source);
      b.edges += e.text;
      b.swings.push_back(e.swing);
    }
  }
  b.measures.assign(static_cast<size_t>(point - firstPoint), {"charge"});
  if (leakage) {
    b.leakage = leakageBlock(b.pins, job.corner.vdd, point, source);
    b.measures.resize(b.measures.size() + static_cast<size_t>(vectorCount(b.pins)), {"power"});
  }
  return b;
}

namespace {

std::vector<PinCapacitance> parsePinCaps(const StaticsBlock& b, const std::vector<PointResult>& points,
                                         const LibertyHeader& header) {
  std::vector<PinCapacitance> out;
  for (size_t i = 0; i < b.pins.inputs.size(); ++i) {
    PinCapacitance c;
    c.pin = b.pins.inputs[i];
    for (size_t e = 0; e < 2; ++e) {
      auto& p = points.at(static_cast<size_t>(b.firstPoint) + 2 * i + e);
      if (!p.ok) {
        c.flag += std::string(c.flag.empty() ? "" : "; ") + (e == 0 ? "rise: " : "fall: ") + p.reason;
        continue;
      }
      double cap = std::fabs(p.values.at("charge")) / b.swings[2 * i + e] / header.capScale;
      (e == 0 ? c.rise : c.fall) = cap;
    }
    out.push_back(c);
  }
  return out;
}

// One pin_cap.sp deck per job; with `leakage`, the leakage operating points follow the edges.
std::vector<DeckJob> pinCapDecks(const Kit& kit, const CellNetlist& netlist, const LibertyHeader& header,
                                 const std::vector<PinCapJob>& jobs, bool leakage, std::vector<StaticsBlock>& blocks) {
  std::vector<DeckJob> decks;
  for (auto& j : jobs) {
    const Subckt& sc = netlist.cell(j.cell);
    blocks.push_back(staticsBlock(netlist, header, j, 0, leakage, inputSource, ""));
    const StaticsBlock& b = blocks.back();
    double loadF = j.setup.loadPf * header.capScale;
    DeckJob job;
    job.mergeParallelFingers = true;
    job.label = (leakage ? "pin-cap+leakage " : "pin-cap ") + j.cell + " " + j.corner.name();
    job.deck = DeckTemplate::load("pin_cap.sp");
    std::string loads;
    for (auto& out : b.pins.outputs) loads += "C_" + outputNode(out) + " " + outputNode(out) + " 0 " + deckNumber(loadF) + "\n";
    job.pointMeasures = b.measures;
    job.vars = {{"CELL", j.cell},
                {"COMBINED_LIB", kit.combinedLib()},
                {"PROCESS", j.corner.process},
                {"CELL_NETLIST", kit.cellNetlist()},
                {"TEMP", deckNumber(j.corner.tempC)},
                {"VDD", deckNumber(j.corner.vdd)},
                {"SLEW", deckNumber(j.setup.slewNs * header.timeScale)},
                {"LOAD", deckNumber(loadF)},
                {"STEP_CONTROL", stepControlOptions(j.corner.vdd, stepControlCurrentScale(sc))},
                {"SOURCES", inputSources(b.pins, true)},
                {"INSTANCE", cellInstance(sc, b.pins)},
                {"LOADS", loads},
                {"EDGES", b.edges},
                {"LEAKAGE", leakage ? b.leakage : "* (leakage in leakage.sp)"}};
    job.points = static_cast<int>(job.pointMeasures.size());
    // A few seconds each: beside the NLDM decks (char) they only fill the slots those leave free.
    job.filler = true;
    decks.push_back(std::move(job));
  }
  return decks;
}

}  // namespace

CellStatics parseStatics(const PinCapJob& job, const StaticsBlock& b, const std::vector<PointResult>& points,
                         const LibertyHeader& header) {
  return {parsePinCaps(b, points, header),
          parseLeakage(job.cell, job.corner, b.pins, points, static_cast<size_t>(b.firstPoint) + 2 * b.pins.inputs.size(),
                       header)};
}

std::vector<std::vector<PinCapacitance>> measurePinCapacitance(Engine& engine, const Kit& kit,
                                                               const CellNetlist& netlist,
                                                               const LibertyHeader& header,
                                                               const std::vector<PinCapJob>& jobs) {
  std::vector<StaticsBlock> blocks;
  auto decks = pinCapDecks(kit, netlist, header, jobs, false, blocks);
  auto results = engine.runAll(decks, "pin capacitance");
  std::vector<std::vector<PinCapacitance>> out;
  for (size_t n = 0; n < jobs.size(); ++n) out.push_back(parsePinCaps(blocks[n], results[n].points, header));
  return out;
}

std::vector<CellStatics> measurePinCapAndLeakage(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                                 const LibertyHeader& header, const std::vector<PinCapJob>& jobs) {
  std::vector<StaticsBlock> blocks;
  auto decks = pinCapDecks(kit, netlist, header, jobs, true, blocks);
  auto results = engine.runAll(decks, "pin capacitance and leakage");
  std::vector<CellStatics> out;
  for (size_t n = 0; n < jobs.size(); ++n) out.push_back(parseStatics(jobs[n], blocks[n], results[n].points, header));
  return out;
}

}  // namespace wudel
