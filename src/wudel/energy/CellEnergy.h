#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/config/Corner.h"

namespace wudel {

struct LibertyGroup;

// The stated operating point of the energy study. Each cell drives a fanout
// of four copies of itself; its input slew is the one it gives such a load itself (a chain of
// equal cells), found by fixed-point iteration on its own transition tables and held inside the
// grid. A clock cycle is a logic depth of 20 of the cell's delays; each output toggles with
// activity 0.1 per cycle.
struct EnergySettings {
  double fanout = 4;
  double logicDepth = 20;
  double activity = 0.1;
};

// What the energy study reads from one cell group of a written per-cell library.
struct CellPowerData {
  std::string cell;
  std::vector<ArcTables> arcs;          // timing tables and rise_power/fall_power
  std::vector<double> inputCaps;        // library capacitance unit, one per input pin
  std::optional<double> cellLeakage;    // library leakage power unit
};

// Timing and power tables of a cell group (library units as written).
CellPowerData readCellPower(const LibertyGroup& cell);

// One cell at one corner. SI units throughout (F, s, J, W).
struct CellEnergy {
  std::string cell;
  Corner corner;
  double loadF = 0, slewS = 0;
  double delayS = 0;           // mean of cell_rise and cell_fall over the arcs at (slew, load)
  double internalJ = 0;        // mean of rise_power and fall_power over the arcs
  double switchingJ = 0;       // C_load VDD^2 / 2, what STA adds per output edge
  double perTransitionJ = 0;   // internal + switching: the energy of one output edge
  double leakageW = 0;         // cell_leakage_power: the mean over input states
  double cycleS = 0;           // logic depth x delay
  double perOperationJ = 0;    // activity x per transition + leakage x cycle
  double edpJs = 0;            // per operation x cycle: the energy-delay product of one operation
  std::string flag;            // why there are no numbers; empty when measured
};

// `timeScale`, `capScale`, `leakageScale`: seconds, farads and watts per library unit; the
// library's energy unit is capScale x 1 V^2.
CellEnergy cellEnergy(const CellPowerData& d, const Corner& corner, const EnergySettings& s, double timeScale,
                      double capScale, double leakageScale);

// Per (cell, process, temperature): the measured VDD with the least energy per operation.
struct MinimumEnergy {
  std::string cell, process;
  double tempC = 0;
  std::optional<size_t> best;       // index into the rows given
  std::optional<size_t> reference;  // the highest VDD with numbers
  size_t points = 0;                // VDDs with numbers
  bool atLowestVdd = false;         // the minimum is at the lowest measured VDD: it may lie below
};
std::vector<MinimumEnergy> minimumEnergy(const std::vector<CellEnergy>& rows);

}  // namespace wudel
