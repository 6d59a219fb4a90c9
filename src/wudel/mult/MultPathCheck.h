#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "wudel/config/Corner.h"
#include "wudel/mult/GateNetlist.h"
#include "wudel/mult/MultFlow.h"

namespace wudel {

class CellNetlist;
class Engine;
class Kit;
struct LibertyHeader;

// A vector that sends an edge at one input down one given path of gates to one output.
struct SensitisedPath {
  bool found = false;
  std::string reason;                         // why none was found
  std::string input, output;                  // nets (ports)
  std::map<std::string, bool> side;           // every other input, held
  // Edge at every pin of the path when the input rises (port, each gate's output pin, port), in
  // OpenSTA's pin names; falls: every edge inverted.
  std::vector<PathPoint> onRise;
  std::vector<std::string> stageInputs;       // each path gate's input pin on the path (_0998_/A)
  // Every side input of a path gate (net -> its held value): each is known in a ternary simulation
  // with the switching input X, so no hazard reaches the path (the deck checks it, sideLevels).
  std::map<std::string, bool> pathSideNets;
  int offPathToggles = 0;                     // nets off the path that toggle too (fewest chosen)
  int rank = 0;                               // which of STA's worst paths (1: the worst)
};

// Exhaustive logic simulation over the other inputs (the 4x4 has 7 of them): keeps the vectors
// under which every gate output on `staPath` toggles while the gate's other inputs hold still, and
// stay known in a ternary simulation with the switching input X (no static hazard: a side input that
// glitches lets the edge take another, shorter route, which SPICE then times), and of those the one
// that toggles the fewest other nets (least reconvergent interference).
SensitisedPath sensitise(const GateNetlist& netlist, const GateEvaluator& evaluator,
                         const std::vector<PathPoint>& staPath);

// ngspice node name of a netlist net: a[3] -> a_3_
std::string spiceNode(const std::string& net);

// Every gate of the netlist as an X line of the kit's subckt (ports in the subckt's order).
std::string multInstances(const GateNetlist& netlist, const CellNetlist& cells);

struct MultPathResult {
  Corner corner;
  std::string edge;          // the input's edge: rise | fall
  std::string pathText;      // "a[1]^ -> _0998_/Yv -> ... -> p[7]^"
  int rank = 0;              // the path's place among STA's worst (1: the critical path)
  double criticalNs = 0;     // STA's critical path (rank 1), for scale
  double slewNs = 0, loadPf = 0;
  bool measured = false;     // false: flagged (flag says why); no numbers then
  std::string flag;
  double spiceNs = 0;
  // OpenSTA path-based (each stage's input slew from the path's own arc before it, as sign-off times
  // a path: the gate) and graph-based (each pin's slew the worst over every arc into it, also those
  // the held side inputs switch off: reported beside, not gated).
  double staNs = 0, staGraphNs = 0;
  // The largest excursion of a path gate's side input from its level at t = 0 in the SPICE run, as a
  // fraction of VDD, and the net (one value per corner, on both edges' rows).
  double sideExcursion = 0;
  std::string sideNet;
  double relError() const { return (staNs - spiceNs) / spiceNs; }
};

// A side-input excursion (fraction of VDD) larger than the spec's side_input_excursion is a glitch,
// after which the edge may have come another way: the SPICE delay is then not the sensitised path's
// (sideExcursionRow, verify/GateRows.h).

// The largest swing of the held side nets (volts, one per net) as a fraction of VDD, and its net;
// (0, "") when there are none.
std::pair<double, std::string> worstSideExcursion(const std::vector<double>& swingsV, const std::vector<std::string>& nets,
                                                  double vdd);

// Of STA's worst paths (worst first), the first that `sensitise` finds a vector for: a multiplier's
// inputs fan out and reconverge, so the worst path is often false with its side inputs held.
SensitisedPath sensitiseWorst(const GateNetlist& netlist, const GateEvaluator& evaluator,
                              const std::vector<std::vector<PathPoint>>& staPaths);

// For each corner: the mapped netlist's worst sensitisable STA path (above), the vector, OpenSTA's
// arrival along that path with the vector's edges, and the same path in ngspice (one deck per
// corner), both input edges. netlistFor / libertyFor name the corner's files.
std::vector<MultPathResult> checkMultPath(Engine& engine, const Kit& kit, const CellNetlist& cells,
                                          const LibertyHeader& header, const std::string& top,
                                          const std::vector<Corner>& corners,
                                          const std::vector<std::string>& libraries,
                                          const std::vector<std::string>& netlists,
                                          const std::vector<double>& slewNs, const std::vector<double>& loadPf,
                                          const std::string& workDir);

}  // namespace wudel
