#pragma once
#include <string>
#include <vector>

#include "wudel/compare/ChainDeck.h"
#include "wudel/compare/DelayModels.h"
#include "wudel/compare/ErrorTables.h"
#include "wudel/device/DeviceRun.h"

namespace wudel {

struct Config;

// The inverter chains of the thesis's workload (section 5.5), always run besides the configured cells.
const std::vector<std::string>& inverterChainCells();

// One chain per (output pin, timing sense) of each cell, side inputs from the logic part's arcs.
std::vector<ChainSpec> chainSpecs(const std::string& cell, const CellNetlist& netlist, const std::string& process,
                                  double tempC, const std::vector<double>& vdds);

// The device of `model` at the process/temperature nearest in width to what the cell uses.
// Throws wudel::Error when none was characterised or its extraction failed.
EdgeDevice edgeDevice(const std::vector<DeviceResult>& devices, const Subckt& cell, bool nmos,
                      const std::string& process, double tempC);

struct ChainOutcome {
  ChainSpec spec;
  std::vector<ChainPoint> points;
};

// A perturbed chain's unperturbed twin (same grid index for a VDD shift, same VDD otherwise) and what changed.
struct Perturbation {
  enum Kind { Vdd, Vth, Temp } kind = Vdd;
  const ChainOutcome* nominal = nullptr;
  EdgeDevice fallNominal, riseNominal;  // the perturbed devices are chainErrors' fallDev/riseDev
  double dVthFall = 0, dVthRise = 0;    // V, measured shift of |Vth| (Vth kind)
};

// Measured chain delays against every model: one ErrorPoint per (VDD, edge, model).
// Without `perturbation` each model is calibrated on this chain and edge at its reference VDD
// (the nearest measured grid VDD) and predicts every other VDD. With it, each model predicts
// the perturbed delay from the nominal delay at the same grid point, and the thesis's analytic
// PVT ratio is added as model "thesis_pvt".
std::vector<ErrorPoint> chainErrors(const ChainOutcome& chain, const EdgeDevice& fallDev, const EdgeDevice& riseDev,
                                    const Perturbation* perturbation = nullptr);

}  // namespace wudel
