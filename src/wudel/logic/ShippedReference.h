#pragma once
#include <string>
#include <vector>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/logic/Arc.h"

namespace wudel {

// The independent reference for the logic: the kit's shipped Liberty cell group. Functions are
// compared as truth tables (never as strings); arcs as the set of (related_pin, pin,
// timing_sense) its combinational timing groups carry. Returns one line per difference, empty
// when the derived logic agrees. `wudel verify` runs it on the cells as written too.
std::vector<std::string> compareWithShipped(const std::vector<PinFunction>& functions, const std::vector<Arc>& arcs,
                                            const std::vector<std::string>& inputs, const LibertyGroup& shippedCell);

// Derives functions and arcs of `cell` from its transistors and compares them with the cell of
// the same name in `shippedLibrary` (a parsed library group). Throws wudel::Error with the first
// difference (and how many there are) when they disagree or the cell is not in the library.
void checkAgainstShipped(const Subckt& cell, const LibertyGroup& shippedLibrary);

}  // namespace wudel
