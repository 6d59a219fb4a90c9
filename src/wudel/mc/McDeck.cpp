#include "wudel/mc/McDeck.h"

#include "wudel/char/ArcCircuit.h"
#include "wudel/char/InputWave.h"

#include "wudel/char/SlewRamp.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <sstream>

#include "wudel/kit/Kit.h"
#include "wudel/spice/StepControl.h"
#include "wudel/util/Error.h"
#include "wudel/util/Text.h"

namespace wudel {

namespace {
std::string num(double v) { return deckNumber(v); }
std::string node(const std::string& pin) { return "n_" + lower(pin); }
}  // namespace

const std::vector<std::string>& mcMeasures() {
  static const std::vector<std::string> m = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  return m;
}

// The same Liberty slew definition as the NLDM decks (char/SlewRamp.h), in seconds.
double fullSwingRampSeconds(double libSlew, const LibertyHeader& h) { return fullSwingRamp(libSlew, h, true) * h.timeScale; }

double McDeckSpec::edgeSpan(size_t row, const LibertyHeader& h) const {
  if (!edges) return fullSwingRampSeconds(grid.slews.at(row), h);
  return std::max(edges->rise.at(row).back(), edges->fall.at(row).back());
}

DeckJob mcSampleJob(const Kit& kit, const LibertyHeader& header, const McDeckSpec& spec) {
  const Subckt& cell = *spec.cell;
  size_t per = spec.grid.points(), total = per * spec.arcs.size();
  if (spec.arcs.empty() || per == 0) throw Error("mc: " + cell.name + " has no arc or an empty grid");
  if (spec.halfTimes.size() != total || spec.stopTimes.size() != total)
    throw Error("mc: stop times do not match the points of " + cell.name);
  if (header.inputThresholdPctRise != header.outputThresholdPctRise ||
      header.inputThresholdPctRise != header.inputThresholdPctFall ||
      header.outputThresholdPctRise != header.outputThresholdPctFall)
    throw Error("mc: the deck assumes one delay threshold for all edges");

  std::ostringstream sources, dut, loadCaps;
  std::string vdd = num(spec.corner.vdd);
  for (auto& port : cell.ports) {
    if (port == "VPWR" || port == "VPB") dut << "vpwr ";
    else if (port == "VGND" || port == "VNB") dut << "vgnd ";
    else dut << node(port) << " ";
  }
  for (auto& pin : cell.signalPorts()) {
    bool isOutput = false;
    for (auto& a : spec.arcs) isOutput |= a.pin == pin;
    if (isOutput) loadCaps << "Cload_" << lower(pin) << " " << node(pin) << " 0 1f\n";
    else sources << "V" << lower(pin) << " " << node(pin) << " 0 PWL(0 0 1 0)\n";
  }

  auto block = DeckTemplate::load("mc_arc_block.sp");
  // Every arc of the sample drives the same edges (per grid slew row).
  const EdgeSpans spans = inputEdgeSpans(spec.edges, spec.grid.slews, header);
  const DeckVars wave = inputWaveVars(spec.edges, spec.grid.slews.size(), spec.corner.vdd);
  std::string blocks;
  for (size_t a = 0; a < spec.arcs.size(); ++a) {
    const Arc& arc = spec.arcs[a];
    const std::string& output = arc.pin;
    std::string alters;
    for (auto& [pin, level] : arc.sideInputs)
      alters += "alter @v" + lower(pin) + "[pwl] = [ 0 " + (level ? vdd : "0") + " 1 " + (level ? vdd : "0") + " ]\n";
    std::vector<double> rows, caps, halves(spec.halfTimes.begin() + a * per, spec.halfTimes.begin() + (a + 1) * per),
        stops(spec.stopTimes.begin() + a * per, spec.stopTimes.begin() + (a + 1) * per);
    for (size_t r = 0; r < spec.grid.slews.size(); ++r) {
      for (double l : spec.grid.loads) {
        rows.push_back(static_cast<double>(r));
        caps.push_back(l * header.capScale);
      }
    }
    bool rises = arc.outputRisesWithInput;
    blocks += block.render({{"WAVE_SETUP", wave.at("WAVE_SETUP")},
                            {"FILL_RISE", wave.at("FILL_RISE")},
                            {"FILL_FALL", wave.at("FILL_FALL")},{"ARC_LABEL", arc.relatedPin + " -> " + arc.pin},
                            {"RELATED", arc.relatedPin},
                            {"RELATED_LC", lower(arc.relatedPin)},
                            {"RELATED_NODE", node(arc.relatedPin)},
                            {"OUTPUT_NODE", node(output)},
                            {"LOAD_CAP", "cload_" + lower(output)},
                            {"POINTS", std::to_string(per)},
                            {"SIDE_ALTERS", alters},
                            {"RISE_RAMPS", deckNumbers(spans.rise)},
                            {"FALL_RAMPS", deckNumbers(spans.fall)},
                            {"ROWS", deckNumbers(rows)},
                            {"CAPS", deckNumbers(caps)},
                            {"THALFS", deckNumbers(halves)},
                            {"TSTOPS", deckNumbers(stops)},
                            {"OUT_AFTER_RISE", rises ? "rise" : "fall"},
                            {"OUT_AFTER_FALL", rises ? "fall" : "rise"},
                            {"Q_IN_RISE", rises ? "cell_rise" : "cell_fall"},
                            {"Q_IN_FALL", rises ? "cell_fall" : "cell_rise"}});
  }

  DeckJob job;
  job.label = "mc " + cell.name + " " + spec.corner.name() + " " + spec.section + " seed " + std::to_string(spec.seed);
  job.deck = DeckTemplate::load("mc_sample.sp");
  job.vars = {{"COMBINED_LIB", kit.combinedLib()},
              {"SECTION", spec.section},
              {"CELL_NETLIST", kit.cellNetlist()},
              {"TEMP", num(spec.corner.tempC)},
              {"SEED", std::to_string(spec.seed)},
              {"STEP_CONTROL", stepControlOptions(spec.corner.vdd, stepControlCurrentScale(cell))},
              {"VDD", vdd},
              {"INPUT_SOURCES", sources.str()},
              {"DUT_NODES", dut.str()},
              {"CELL", cell.name},
              {"LOAD_CAPS", loadCaps.str()},
              {"DELAY_FRAC", num(header.inputThresholdPctRise / 100)},
              {"SLEW_LO_FRAC", num(header.slewLowerPctRise / 100)},
              {"SLEW_HI_FRAC", num(header.slewUpperPctRise / 100)},
              {"ARC_BLOCKS", blocks}};
  job.points = static_cast<int>(total);
  job.measures = mcMeasures();
  // A sample that does not settle in its stop time will not settle on a tighter rung either.
  job.maxAttempts = 2;
  return job;
}

}  // namespace wudel
