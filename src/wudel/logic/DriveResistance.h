#pragma once
#include <map>
#include <string>

#include "wudel/kit/CellNetlist.h"

namespace wudel {

// A switch-level stand-in for "which side-input state makes this edge slowest": every node that
// changes level between the two input vectors is pulled to its new rail through the channels that
// are on afterwards; each on channel conducts W/L (pfets divided by kHoleMobilityRatio), and the
// node's effective resistance to the rail comes from solving that conductance network. Returns
// the sum over the nodes that switch (relative units: 1 = one square of nfet), 0 when none switch.
double switchingResistance(const Subckt& cell, const std::map<std::string, bool>& before,
                           const std::map<std::string, bool>& after);

// Electron over hole mobility in these devices, roughly; only the ranking of vectors uses it.
constexpr double kHoleMobilityRatio = 2.5;

}  // namespace wudel
