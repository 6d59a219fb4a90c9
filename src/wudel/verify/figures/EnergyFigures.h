#pragma once
#include <map>
#include <string>
#include <vector>

#include "wudel/config/Corner.h"
#include "wudel/spice/Engine.h"
#include "wudel/verify/independent/Arcs.h"
#include "wudel/verify/independent/LibraryCell.h"

namespace wudel {
class Kit;
struct Subckt;
}  // namespace wudel

namespace wudel::figures {

// The energy study's stated point, as the report states it (README, `wudel energy`): each cell drives
// four times its mean input capacitance with the input slew it gives such a load itself; a clock
// cycle is 20 of its delays; its output toggles with activity 0.1 per cycle. Written here apart from
// src/wudel/energy, so that a wrong constant there shows as a figure that misses its run.
constexpr double kFanout = 4;
constexpr double kLogicDepth = 20;
constexpr double kActivity = 0.1;

// One row of energy/energy.csv as `wudel energy` wrote it (SI units). `flag` non-empty: no numbers.
struct EnergyFigure {
  std::string cell, process;  // cell without the library prefix
  double tempC = 0, vdd = 0;
  double loadF = 0, slewS = 0, delayS = 0, perEdgeJ = 0, leakageW = 0, perOpJ = 0;
  std::string flag;
};
// One row of energy/min_energy.csv: the minimum-energy VDD of a cell at a process and temperature.
struct MinEnergyFigure {
  std::string cell, process;
  double tempC = 0;
  bool found = false;  // false: the row names no minimum
  double minVdd = 0, minPerOpJ = 0, refVdd = 0, refPerOpJ = 0;
};

// Throws wudel::Error when the file is missing, lacks a column or holds a number that does not parse.
std::vector<EnergyFigure> readEnergyFigures(const std::string& path);
std::vector<MinEnergyFigure> readMinEnergyFigures(const std::string& path);

// One cycle run of templates/verify/energy_figure.sp: a timing group of the cell and one of the
// input vectors that sensitise it.
struct CycleRun {
  std::string relatedPin, pin, sense;
  std::map<std::string, bool> sides;
  bool measured = false;
  std::string flag;
  double d1 = 0, d2 = 0, s1 = 0, s2 = 0;  // delays and transitions of the first and second output edge
  double energyJ = 0;                     // the cycle's supply energy less leakage: two output edges
};

// A cell at a corner: what the deck runs and, once read back, what it measured.
struct CellCycle {
  std::string cell;                     // without the library prefix
  independent::LibraryCell lib;
  double loadF = 0, slewS = 0;          // the run's point: own load, the figure's stated slew
  std::vector<CycleRun> runs;
  std::vector<std::map<std::string, bool>> states;
  std::vector<double> stateLeakW, stateLevel;  // per state, filled by readEnergyResults
  std::vector<bool> stateMeasured;
  size_t firstLeakPoint = 0, firstCyclePoint = 0;
};

// The load the run drives: kFanout x the mean `capacitance` of the cell's input pins (F).
double statedLoad(const independent::LibraryCell& lib);

// Two decks for every cell of a corner (leakage states, and the cycles). `cells` holds each cell's library, its figure row (for the
// slew and, as a bound on the window, its delay) and its kit netlist. inv_1's A rise and fall
// capacitance give the receiver count (the library's load index means inv_1 pins).
struct EnergyDeck {
  DeckJob leakage, cycle;  // templates/verify/energy_figure_leakage.sp, energy_figure.sp
  std::vector<CellCycle> cells;
  double tRise = 0, tFall = 0, tEnd = 0;
};
struct EnergyDeckCell {
  independent::LibraryCell lib;
  EnergyFigure figure;
  const Subckt* netlist = nullptr;
};
EnergyDeck energyDeck(const Kit& kit, const Subckt& inv1, const std::vector<EnergyDeckCell>& cells, double unitRise,
                      double unitFall, const std::string& process);

// Fills states and runs from the engine's results of the two decks.
void readEnergyResults(const DeckResult& leakage, const DeckResult& cycle, EnergyDeck& d);

// What the runs give for a cell's figures, by the stated rule: per timing group the vector of the
// largest mean delay (a group without `when` holds the slowest), then means over the groups.
struct EnergyRunFigures {
  bool measured = false;
  std::string flag;
  double perEdgeJ = 0, delayS = 0, transitionS = 0, leakageW = 0, perOpJ = 0;
};
EnergyRunFigures runFigures(const CellCycle& c);

}  // namespace wudel::figures
