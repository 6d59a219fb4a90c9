#pragma once
#include <string>
#include <vector>

#include "wudel/verify/PathGates.h"

namespace wudel {

class CellNetlist;
class Engine;
class Kit;
struct LibertyHeader;

// Real pre-drivers at a path gate's input (templates/path_predriver.sp).
//
// Why: the path gates with the library's declared edge at a (PathGates.h) cannot see an error of
// the declared edge's shape: below threshold a receiving gate's delay depends on its input edge's
// tail, which the 20-80 % slew does not carry, and real drivers make tails of their own. Here a is
// driven by two like stages of a kit cell, only the first of them by an ideal ramp, each node loaded
// by the pre-driver's fanout (the second stage drives the path's first cell and fanout - 1 more
// copies of its own cell). The ramp is searched (a bounded count of transients) until a's 20-80 %
// time is the path gate's input slew; a pre-driver that cannot make an edge that fast keeps its
// fastest. The slew measured at a, per edge, is what OpenSTA is given.
struct PreDriver {
  PathStage stage;   // the kit cell of both stages: its input and output pins, held pins
  int fanout = 1;    // inputs on each of the pre-driver's nodes
  std::string name() const;   // inv_1_fo4
};

// The gate's pre-driver: the path's own first cell at the path's fanout.
PreDriver ownPreDriver(const PathGateCase& pc);
// The pre-driver fanouts beside the path's own, lightest and heaviest: the same cell at fanout 1
// (the slowest ramp for a given slew: the edge most like its input) and at 8 (the fastest ramp:
// the edge the load shapes most). Reported, not gated (verify/paths_predriver.csv, report.md).
const std::vector<int>& preDriverFamilyFanouts();

// The pre-driver's netlist: ports in, a (and tie1 / tie0 when its cell holds a pin); stages p1
// (in -> p1) and p2 (p1 -> a); node p1's extra loads lp1_<j>, a's la_<j> (copies of the cell, open
// outputs mp1_<j>, ma_<j>). Throws wudel::Error on a fanout below 1.
GateNetlist preDriverNetlist(const PreDriver& d);

struct PreDriverRun {
  PathGateLibrary library;   // slewNs: the target at a
  PathGateCase pathCase;
  PreDriver driver;
  double halfGuessS = 0;     // the deck's first window half (s): a few path delays
};

// One ngspice deck per run (templates/path_predriver.sp, one engine batch), then OpenSTA per run
// with the slews measured at a. Results per run, then edge (rise, fall): PathGateResult with
// `driver` set, `slewNs` the measured slew at a for that edge and `reached` whether it is the target.
// A flagged deck or an OpenSTA failure gives unmeasured results with the reason.
std::vector<PathGateResult> timePreDriverPathGates(Engine& engine, const Kit& kit, const CellNetlist& cells,
                                                   const LibertyHeader& header, const std::vector<PreDriverRun>& runs,
                                                   const std::string& workDir);

// The gate's row of one (corner, path, fanout) with its own pre-driver:
// paths_predriver_<corner>_<path>_fo<F>_worst_abs_rel_error, judged as pathGateRow judges (the
// spec's path_worst); unmeasured edges give its failing rows (..._flagged, ..._sta_failed, ...).
SummaryRow preDriverGateRow(const std::vector<PathGateResult>& edges);

}  // namespace wudel
