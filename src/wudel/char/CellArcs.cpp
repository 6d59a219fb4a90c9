#include "wudel/char/CellArcs.h"

#include "wudel/logic/Arcs.h"

namespace wudel {

CellArcs cellArcs(const Subckt& cell) {
  CellArcs c;
  c.functions = deriveFunctions(cell);
  c.arcs = enumerateArcs(cell, c.functions, ArcConvention::ShippedLibrary);
  return c;
}

}  // namespace wudel
