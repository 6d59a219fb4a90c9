#pragma once
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/verify/HeldOut.h"

namespace wudel {

// The proof's planted faults as plain transformations, so that the tests plant exactly what
// `wudel verify` plants.

// Swaps cell_rise/cell_fall and rise_transition/fall_transition on the arc of `tables` where rise
// and fall differ most (mean |log(rise/fall)|); returns that arc.
const Arc& plantRiseFallSwap(std::vector<ArcTables>& tables);

// The a21oi_2 subckt of `netlistText` with L doubled on the nfets whose gate is A1 (the series
// devices of the A1-A2 pull-down stacks). Throws if no such device is found.
std::string plantA21oiA1DoubleLength(const std::string& netlistText);

// Worst |relative error| over measured points of `cell` (and of `relatedPin` unless empty).
double worstHeldOutError(const std::vector<HeldOutPoint>& pts, const std::string& cell, const std::string& relatedPin);

}  // namespace wudel
