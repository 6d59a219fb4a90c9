#include "wudel/char/Leakage.h"

#include <sstream>

#include "wudel/char/InputVectors.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/Engine.h"

namespace wudel {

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
    std::string bits, apply;
    for (size_t j = 0; j < pins.inputs.size(); ++j) {
      std::string name = "bit_" + inputNode(pins.inputs[j]).substr(3);
      bits += "compose " + name + " values";
      for (int k = 0; k < nvec; ++k) bits += inputBit(k, j, pins.inputs.size()) ? " 1" : " 0";
      bits += "\n";
      apply += "  alter " + inputSource(pins.inputs[j]) + " dc = vsup*" + name + "[k]\n";
    }
    std::ostringstream temp;
    temp << corner.tempC;
    DeckJob job;
    job.label = "leakage " + cell + " " + corner.name();
    job.deck = DeckTemplate::load("leakage.sp");
    job.vars = {{"CELL", cell},
                {"COMBINED_LIB", kit.combinedLib()},
                {"PROCESS", corner.process},
                {"CELL_NETLIST", kit.cellNetlist()},
                {"TEMP", temp.str()},
                {"VDD", spiceNumber(corner.vdd)},
                {"SOURCES", inputSources(pins, false)},
                {"INSTANCE", cellInstance(sc, pins)},
                {"VECTOR_COUNT", std::to_string(nvec)},
                {"VECTOR_BITS", bits},
                {"APPLY", apply}};
    job.points = nvec;
    job.measures = {"power"};
    job.timeoutSeconds = 600;
    decks.push_back(std::move(job));
  }
  auto results = engine.runAll(decks, "leakage");
  std::vector<CellLeakage> out;
  for (size_t n = 0; n < jobs.size(); ++n) {
    CellLeakage c;
    c.cell = jobs[n].first;
    c.corner = jobs[n].second;
    double sum = 0;
    bool all = true;
    for (int k = 0; k < vectorCount(pinsOf[n]); ++k) {
      LeakageState s;
      s.when = whenString(pinsOf[n], k);
      auto& p = results[n].points[static_cast<size_t>(k)];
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
    out.push_back(std::move(c));
  }
  return out;
}

}  // namespace wudel
