#include "wudel/mc/McArcs.h"

#include "wudel/char/CellArcs.h"

namespace wudel {

std::vector<Arc> mcArcs(const Subckt& cell) { return cellArcs(cell).arcs; }

}  // namespace wudel
