#pragma once
#include <string>
#include <vector>

#include "wudel/verify/Summary.h"
#include "wudel/verify/independent/LibraryCell.h"

namespace wudel::independent {

// Our written limits beside the kit's shipped ones at tt_025C_1v80 (read as the reference, never
// copied): one line per corner, cell and output pin of verify/limits.csv.
struct LimitComparison {
  std::string corner, cell, pin;               // cell without the library prefix
  double maxCapacitancePf = 0, maxTransitionNs = 0;        // ours (0: not written)
  double kitMaxCapacitancePf = 0, kitMaxTransitionNs = 0;  // the kit's at tt_025C_1v80 (0: none)
};

// The lines of one written cell; `kitLibrary` is the kit's tt_025C_1v80 file.
std::vector<LimitComparison> compareLimits(const std::string& corner, const LibraryCell& ours, const std::string& kitLibrary);

std::string limitsCsv(const std::vector<LimitComparison>& rows);

// Row limits_<corner>_max_capacitance_buf_8_over_inv_1: buf_8's max_capacitance over inv_1's at one
// corner, against the spec's least ratio (comparison ge). Rows only for corners that hold both
// cells; a corner holding both whose limit is not written gets a failing count row instead.
std::vector<SummaryRow> driveRatioRows(const std::vector<LimitComparison>& rows);

}  // namespace wudel::independent
