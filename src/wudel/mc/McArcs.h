#pragma once
#include <vector>

#include "wudel/kit/CellNetlist.h"
#include "wudel/logic/Arc.h"

namespace wudel {

// One arc per (input, output) pair: the first side-input state (in truth-table row order) under
// which the output follows the input, from the switch-level truth table of the netlist. A stand-in
// for the full (arc, when) enumeration of src/wudel/logic when the MC runs on its own; callers that
// have those arcs pass them instead.
std::vector<Arc> sensitisingArcs(const Subckt& cell);

}  // namespace wudel
