#pragma once
#include <string>
#include <vector>

#include "wudel/config/Corner.h"
#include "wudel/verify/PreDriver.h"

namespace wudel {

class CellNetlist;
class Engine;
class Kit;
struct LibertyHeader;

// The family of real drivers (templates/edge_family.sp): kit cells at fanouts 1 to 8, each driven
// by an edge of its own kind (two like stages, only the first on an ideal ramp, each node loaded by
// the fanout's inputs of the same cell), the ramp searched until the second node's 20-80 % time is
// a target slew. What the study asks of each member's edge is its shape at equal 20-80 % slew: how
// long it takes from 1 to 20 %, from 80 to 99 % and from 99 to 99.9 % of its swing, as fractions of
// the slew; below threshold the receiving gate's delay follows the tail, which the slew does not carry.
struct EdgeMember {
  PathStage stage;   // cell, switching input and output, held pins
  int fanout = 1;
  std::string name() const;   // nand2_1_fo4
};

// inv_1, inv_4, buf_1, nand2_1 (A; B = 1), nor2_1 (A; B = 0) at fanouts 1, 2, 4 and 8.
std::vector<EdgeMember> edgeFamily();

// The shape of one edge from its level times (EdgeFamily.cpp: driverLevelsMeasured() levels, s).
struct EdgeShape {
  double slewS = 0;              // 20-80 % of the swing between the node's own levels
  double head = 0, tail = 0, end = 0;   // (1->20 %), (80->99 %), (99->99.9 %) over the slew
};
// Throws wudel::Error unless `times` has one increasing time per measured level.
EdgeShape edgeShape(const std::vector<double>& times);

struct EdgeFamilyResult {
  Corner corner;
  std::string member;            // EdgeMember::name(), or "declared" for the library's edge
  std::string edge;              // rise | fall (of the driven node)
  double targetSlewNs = 0;       // Liberty slew asked for
  double slewNs = 0;             // measured 20-80 % time over the derate
  bool reached = true;           // false: the member's fastest edge is slower than the target
  double rampNs = 0;             // the ideal ramp into the first stage
  EdgeShape shape;
  // Seconds from the first level (driverLevelsMeasured()), as measured (not scaled to the target).
  std::vector<double> times;
  std::string flag;              // why there is no shape
};

// One deck per (corner, member), every slew in it; slews in the library time unit.
std::vector<EdgeFamilyResult> measureEdgeFamily(Engine& engine, const Kit& kit, const CellNetlist& cells,
                                                const LibertyHeader& h, const Corner& corner,
                                                const std::vector<EdgeMember>& members, const std::vector<double>& slews);

// The declared edge of a written library (inv_1 A's driver_waveform_rise / _fall) at the same slews.
std::vector<EdgeFamilyResult> declaredEdgeShapes(const std::string& libPath, const LibertyHeader& h, const Corner& corner,
                                                 const std::vector<double>& slews);

std::string edgeFamilyCsv(const std::vector<EdgeFamilyResult>& rows);

}  // namespace wudel
