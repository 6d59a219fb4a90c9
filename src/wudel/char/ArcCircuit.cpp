#include "wudel/char/ArcCircuit.h"

#include <cctype>
#include <cstdio>
#include <set>

#include "wudel/kit/Kit.h"
#include "wudel/spice/CellInstance.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {
std::string node(const std::string& pin) {
  std::string n = "n_";
  for (char c : pin) n += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return n;
}
}  // namespace

std::string arcInputSource(const std::string& pin) { return "v" + node(pin); }

ArcEdges arcEdges(const Arc& arc) {
  ArcEdges e;
  e.outRisesFirst = arc.timingSense == "positive_unate" || (arc.timingSense == "non_unate" && arc.outputRisesWithInput);
  std::string a = e.outRisesFirst ? "rise" : "fall", b = e.outRisesFirst ? "fall" : "rise";
  e.firstTables[0] = "cell_" + a;
  e.firstTables[1] = a + "_transition";
  e.secondTables[0] = "cell_" + b;
  e.secondTables[1] = b + "_transition";
  return e;
}

DeckVars arcCircuitVars(const Kit& kit, const Subckt& cell, const Arc& arc, const Corner& corner,
                        const LibertyHeader& h) {
  std::map<std::string, std::string> nets = {{"VPWR", "vdd"}, {"VPB", "vdd"}, {"VGND", "0"}, {"VNB", "0"}};
  nets[arc.relatedPin] = node(arc.relatedPin);
  nets[arc.pin] = node(arc.pin);
  std::string sides, levels, inputs;
  // In pin order, so that every arc of a cell gives the same circuit.
  std::set<std::string> inputPins = {arc.relatedPin};
  for (auto& [pin, level] : arc.sideInputs) {
    nets[pin] = node(pin);
    std::string v = level ? deckNumber(corner.vdd) : "0";
    sides += "V" + node(pin) + " " + node(pin) + " 0 " + v + "\n";
    levels += "alter @" + arcInputSource(pin) + "[pwl] = [ 0 " + v + " 1 " + v + " ]\n";
    inputPins.insert(pin);
  }
  for (auto& pin : inputPins) inputs += "V" + node(pin) + " " + node(pin) + " 0 PWL(0 0 1 0)\n";
  // Outputs other than the measured one float, as they do in the shipped characterisation.
  for (auto& p : cell.signalPorts())
    if (!nets.count(p)) nets[p] = node(p);
  double v = corner.vdd;
  ArcEdges e = arcEdges(arc);
  auto edgeVars = [&](DeckVars& d, const std::string& tag, bool rising) {
    d[tag] = rising ? "rise" : "fall";
    d[tag + "_DELAY_V"] = deckNumber(v * (rising ? h.outputThresholdPctRise : h.outputThresholdPctFall) / 100);
    double lo = v * (rising ? h.slewLowerPctRise : h.slewLowerPctFall) / 100;
    double hi = v * (rising ? h.slewUpperPctRise : h.slewUpperPctFall) / 100;
    d[tag + "_FROM_V"] = deckNumber(rising ? lo : hi);
    d[tag + "_TO_V"] = deckNumber(rising ? hi : lo);
  };
  DeckVars d = {{"COMBINED_LIB", kit.combinedLib()},
                {"PROCESS", corner.process},
                {"CELL_NETLIST", kit.cellNetlist()},
                {"TEMP", deckNumber(corner.tempC)},
                {"VDD", deckNumber(v)},
                {"IN_NODE", node(arc.relatedPin)},
                {"IN_SOURCE", arcInputSource(arc.relatedPin)},
                {"INPUT_SOURCES", inputs.substr(0, inputs.size() - 1)},
                {"SIDE_LEVELS", levels.empty() ? "* no side inputs" : levels.substr(0, levels.size() - 1)},
                {"OUT_NODE", node(arc.pin)},
                {"SIDE_SOURCES", sides.empty() ? "* no side inputs" : sides.substr(0, sides.size() - 1)},
                {"INSTANCE", cellInstance(cell, "1", nets)},
                {"IN_RISE_V", deckNumber(v * h.inputThresholdPctRise / 100)},
                {"IN_FALL_V", deckNumber(v * h.inputThresholdPctFall / 100)}};
  edgeVars(d, "E1", e.outRisesFirst);
  edgeVars(d, "E2", !e.outRisesFirst);
  return d;
}

}  // namespace wudel
