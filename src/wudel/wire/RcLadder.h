#pragma once
#include <string>
#include <vector>

#include "wudel/wire/LayerRc.h"

namespace wudel {

// A wire as the router draws it: one layer, width and length, at one RC corner.
struct WireSpec {
  std::string layer;       // met1
  double widthUm = 0;      // 0: the layer's default width
  double lengthUm = 0;
  std::string rcCorner;    // min | nom | max
};

// The wire as N pi segments: each segment R/N with C/(2N) at both its ends, so that node 0 (the
// driver's pin) and node N (the receiver's) carry C/(2N) and the nodes between C/N. Totals in ohm
// and pF.
struct RcLadder {
  double totalOhm = 0, totalPf = 0;
  int segments = 1;
  double segmentOhm() const { return totalOhm / segments; }
  // The grounded capacitance at node k (0..segments), pF.
  double nodePf(int k) const;
};

// R and C of `wire` from the layer's per-um values; N = `segments`. Throws wudel::Error for a
// non-positive length or N.
RcLadder rcLadder(const LayerRc& rc, const WireSpec& wire, int segments);

// The 50 % delay (s) from an ideal step at the far side of `driverOhm` to node N of the ladder
// loaded by `loadPf` at node N: the linear network integrated by backward Euler at a step of a
// 20000th of its largest time constant's bound, bounded by count. Throws if N's node never
// reaches half the step within the count.
double ladderStepDelay(const RcLadder& ladder, double driverOhm, double loadPf);

// The convergence count: N = 1, 2, 4, ... until the step delay of the wire into `loadPf` from an
// ideal driver (0 ohm: the wire's own distribution is the whole delay, the hardest case for a
// coarse ladder) changes by less than the spec's wires.ladder_convergence when N doubles; the
// doubled N is returned. Throws wudel::Error when none up to wires.ladder_max_segments does.
int convergedSegments(const LayerRc& rc, const WireSpec& wire, double loadPf);
// The same with the fraction and the largest N given (tests).
int convergedSegments(const LayerRc& rc, const WireSpec& wire, double loadPf, double fraction, int maxSegments);

// The ladder as ngspice lines between nodes `from` (node 0) and `to` (node N); nodes between are
// <net>_w<k>. Element names RW_<net>_<k>, CW_<net>_<k>; values in ohm and F.
std::string ladderSpice(const RcLadder& ladder, const std::string& net, const std::string& from, const std::string& to);

// One net of a SPEF file (IEEE 1481) with the ladder's values: the driver pin `driverPin` (inst:pin,
// direction O) at node 0, the receiver `loadPin` (I) at node N, internal nodes <net>:<k>. A whole
// file with its header (T_UNIT 1 NS, C_UNIT 1 PF, R_UNIT 1 OHM), pin capacitance left to the
// library (DESIGN_FLOW "PIN_CAP NONE").
std::string ladderSpef(const RcLadder& ladder, const std::string& design, const std::string& net,
                       const std::string& driverPin, const std::string& loadPin);

}  // namespace wudel
