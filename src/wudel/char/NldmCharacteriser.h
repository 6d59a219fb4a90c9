#pragma once
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/config/Corner.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/logic/Arc.h"

namespace wudel {

class Engine;
class Kit;

// One arc at one corner over a slew x load grid (library units: ns, pF by the shipped header).
struct NldmRequest {
  Arc arc;
  Corner corner;
  std::vector<double> slews, loads;
};

// For every request: one arc_nldm.sp deck that first searches the stop time at the slowest point
// (stop_time_search.inc), then measures all grid points and both output edges in that window; one
// model load per arc and corner. Decks of all requests run on the engine's pool together.
// Points whose output had not settled at the stop time are flagged, never given a value.
std::vector<ArcTables> characteriseNldm(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                        const LibertyHeader& h, const std::vector<NldmRequest>& requests,
                                        const std::string& progressLabel);

}  // namespace wudel
