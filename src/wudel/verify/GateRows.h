#pragma once
#include <string>
#include <vector>

#include "wudel/verify/Summary.h"

namespace wudel {

// Each gate's decision, apart from the runs that measure its figure so that a figure just inside
// and just past the bound can be fed to it (tests/gates_test.cpp). Every bound is the spec's
// (configs/spec.yaml); the direction is the family's (summaryComparison).

// figure <comparison of the name's family> bound.
SummaryRow judgedRow(const std::string& name, double figure, double bound);
// A count of problems, violations or missing parts: passes at the spec's `problems` (none).
SummaryRow countRow(const std::string& name, double count);
// heldout_<corner>_<cell>: the worst |relative error| of the cell's points, either sign.
SummaryRow heldOutRow(const std::string& base, const std::vector<double>& relErrors);
// path4_<corner>_<edge>_abs_rel_error: |STA - SPICE| / SPICE of the path4 chain.
SummaryRow path4Row(const std::string& corner, const std::string& edge, double relError);
// mult4_path_<corner>_<edge>_rel_error: the 4x4 multiplier's sensitised path, path-based STA.
SummaryRow mult4PathRow(const std::string& corner, const std::string& edge, double relError);
// mult4_path_<corner>_side_input_excursion: fraction of VDD.
SummaryRow sideExcursionRow(const std::string& corner, double excursion);
// <name>_<label>_abs_rel_error of the statistical path (label: mean, q95).
SummaryRow pocvRow(const std::string& name, const std::string& label, double relError);
// lvf_nominal_<corner>_<cell>_worst_abs_rel_error: the Monte Carlo's nominal sample against the
// written NLDM table at the same index points, within the spec's lvf_nominal.
SummaryRow lvfNominalRow(const std::string& corner, const std::string& cell, double worstRelError);
// netlist_..._width_difference_um.
SummaryRow netlistRow(const std::string& name, double widthDifferenceUm);
// yosys_maps_adder4_<corner>_cells: at least the spec's cells.
SummaryRow yosysCellsRow(const std::string& corner, int cells);

}  // namespace wudel
