#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/char/NldmCharacteriser.h"

namespace wudel {

class Engine;
class Kit;
class CellNetlist;
struct LibertyHeader;

// The limits a flow reads (configs/spec.yaml, section limits; README, "Limits"):
//   max_transition, on every input and output pin, and the header's default_max_transition: the
//     corner's largest index slew (at 1.80 V, tt, the kit's own 1.5 ns);
//   max_capacitance, per output pin: the load at which the pin's slowest output transition, over
//     its arcs and both edges at the largest index slew, reaches that max_transition.
// max_capacitance is searched, a bounded count of passes: each (arc, output edge) starts from its
// own table's row at the largest slew (interpolated where the row crosses max_transition, else
// extrapolated from its last two loads), then runs its arc's NLDM deck (the tables' input edges and
// load model) at that one load, and moves by the secant through its two latest points until the
// measured transition is within the spec's tolerance of max_transition. The pin's limit is the
// smallest of its arcs' and edges' loads. An (arc, edge) that does not converge within the passes,
// or whose transition exceeds max_transition at every positive load, leaves the pin without a
// limit, flagged (and the cell out of the merged library, as any flagged entry).

// The table requests of one characterised cell and corner, one per entry of `cell.arcs` (same
// order), with their input edges and load model attached: the limit decks reuse them.
struct LimitJob {
  CellData* cell = nullptr;
  std::vector<NldmRequest> requests;
};

// The rule's max_transition: the largest slew of the cell's tables (ns), 0 without a table. One
// corner's cells share its grid, so this is the corner's largest index slew.
double largestTableSlew(const CellData& cell);

// Where a table row crosses `target`: (load, transition) pairs, ascending loads. The load by linear
// interpolation inside the row, by the last (or first) two points outside it; nullopt when the two
// points used do not rise with load.
std::optional<double> loadAtTransition(const std::vector<LimitSearchStep>& row, double target);

// The next load of the secant through the two latest steps; nullopt when they do not rise with
// load or the secant leaves the positive loads.
std::optional<double> secantLoad(const LimitSearchStep& a, const LimitSearchStep& b, double target);

// The pin's limit from its edges': the smallest of their loads, named by the edge that sets it;
// none, with the first edge's reason, when any edge has no load.
void settlePinLimit(PinLimit& pin);

// Runs the search for every job (decks of all jobs of a pass run together on the engine's pool)
// and sets each cell's `limits`.
void measureOutputLimits(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                         std::vector<LimitJob>& jobs);

// DIR/char/limits.csv: one row per (cell, corner, pin, arc edge) with its steps, then the pin's limit.
std::string limitsCsv(const std::vector<CellData>& cells);

}  // namespace wudel
