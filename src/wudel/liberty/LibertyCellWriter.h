#pragma once
#include <string>
#include <utility>
#include <vector>

#include "wudel/char/CellData.h"

namespace wudel {

// One cell group. A timing group with any flagged point is left out whole (a group with
// cell_rise but no rise_transition, or the reverse, would time silently wrong) and a comment
// lists every flagged point with its slew, load and reason; likewise a pin capacitance or a
// leakage state without a value is left out with a comment. No flagged point is ever a number.
// `omissions` receives one line per thing left out (the cell is then not fit for a merged library).
std::string writeLibertyCell(const CellData& cell, std::vector<std::string>* omissions);

// (index_1 size, index_2 size) of every table the cell group will reference.
std::vector<std::pair<size_t, size_t>> cellTableSizes(const CellData& cell);

}  // namespace wudel
