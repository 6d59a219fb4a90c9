#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/char/PinCapacitance.h"
#include "wudel/char/ReceiverLoad.h"
#include "wudel/config/Corner.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/logic/Arc.h"
#include "wudel/spice/Engine.h"

namespace wudel {

class Engine;
class Kit;

// The related input's edges of a request when they are not ideal ramps: a kit driver's captured
// edges (DriverWaveform.h), per slew row the times in seconds from the edge's start at which the
// input has completed each fraction `levels` of its swing.
struct InputEdges {
  std::vector<double> levels;                   // 0 .. 1, ascending
  std::vector<std::vector<double>> rise, fall;  // per slew row, one time per level
  std::string flag;                             // no edges: every point of the request is flagged
  // Seconds from the edge's start to the input's crossing of `fraction` of its swing (row `row`).
  double crossing(size_t row, bool rising, double fraction) const;
};

// One arc at one corner over a slew x load grid (library units: ns, pF by the shipped header).
// Without `edges` the related input's edges are the library slew's ideal ramps; without
// `receivers` the load is a capacitor of the index value, with them real receiving gates of that
// delay-equivalent capacitance (ReceiverLoad.h).
struct NldmRequest {
  Arc arc;
  Corner corner;
  std::vector<double> slews, loads;
  std::optional<InputEdges> edges = std::nullopt;
  std::optional<ReceiverLoad> receivers = std::nullopt;
  // 0: ngspice's truncation-error control sets the steps (the tables). N > 0: the accuracy check's
  // reference, each run again at a fixed step of 1/N of its own output transition (from the first).
  int referenceStepDivisor = 0;
  // false: every slew with every load (a table's grid). true: slews[k] with loads[k] only (the
  // off-grid check's points by rule, HeldOutRule.h), slews ascending and as many as loads, one deck
  // row each: n runs, not n x n. The result's tables stay n x n (index1 x index2, as every table),
  // point k on the diagonal [k][k] and the rest flagged kNotAPairedPoint.
  bool paired = false;
};

extern const char* const kNotAPairedPoint;

// The deck of `arcs` (same cell, output and corner, each on its own grid; points arc by arc, each arc's grid points
// then its stop time "tstop"). With halfWindowS the search is left out and no "tstop" point made.
// `statics` (PinCapacitance.h, numbered on from the arcs' points) goes after the last arc.
DeckJob nldmDeck(const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                 const std::vector<NldmRequest>& arcs, const std::string& label,
                 std::optional<double> halfWindowS = std::nullopt, const StaticsBlock* statics = nullptr);

// One arc_nldm.sp deck per cell, output and corner, holding an arc_block.inc per arc and grid: each
// block first searches its stop time at the slowest point (stop_time_search.inc), then measures all
// grid points and both output edges in that window. One model load per cell and corner (at 4.8 s
// CPU a load, a deck per arc spent as long loading as measuring on 7 x 7 grids). Decks of all
// requests run on the engine's pool together, longest first.
// Points whose output had not settled at the stop time are flagged, never given a value.
// Each of `statics` (pin capacitance and leakage of a one-output cell at a corner some request is
// at) runs at the end of the first deck of its cell and corner, a model load less than pin_cap.sp;
// its results go to *staticsOut in the same order. `deckKind` begins each deck's label (OUT/calls.csv:
// scripts/deck_cost.sh counts the "nldm" decks' points as table points).
std::vector<ArcTables> characteriseNldm(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                        const LibertyHeader& h, const std::vector<NldmRequest>& requests,
                                        const std::string& progressLabel, const std::vector<PinCapJob>& statics = {},
                                        std::vector<CellStatics>* staticsOut = nullptr,
                                        const std::string& deckKind = "nldm");

}  // namespace wudel
