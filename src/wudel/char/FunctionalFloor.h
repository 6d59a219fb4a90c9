#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "wudel/char/InputVectors.h"
#include "wudel/config/Corner.h"

namespace wudel {

class Engine;
class Kit;
class CellNetlist;

// The floor criterion, written into floor.csv beside every result.
extern const char* const kFloorCriterion;

// One VDD of the floor search for one cell at one (process, temperature).
struct FloorCheck {
  double vdd = 0;
  // Worst output level over all vectors and outputs, in % of the ideal: Vout/VDD for a logic-1
  // output, 1 - Vout/VDD for a logic-0 output. Empty when a point was flagged.
  std::optional<double> worstLevelPct;
  std::string worstVector;             // "!A&!B&!C&!D -> Y"
  std::optional<double> noiseMargin;   // V, min over the swept inputs of min(VIL-VOL, VOH-VIH)
  std::string noiseMarginInput;        // the input whose transfer gave that minimum
  bool pass = false;
  std::string why;                     // why it fails (empty when it passes)
};

struct FloorResult {
  std::string cell, process;
  double tempC = 25;
  double gmin = 1e-15;                 // the FloorOptions it was found with
  CellPins pins;
  // Logic level of every output for every vector, from the operating point at the reference VDD
  // (1.8 V): refOutputs[vector][output index].
  std::vector<std::vector<bool>> refOutputs;
  // Sensitising side-input vector per input (index into refOutputs): flipping that input flips
  // an output. -1 when no vector sensitises the input.
  std::vector<int> sensitisingVector;
  std::vector<FloorCheck> checks;      // one per grid VDD, highest first
  // Lowest grid VDD at which this and every higher grid VDD pass; empty when none passes.
  std::optional<double> floorVdd;
  std::string worstVector;             // at the first failing VDD (or at the lowest when all pass)
  std::string flag;                    // set when the cell could not be judged at all
};

// VDD grid used by the search: the configuration's VDDs (any order). The reference 1.8 V point is
// added to every deck to learn each vector's logic value; it is not part of the floor unless listed.
constexpr double kFloorReferenceVdd = 1.8;
constexpr double kFloorLevelPct = 90.0;
constexpr int kFloorSweepSteps = 60;

// Simulator setting the floor depends on. gmin is a conductance ngspice puts across every
// junction; at low VDD it competes with the picoampere currents that set the output levels:
// nor4_1 at tt, 25 C, 0.30 V holds 77 % of VDD with gmin = 1e-12 S (ngspice's default, used by
// every deck that does not set it) and 98.9 % with 1e-15 S or 1e-18 S (converged: the model's
// own answer). Every deck of the project runs at 1e-15 S (spice/RetryPolicy.cpp), so the floor
// does too; 1e-12 S reproduces ngspice's default for comparison.
struct FloorOptions {
  double gmin = 1e-15;
};

// Finds the floor of every cell at every (process, temperature): one floor.sp deck each holding all
// vectors x VDDs as operating points, then the noise-margin DC transfers of the sensitising vectors,
// which the deck picks from its own 1.8 V levels (one model load instead of two). All decks run
// together through Engine::runAll.
std::vector<FloorResult> findFloors(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                    const std::vector<std::string>& cells,
                                    const std::vector<std::string>& processes,
                                    const std::vector<double>& temperatures, const std::vector<double>& vdds,
                                    const FloorOptions& options = {});

// The same over corners that are no product (the kit's shipped ones): one deck per cell and
// (process, temperature) of `corners`, on the VDDs the corners give that pair.
std::vector<FloorResult> findFloors(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                    const std::vector<std::string>& cells, const std::vector<Corner>& corners,
                                    const FloorOptions& options = {});

// True when the corner lies below the cell's floor (or the cell has no floor at that process and
// temperature, or was not judged); `reason` says why. False when the corner is at or above it.
bool belowFloor(const std::vector<FloorResult>& floors, const std::string& cell, const Corner& corner,
                std::string* reason = nullptr);

// DIR/char/floor.csv: cell,process,temp,floor_vdd,criterion,worst_vector, then for every VDD of
// the grid the worst level in % (and the noise margin in mV) at that VDD.
void writeFloorCsv(const std::string& dir, const std::vector<FloorResult>& floors);

// Unity-gain noise margin of one DC transfer sampled at equal input steps 0..VDD.
struct TransferMargins {
  bool valid = false;      // false when the gain magnitude never reaches 1
  double vil = 0, vih = 0, vol = 0, voh = 0;
  double margin() const;   // min(VIL - VOL, VOH - VIH)
};
TransferMargins transferMargins(const std::vector<double>& vout, double vdd);

// Each sensitised input's transfer at one VDD (`flag` set when its sweep was flagged), and the
// least margin over them with its input. The first flagged sweep or transfer without gain above 1
// leaves no margin and says why.
struct SweptTransfer {
  std::string input;
  std::vector<double> vout;
  std::string flag;
};
struct LeastMargin {
  std::optional<double> margin;
  std::string input, why;
};
LeastMargin leastNoiseMargin(const std::vector<SweptTransfer>& transfers, double vdd);

}  // namespace wudel
