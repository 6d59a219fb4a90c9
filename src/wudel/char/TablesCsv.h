#pragma once
#include <string>
#include <vector>

#include "wudel/char/CellData.h"

namespace wudel {

// DIR/char/tables.csv: every NLDM point (delay, transition, and rise_power/fall_power in pJ),
// measured or flagged, so the tables can be inspected without the Liberty writer. Columns:
//   cell,corner,related_pin,pin,when,table,i1,i2,slew_ns,load_pf,value,flag
std::string tablesCsv(const std::vector<CellData>& cells);

}  // namespace wudel
