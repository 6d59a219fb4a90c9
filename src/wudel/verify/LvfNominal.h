#pragma once
#include <string>
#include <vector>

#include "wudel/verify/Summary.h"
#include "wudel/verify/independent/LibraryCell.h"

namespace wudel {

// The Monte Carlo's nominal sample is the NLDM deck itself (section <process>, no seed) on the LVF
// subgrid: the same edges, receiving gates, window and measurements. Its values (mc/nominal.csv,
// the column of the NLDM deck's own window) must equal the written tables at the same index points
// within the spec's lvf_nominal, or the sigmas and mean shifts describe another stimulus than the
// tables they go beside.
struct LvfNominalPoint {
  std::string corner, cell, relatedPin, pin, sense, quantity;
  double slewNs = 0, loadPf = 0, mcNs = 0;
};
// Parses mc/nominal.csv; throws wudel::Error on a line that does not parse or a file with no point.
std::vector<LvfNominalPoint> parseLvfNominal(const std::string& csv, const std::string& source);

// One row per corner and cell: lvf_nominal_<corner>_<cell>_worst_abs_rel_error (a point with no
// timing group or table in `lib` is a failing count, lvf_nominal_<corner>_<cell>_points_without_table).
// A delay's error is over the larger of |table delay| and the table's transition of the same edge
// (a slow input into a light load has a delay near zero). Detail lines (CSV) go to *detail.
std::vector<SummaryRow> judgeLvfNominal(const std::vector<LvfNominalPoint>& points, const independent::LibraryCell& lib,
                                        const std::string& corner, const std::string& cellShort, std::string* detail);
const char* lvfNominalCsvHeader();

}  // namespace wudel
