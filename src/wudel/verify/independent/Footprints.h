#pragma once
#include <map>
#include <string>
#include <vector>

#include "wudel/verify/Summary.h"
#include "wudel/verify/independent/Decks.h"

namespace wudel::independent {

// One cell of a library as the footprint check sees it: its written cell_footprint and pins, and
// its DC truth table from the independent statics deck (Decks.h: each input state's output level).
struct FootprintCell {
  std::string cell;                            // the kit name, sky130_fd_sc_hd__inv_1
  std::string footprint;                       // "" when the library writes none
  std::vector<std::string> inputs, outputs;
  std::vector<LeakageRun> states;              // measured = false: no level
};

// cell_footprint against its rule and the cells themselves: rows
//   independent_<corner>_cell_footprint_missing             cells without one (0)
//   independent_<corner>_cell_footprint_rule_differences    footprints other than the cell's name less
//                                                           its drive strength (liberty/CellFootprint.h) (0)
//   independent_<corner>_cell_footprint_function_differences pairs of cells of one footprint whose pins
//                                                           or measured truth tables differ (0)
//   independent_<corner>_cell_footprint_truth_not_measured  cells with a state not measured (0)
// `cell` is the full kit name. `csv` receives one line per pair judged
// (corner,cell_a,cell_b,same_footprint,same_function).
std::vector<SummaryRow> judgeFootprints(const std::string& corner, const std::vector<FootprintCell>& cells, std::string* csv);

// The same cell's footprint at every corner: row independent_cell_footprint_corner_differences,
// the cells whose footprint is not the same in every library (0). footprints: cell -> corner -> it.
SummaryRow judgeFootprintsAcrossCorners(const std::map<std::string, std::map<std::string, std::string>>& footprints);

}  // namespace wudel::independent
