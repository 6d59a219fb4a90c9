#include "wudel/char/Leakage.h"


#include "wudel/char/InputVectors.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/Engine.h"

namespace wudel {

namespace {
// The bit vectors of every input and, in *apply, the lines that set the inputs to vector k.
std::string leakageVectorBits(const CellPins& pins, std::string* apply, const std::string& indent, SourceName source) {
  int nvec = vectorCount(pins);
  std::string bits;
  for (size_t j = 0; j < pins.inputs.size(); ++j) {
    std::string name = "bit_" + inputNode(pins.inputs[j]).substr(3);
    bits += "compose " + name + " values";
    for (int k = 0; k < nvec; ++k) bits += inputBit(k, j, pins.inputs.size()) ? " 1" : " 0";
    bits += "\n";
    *apply += indent + "alter " + source(pins.inputs[j]) + " dc = vsup*" + name + "[k]\n";
  }
  return bits;
}
}  // namespace

std::string leakageBlock(const CellPins& pins, double vdd, int firstPoint, SourceName source) {
  std::string apply;
  std::string bits = leakageVectorBits(pins, &apply, "  ", source);
  return "* Leakage per input state (points " + std::to_string(firstPoint) + " on, vector k = point - " +
         std::to_string(firstPoint) + ", first input = most significant bit): DC operating point,\n"
         "* power = VDD * (-i(VDD)). Leakage is picoamperes: abstol 1e-15 A as in leakage.sp.\n"
         "option abstol=1e-15\n"
         "let vsup = " + deckNumber(vdd) + "\n"
         "let nvec = " + std::to_string(vectorCount(pins)) + "\n" + bits +
         "let k = 0\n"
         "while k < nvec\n" + apply +
         "  op\n"
         "  let power = -vsup*i(vdd)\n"
         "  let p = k + " + std::to_string(firstPoint) + "\n"
         "  echo \"@@ $&p power $&power\"\n"
         "  destroy all\n"
         "  let k = k + 1\n"
         "end\n";
}

CellLeakage parseLeakage(const std::string& cell, const Corner& corner, const CellPins& pins,
                         const std::vector<PointResult>& points, size_t firstPoint, const LibertyHeader& header) {
  CellLeakage c;
  c.cell = cell;
  c.corner = corner;
  double sum = 0;
  bool all = true;
  for (int k = 0; k < vectorCount(pins); ++k) {
    LeakageState s;
    s.when = whenString(pins, k);
    auto& p = points.at(firstPoint + static_cast<size_t>(k));
    if (p.ok) {
      s.value = p.values.at("power") / header.leakageScale;
      sum += *s.value;
    } else {
      s.flag = p.reason;
      all = false;
    }
    c.states.push_back(s);
  }
  if (all && !c.states.empty()) c.cellLeakage = sum / static_cast<double>(c.states.size());
  return c;
}

std::vector<CellLeakage> measureLeakage(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                        const LibertyHeader& header,
                                        const std::vector<std::pair<std::string, Corner>>& jobs) {
  std::vector<DeckJob> decks;
  std::vector<CellPins> pinsOf;
  for (auto& [cell, corner] : jobs) {
    const Subckt& sc = netlist.cell(cell);
    CellPins pins = cellPins(sc);
    pinsOf.push_back(pins);
    int nvec = vectorCount(pins);
    std::string apply;
    std::string bits = leakageVectorBits(pins, &apply, "  ", inputSource);
    DeckJob job;
    job.label = "leakage " + cell + " " + corner.name();
    job.deck = DeckTemplate::load("leakage.sp");
    job.vars = {{"CELL", cell},
                {"COMBINED_LIB", kit.combinedLib()},
                {"PROCESS", corner.process},
                {"CELL_NETLIST", kit.cellNetlist()},
                {"TEMP", deckNumber(corner.tempC)},
                {"VDD", deckNumber(corner.vdd)},
                {"SOURCES", inputSources(pins, false)},
                {"INSTANCE", cellInstance(sc, pins)},
                {"VECTOR_COUNT", std::to_string(nvec)},
                {"VECTOR_BITS", bits},
                {"APPLY", apply}};
    job.points = nvec;
    job.measures = {"power"};
    decks.push_back(std::move(job));
  }
  auto results = engine.runAll(decks, "leakage");
  std::vector<CellLeakage> out;
  for (size_t n = 0; n < jobs.size(); ++n)
    out.push_back(parseLeakage(jobs[n].first, jobs[n].second, pinsOf[n], results[n].points, 0, header));
  return out;
}

}  // namespace wudel
