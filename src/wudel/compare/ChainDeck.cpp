#include "wudel/compare/ChainDeck.h"

#include <cstdio>
#include <sstream>

#include "wudel/kit/Kit.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {
std::string num(double v) { return deckNumber(v); }
}  // namespace

std::string chainStages(const Subckt& cell, const Arc& arc) {
  std::ostringstream o;
  for (int k = 1; k <= kChainStages; ++k) {
    o << "X" << k;
    for (auto& port : cell.ports) {
      std::string node;
      if (port == "VGND" || port == "VNB") node = "0";
      else if (port == "VPWR" || port == "VPB") node = "vdd";
      else if (port == arc.relatedPin) node = "n" + std::to_string(k - 1);
      else if (port == arc.pin) node = "n" + std::to_string(k);
      else if (auto it = arc.sideInputs.find(port); it != arc.sideInputs.end()) node = it->second ? "vdd" : "0";
      else node = "open_" + port + "_" + std::to_string(k);  // another output of the cell
      o << " " << node;
    }
    o << " " << cell.name << "\n";
  }
  return o.str();
}

DeckJob chainJob(const ChainSpec& spec, const Subckt& cell, const Kit& kit, const std::string& lawDevices) {
  if (spec.vdds.empty()) throw Error("compare: chain " + spec.name + " has no VDD");
  DeckJob job;
  job.label = "chain " + spec.name + " " + spec.process + " " + num(spec.tempC) + "C" + (spec.tag.empty() ? "" : " " + spec.tag);
  job.deck = DeckTemplate::load("chain.sp");
  std::string vdds;
  for (double v : spec.vdds) vdds += (vdds.empty() ? "" : " ") + num(v);
  bool inverting = spec.arc.timingSense == "negative_unate";
  job.vars = {{"COMBINED_LIB", kit.combinedLib()},
              {"PROCESS", spec.process},
              {"CELL_NETLIST", kit.cellNetlist()},
              {"PARAMS", spec.params.empty() ? "* no parameter shift" : spec.params},
              {"LAW_DEVICES", lawDevices.empty() ? "* the kit's transistors: no law device stands in" : lawDevices},
              {"TEMP", num(spec.tempC)},
              {"VDD0", num(spec.vdds.front())},
              {"STAGES", chainStages(cell, spec.arc)},
              {"LOAD", num(kChainLoadFarads)},
              {"VDDS", vdds},
              {"HALF0", "100p"},
              {"SETTLE_FRACTION", num(kSettleFraction)},
              {"MAX_DOUBLINGS", "40"},
              {"IN_EDGE_FOR_FALL", inverting ? "rise" : "fall"},
              {"IN_EDGE_FOR_RISE", inverting ? "fall" : "rise"}};
  job.points = static_cast<int>(spec.vdds.size());
  job.measures = {"tphl", "tplh", "tstop"};
  return job;
}

std::vector<ChainPoint> chainPoints(const ChainSpec& spec, const DeckResult& result) {
  std::vector<ChainPoint> out;
  for (size_t i = 0; i < spec.vdds.size(); ++i) {
    ChainPoint p;
    p.vdd = spec.vdds[i];
    if (i < result.points.size() && result.points[i].ok) {
      auto& v = result.points[i].values;
      p.tphl = v.at("tphl");
      p.tplh = v.at("tplh");
      p.stopTime = v.at("tstop");
      p.ok = p.tphl > 0 && p.tplh > 0;
      if (!p.ok) p.reason = "non-positive delay measured";
    } else {
      p.reason = i < result.points.size() ? result.points[i].reason : "not run";
    }
    out.push_back(p);
  }
  return out;
}

}  // namespace wudel
