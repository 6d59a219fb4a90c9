#pragma once
#include <map>
#include <string>
#include <vector>

#include "wudel/spice/Engine.h"
#include "wudel/verify/independent/Arcs.h"
#include "wudel/verify/independent/LibraryCell.h"

namespace wudel {
class Kit;
struct Subckt;
}  // namespace wudel

namespace wudel::independent {

// One run of templates/verify/arc_check.sp: an arc, one of its sensitising vectors, an input edge
// and an off-grid point, and what ngspice measured there (SI units).
struct ArcRun {
  std::string relatedPin, pin, sense;
  std::map<std::string, bool> sides;
  bool inputRises = true;
  double slew = 0, load = 0;
  bool measured = false;
  std::string flag;
  double delay = 0, transition = 0, energy = 0;
  bool outputRises() const { return (sense == "positive_unate") == inputRises; }
};

struct PinCapRun {
  std::string pin;
  bool rises = true;
  bool measured = false;
  std::string flag;
  double cap = 0;  // F, one pin
};

struct LeakageRun {
  std::map<std::string, bool> state;
  bool measured = false;
  double watts = 0;
  double level = 0;  // the output's DC level over VDD: the cell's truth table, from its own deck
};

// The receiver unit: inv_1 A's written rise and fall capacitance at the corner (F).
struct ReceiverUnit {
  double rise = 0, fall = 0;
};

struct CellDecks {
  DeckJob arcs, statics;
  std::vector<ArcRun> arcRuns;         // in point order
  std::vector<ArcRun> limitRuns;       // after them in the same deck: at each pin's written limits
  std::vector<PinCapRun> capRuns;
  std::vector<LeakageRun> leakRuns;
};

// Both decks of one cell at one corner. `process` is the model section (tt, ...).
CellDecks cellDecks(const Kit& kit, const Subckt& cell, const Subckt& inv1, const LibraryCell& lib,
                    const std::vector<Arc>& arcs, const ReceiverUnit& unit, const std::string& process);

// Fills the runs from the engine's results (a flagged point keeps measured = false and its reason).
// `first`: the deck's point number of runs[0] (the limit runs follow the arc runs).
void readArcResults(const DeckResult& r, std::vector<ArcRun>& runs, double slewDerate, size_t first = 0);
void readStaticsResults(const DeckResult& r, std::vector<LeakageRun>& leaks, std::vector<PinCapRun>& caps, double vdd);

}  // namespace wudel::independent
