#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/char/InputVectors.h"
#include "wudel/spice/MeasureLog.h"
#include "wudel/config/Corner.h"

namespace wudel {

class Engine;
class Kit;
class CellNetlist;
struct LibertyHeader;

struct CellLeakage {
  std::string cell;
  Corner corner;
  std::vector<LeakageState> states;   // one per input vector, first input = most significant bit
  std::optional<double> cellLeakage;  // mean over states; empty when any state is flagged
};

// DC operating point of every input vector at the corner; leakage power = VDD x the current the
// VDD supply (VPWR and VPB) delivers, in the library's leakage power unit. cell_leakage_power is
// the mean over the states, as the kit ships it (nand3_2 at tt_025C_1v80: mean of its 8 states).
// One deck per cell/corner, all run through Engine::runAll; results in job order.
std::vector<CellLeakage> measureLeakage(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                        const LibertyHeader& header,
                                        const std::vector<std::pair<std::string, Corner>>& jobs);

// The leakage operating points as a .control block for another deck of the same cell (pin_cap.sp,
// arc_nldm.sp), whose input sources `source` names: points firstPoint .. firstPoint + 2^inputs - 1
// each report `power`. Same method and abstol as leakage.sp, so that one model load serves both.
// Its abstol stays set for the rest of the deck: the block goes last.
std::string leakageBlock(const CellPins& pins, double vdd, int firstPoint, SourceName source = inputSource);
CellLeakage parseLeakage(const std::string& cell, const Corner& corner, const CellPins& pins,
                         const std::vector<PointResult>& points, size_t firstPoint, const LibertyHeader& header);

}  // namespace wudel
