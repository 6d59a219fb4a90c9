#pragma once
#include <functional>
#include <string>
#include <vector>

#include "wudel/config/Corner.h"

namespace wudel {

class Engine;
class Kit;
class CellNetlist;
struct LibertyHeader;

// The proof's path check (the design notes, section "The proof we owe", item 3): sta/path4.v timed
// by OpenSTA with a corner's merged library against the same chain at transistor level in ngspice
// (templates/path_chain.sp).
struct PathResult {
  Corner corner;
  std::string edge;        // rise | fall (the edge at a and at y: the path is non-inverting)
  double slewNs = 0, loadPf = 0;
  bool measured = false;   // false: flagged, see flag; no numbers are reported then
  std::string flag;
  double spiceNs = 0, staNs = 0;
  double spiceSlewNs = 0, staSlewNs = 0;
  double relError() const { return (staNs - spiceNs) / spiceNs; }
};

struct StaPathTiming {
  double riseNs = 0, fallNs = 0, riseSlewNs = 0, fallSlewNs = 0;
};

// Runs sta/path_delay.tcl on a Liberty file. Throws wudel::Error with OpenSTA's output when it
// reports no arrival (e.g. a cell is missing from the library).
StaPathTiming staPathTiming(const std::string& libertyPath, double slewNs, double loadPf);

// One ngspice deck per corner; `libertyFor(corner)` names the merged library to time it with.
std::vector<PathResult> checkPath(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                  const LibertyHeader& header, const std::vector<Corner>& corners,
                                  const std::function<std::string(const Corner&)>& libertyFor,
                                  double slewNs, double loadPf);

}  // namespace wudel
