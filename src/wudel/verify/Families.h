#pragma once
#include <functional>
#include <string>
#include <vector>

#include "wudel/config/Config.h"

namespace wudel {

// A gate family the proof of a configuration must write rows of: CI fails a summary that has no
// row named `prefix` or starting with `prefix` + "_" (scripts/unmet_check.sh), so that a check
// that never ran cannot pass by its absence. `corner` is empty for a family of the whole run.
struct ExpectedFamily {
  std::string family, corner, prefix;
};

// From the configuration alone: char_shipped per shipped corner, cell and table; heldout per
// corner and cell, shipped corners too; independent per corner, cell and entry type; sta_reads, yosys_maps, sta_report_power, path4 and paths (per path and
// fanout) per corner; pocv at the lowest Monte Carlo corner when the Monte Carlo runs inv_1;
// mult_yosys_sta per corner and design; mult4_path at each process and temperature's highest and
// lowest VDD; the table checks once; on extracted netlists, the LVS sign-off of every simulated
// cell (signOffFamilies); the law playback per played law and edge (and device). `shipped` says
// whether the kit ships a corner's library.
std::vector<ExpectedFamily> expectedFamilies(const Config& cfg, const std::function<bool(const std::string&)>& shipped);

// On extracted netlists (`netlist: extracted`), per simulated cell: lvs_<cell>_port_order_differences
// and lvs_<cell>_netgen_mismatch; none on plain ones.
std::vector<ExpectedFamily> signOffFamilies(const Config& cfg);

// DIR/verify/families.csv: family,corner,prefix.
std::string familiesCsv(const std::vector<ExpectedFamily>& families);

// Adds `families` to the families file at `path` (created when absent), each prefix once: a step
// run on its own (wudel extract) names its rows without dropping those a whole verify listed.
void mergeFamilies(const std::string& path, const std::vector<ExpectedFamily>& families);

}  // namespace wudel
