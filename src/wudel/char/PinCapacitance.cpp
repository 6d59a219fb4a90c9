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
               double vdd, double slewS, const LibertyHeader& h, int point) {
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
    std::string v = spiceNumber(it != side.end() && it->second ? vdd : 0.0);
    o << "alter @" << inputSource(pins.inputs[j]) << "[pwl] = [ 0 " << v << " 1 " << v << " ]\n";
  }
  std::string v0 = spiceNumber(rising ? 0.0 : vdd), v1 = spiceNumber(rising ? vdd : 0.0);
  o << "alter @" << inputSource(pin) << "[pwl] = [ 0 " << v0 << " " << spiceNumber(t0) << " " << v0 << " "
    << spiceNumber(t1) << " " << v1 << " ]\n";
  o << "let maxstep = " << spiceNumber(ramp / 50) << "/div\n";
  o << "tran $&maxstep " << spiceNumber(tstop) << " 0 $&maxstep\n";
  o << "meas tran q integ i(" << inputSource(pin) << ") from=" << spiceNumber(ta) << " to=" << spiceNumber(tb) << "\n";
  o << "echo \"@@ " << point << " charge $&q\"\n";
  o << "destroy all\n";
  return {o.str(), (hi - lo) * vdd};
}

}  // namespace

namespace {

// One pin_cap.sp deck per job; with `leakage`, the leakage operating points follow the edges.
std::vector<DeckJob> pinCapDecks(const Kit& kit, const CellNetlist& netlist, const LibertyHeader& header,
                                 const std::vector<PinCapJob>& jobs, bool leakage,
                                 std::vector<std::vector<double>>& swings, std::vector<CellPins>& pinsOf) {
  std::vector<DeckJob> decks;
  swings.assign(jobs.size(), {});
  for (size_t n = 0; n < jobs.size(); ++n) {
    auto& j = jobs[n];
    const Subckt& sc = netlist.cell(j.cell);
    CellPins pins = cellPins(sc);
    pinsOf.push_back(pins);
    double slewS = j.setup.slewNs * header.timeScale;
    double loadF = j.setup.loadPf * header.capScale;
    DeckJob job;
    job.label = (leakage ? "pin-cap+leakage " : "pin-cap ") + j.cell + " " + j.corner.name();
    job.deck = DeckTemplate::load("pin_cap.sp");
    std::ostringstream temp;
    temp << j.corner.tempC;
    std::string loads, edges;
    for (auto& out : pins.outputs) loads += "C_" + outputNode(out) + " " + outputNode(out) + " 0 " + spiceNumber(loadF) + "\n";
    int point = 0;
    for (size_t i = 0; i < pins.inputs.size(); ++i) {
      auto it = j.sides.find(pins.inputs[i]);
      std::map<std::string, bool> side = it == j.sides.end() ? std::map<std::string, bool>{} : it->second;
      for (bool rising : {true, false}) {
        Edge e = edgeBlock(pins, i, rising, side, j.corner.vdd, slewS, header, point++);
        edges += e.text;
        swings[n].push_back(e.swing);
      }
    }
    job.pointMeasures.assign(static_cast<size_t>(point), {"charge"});
    std::string leak = "* (leakage in leakage.sp)";
    if (leakage) {
      leak = leakageBlock(pins, j.corner.vdd, point);
      job.pointMeasures.resize(static_cast<size_t>(point + vectorCount(pins)), {"power"});
    }
    job.vars = {{"CELL", j.cell},
                {"COMBINED_LIB", kit.combinedLib()},
                {"PROCESS", j.corner.process},
                {"CELL_NETLIST", kit.cellNetlist()},
                {"TEMP", temp.str()},
                {"VDD", spiceNumber(j.corner.vdd)},
                {"SLEW", spiceNumber(slewS)},
                {"LOAD", spiceNumber(loadF)},
                {"SOURCES", inputSources(pins, true)},
                {"INSTANCE", cellInstance(sc, pins)},
                {"LOADS", loads},
                {"EDGES", edges},
                {"LEAKAGE", leak}};
    job.points = static_cast<int>(job.pointMeasures.size());
    job.timeoutSeconds = 900;
    // A few seconds each: beside the NLDM decks (char) they only fill the slots those leave free.
    job.filler = true;
    decks.push_back(std::move(job));
  }
  return decks;
}

std::vector<PinCapacitance> parsePinCaps(const CellPins& pins, const DeckResult& r, const std::vector<double>& swings,
                                         const LibertyHeader& header) {
  std::vector<PinCapacitance> out;
  for (size_t i = 0; i < pins.inputs.size(); ++i) {
    PinCapacitance c;
    c.pin = pins.inputs[i];
    for (int e = 0; e < 2; ++e) {
      auto& p = r.points[2 * i + static_cast<size_t>(e)];
      if (!p.ok) {
        c.flag += std::string(c.flag.empty() ? "" : "; ") + (e == 0 ? "rise: " : "fall: ") + p.reason;
        continue;
      }
      double cap = std::fabs(p.values.at("charge")) / swings[2 * i + static_cast<size_t>(e)] / header.capScale;
      (e == 0 ? c.rise : c.fall) = cap;
    }
    out.push_back(c);
  }
  return out;
}

}  // namespace

std::vector<std::vector<PinCapacitance>> measurePinCapacitance(Engine& engine, const Kit& kit,
                                                               const CellNetlist& netlist,
                                                               const LibertyHeader& header,
                                                               const std::vector<PinCapJob>& jobs) {
  std::vector<std::vector<double>> swings;
  std::vector<CellPins> pinsOf;
  auto decks = pinCapDecks(kit, netlist, header, jobs, false, swings, pinsOf);
  auto results = engine.runAll(decks, "pin capacitance");
  std::vector<std::vector<PinCapacitance>> out;
  for (size_t n = 0; n < jobs.size(); ++n) out.push_back(parsePinCaps(pinsOf[n], results[n], swings[n], header));
  return out;
}

std::vector<CellStatics> measurePinCapAndLeakage(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                                 const LibertyHeader& header, const std::vector<PinCapJob>& jobs) {
  std::vector<std::vector<double>> swings;
  std::vector<CellPins> pinsOf;
  auto decks = pinCapDecks(kit, netlist, header, jobs, true, swings, pinsOf);
  auto results = engine.runAll(decks, "pin capacitance and leakage");
  std::vector<CellStatics> out;
  for (size_t n = 0; n < jobs.size(); ++n)
    out.push_back({parsePinCaps(pinsOf[n], results[n], swings[n], header),
                   parseLeakage(jobs[n].cell, jobs[n].corner, pinsOf[n], results[n].points, 2 * pinsOf[n].inputs.size(),
                                header)});
  return out;
}

}  // namespace wudel
