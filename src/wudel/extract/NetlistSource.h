#pragma once
#include <string>
#include <vector>

#include "wudel/config/Config.h"
#include "wudel/extract/NetgenLvs.h"
#include "wudel/kit/Kit.h"
#include "wudel/verify/Summary.h"

namespace wudel {

// Every cell a run's decks instantiate: the configured cells, then the kit cells the decks use
// beside them (inv_1 as driver, receiver and fanout load; the compare step's inverter chains).
std::vector<std::string> simulatedCells(const Config& cfg);

// One extracted cell's sign-off: its port order against the schematic's, and Netgen's verdict.
struct CellSignOff {
  std::string cell;
  std::string extractionKey;
  std::vector<std::string> portDifferences;
  LvsResult lvs;
};

// The rows of verify/summary.csv, two per cell: lvs_<cell>_port_order_differences (count) and
// lvs_<cell>_netgen_mismatch (1 unless Netgen's final result is a unique match with no errors; a
// Netgen that gave no verdict is a mismatch too).
std::vector<SummaryRow> signOffRows(const std::vector<CellSignOff>& cells);
// extract/lvs.csv: cell, key, port differences, Netgen's verdict and device counts, detail.
std::string signOffCsv(const std::vector<CellSignOff>& cells);

// The kit with its schematic netlist OUT/netlist/schematic.spice: sky130_fd_sc_hd's SPICE netlist
// as shipped (its cells drive and load the decks), then `cells` of the kit's library converted from
// its CDL (src/wudel/kit/CdlToSpice.h). For a library that ships no SPICE netlist.
Kit convertedSchematic(const Kit& kit, const std::vector<std::string>& cells, const std::string& outDir);

// The kit whose cellNetlist() every deck includes, as the configuration's `netlist` chooses it:
// plain, the kit itself; extracted, OUT/extract/cells.spice, the extraction of every simulated
// cell (src/wudel/extract/MagicExtraction.h, cached under `cacheDir`/extract). Each cell's port
// order is checked and Netgen LVS runs before the file is written; the verdicts go to
// OUT/extract/lvs.csv and rows of OUT/verify/summary.csv. A cell that fails either check throws
// wudel::Error naming it, and no deck runs on it. A library without a SPICE netlist
// (sky130_fd_sc_hdll) first gets convertedSchematic; on plain netlists its configured cells are
// extracted from its GDS and signed off the same way (rows lvs_<cell>_*), and the decks get the
// converted CDL.
Kit netlistSource(const Kit& kit, const Config& cfg, const std::string& outDir, const std::string& cacheDir);

// The sign-off of extracted netlists: for each cell of `cells` (full names), the subckt in
// `netlist` against the kit's schematic (port order, then Netgen in `workDir`/<cell>).
std::vector<CellSignOff> signOff(const Kit& kit, const std::vector<std::string>& cells,
                                 const std::vector<std::string>& netlists, const std::string& workDir);

}  // namespace wudel
