#pragma once
#include <vector>

#include "wudel/kit/CellNetlist.h"
#include "wudel/logic/Arc.h"

namespace wudel {

// The arcs `wudel char` writes (logic part, shipped-library convention) with their sensitising
// side inputs, so that each LVF table belongs to exactly one timing group of the NLDM library:
// same related_pin, pin, timing_sense and when.
std::vector<Arc> mcArcs(const Subckt& cell);

}  // namespace wudel
