#pragma once
#include <vector>

#include "wudel/kit/CellNetlist.h"
#include "wudel/logic/Arc.h"

namespace wudel {

// The logic part's functions and arcs (shipped-library convention) for a cell. Kept in its own
// file so that char sources need not include logic/SwitchLevel.h beside char/InputVectors.h
// (both declare a CellPins).
struct CellArcs {
  std::vector<PinFunction> functions;
  std::vector<Arc> arcs;
};
CellArcs cellArcs(const Subckt& cell);

}  // namespace wudel
