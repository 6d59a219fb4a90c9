#pragma once
#include <map>
#include <string>
#include <vector>

#include "wudel/kit/CellNetlist.h"
#include "wudel/logic/Arc.h"
#include "wudel/spice/Engine.h"

namespace wudel {

class Kit;

// A five-stage chain of one cell through one arc (the thesis's inverter-chain workload): the arc's
// input of stage k is driven by the arc's output of stage k-1, side inputs tied per Arc::sideInputs,
// and stage 5 drives the thesis's fixed external load.
struct ChainSpec {
  std::string name;            // inv_1, a21oi_2.B1 ...
  Arc arc;                     // cell, relatedPin, pin, timingSense, sideInputs
  std::string process = "tt";
  double tempC = 25;
  std::vector<double> vdds;    // every VDD of the configuration, one deck holds them all
  std::string params;          // extra .param lines (Vth shifts), "" for none
  std::string tag;             // perturbation label, "" for nominal
};

constexpr int kChainStages = 5;
constexpr int kMeasuredStage = 3;            // stage 3 input (n2) to stage 3 output (n3)
constexpr double kChainLoadFarads = 10e-12;  // thesis section 5.5: 10 pF on the chain
constexpr double kSettleFraction = 0.01;     // of VDD, against the output's own DC level

// One VDD of a chain: both output edges of the measured stage, or a flag.
struct ChainPoint {
  double vdd = 0;
  bool ok = false;
  double tphl = 0, tplh = 0;  // s, output falling / rising
  double stopTime = 0;        // s, the settled stop time the doubling found
  std::string reason;
};

std::string chainStages(const Subckt& cell, const Arc& arc);
// The chain of `cell` (its ports and name: the kit's cell, or a played cell defined by
// `lawDevices`, the subckt text the deck carries for it; empty for the kit's transistors).
DeckJob chainJob(const ChainSpec& spec, const Subckt& cell, const Kit& kit, const std::string& lawDevices = "");
std::vector<ChainPoint> chainPoints(const ChainSpec& spec, const DeckResult& result);

}  // namespace wudel
