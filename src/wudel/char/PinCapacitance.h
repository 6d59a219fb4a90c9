#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/char/Leakage.h"
#include "wudel/config/Corner.h"

namespace wudel {

class Engine;
class Kit;
class CellNetlist;
struct LibertyHeader;
struct FloorResult;

// Level of every other input while one input's capacitance is measured: pin -> (input -> level).
using SideInputs = std::map<std::string, std::map<std::string, bool>>;
// From the floor search's sensitising vectors, or from the logic arcs (first arc of each pin).
SideInputs sideInputsFromFloor(const FloorResult& floor);
SideInputs sideInputsFromArcs(const std::vector<Arc>& arcs);

struct PinCapSetup {
  // Liberty slew of the input ramp and load on every output. Pass values of the corner's own
  // index grids: at low VDD the cell is slow and a fast ramp would end before its Miller charge.
  double slewNs = 0.2;
  double loadPf = 0.0005;
};

struct PinCapJob {
  std::string cell;
  Corner corner;
  SideInputs sides;   // pins not listed get all other inputs low
  PinCapSetup setup;
};

// Method: each input is driven by an ideal ramp of the library slew (full swing = slew / derate /
// (upper - lower threshold)); C = |charge delivered by the source between the ramp's lower and
// upper slew-threshold crossings| / (voltage between them). rise_capacitance from the rising
// edge, fall_capacitance from the falling one. One deck per cell/corner holds all pins and edges.
// Results in job order, values in the library's capacitance unit.
// `wudel char` writes the delay-equivalent values of EffectiveCapacitance.h instead: against real
// receiving gates these charge values made a driver's delay 8-12 % too long at 1.80 V (inv_1 A,
// nand3_2 A, fanout 4) and the rising edge's 9-10 % at 0.35 V. They stay measured (the statics
// decks hold the leakage too) and go beside the written values into char/pin_capacitance.csv.
std::vector<std::vector<PinCapacitance>> measurePinCapacitance(Engine& engine, const Kit& kit,
                                                               const CellNetlist& netlist,
                                                               const LibertyHeader& header,
                                                               const std::vector<PinCapJob>& jobs);

// Pin capacitance and leakage (Leakage.h's method) of each job from one deck per cell/corner:
// pin_cap.sp with the leakage operating points after the edges, one model load instead of two.
struct CellStatics {
  std::vector<PinCapacitance> caps;
  CellLeakage leakage;
};
std::vector<CellStatics> measurePinCapAndLeakage(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                                 const LibertyHeader& header, const std::vector<PinCapJob>& jobs);

// The edges of `job` (and with `leakage` its leakage points after them) as a .control block, points
// numbered from firstPoint, for a deck holding the cell's circuit with a PWL source on every input
// that `source` names. pin_cap.sp loads every output in its netlist (load empty); a deck with one
// load capacitor on the cell's only output passes its name (arc_nldm.sp's cl), which the block sets
// to the job's load first: the NLDM deck of the cell and corner then serves the statics too.
struct StaticsBlock {
  std::string edges, leakage;                      // the block is edges + leakage (empty without)
  std::string text() const { return edges + leakage; }
  int firstPoint = 0;
  CellPins pins;
  std::vector<double> swings;                      // volts between the thresholds, per edge
  std::vector<std::vector<std::string>> measures;  // per point, from firstPoint on
};
StaticsBlock staticsBlock(const CellNetlist& netlist, const LibertyHeader& header, const PinCapJob& job,
                          int firstPoint, bool leakage, SourceName source, const std::string& load);
// The block's values from its deck's points (all of them, numbered as in the deck).
CellStatics parseStatics(const PinCapJob& job, const StaticsBlock& block, const std::vector<PointResult>& points,
                         const LibertyHeader& header);

// Liberty `capacitance`: the mean of rise and fall, the kit's convention (inv_1 A at tt_025C_1v80
// ships 0.002302 = (0.002390 + 0.002214) / 2). Empty unless both were measured.
std::optional<double> pinCapacitance(const PinCapacitance& c);

}  // namespace wudel
