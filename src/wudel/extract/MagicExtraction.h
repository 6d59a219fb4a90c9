#pragma once
#include <string>

namespace wudel {

class Kit;

// Where Magic finds what it extracts from: the cell's layout view and the technology it reads. A
// cell's library (its name's prefix, CellLibrary.h) says which layout: sky130_fd_sc_hd's .mag
// views, or sky130_fd_sc_hdll's GDS with its CDL read first for the port order.
struct MagicInputs {
  std::string mag;      // libs.ref/sky130_fd_sc_hd/mag/<cell>.mag; empty when the layout is a GDS
  std::string gds;      // sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds; empty when it is a .mag
  std::string cdl;      // the CDL `readspice` reads before a GDS cell is loaded (port order)
  std::string tech;     // libs.tech/magic/sky130A.tech
  std::string magicrc;  // libs.tech/magic/sky130A.magicrc (loads the tech, sets ext2spice scale off)
  std::string script() const { return gds.empty() ? "extract/magic_extract.tcl" : "extract/magic_extract_gds.tcl"; }
};
MagicInputs magicInputs(const Kit& kit, const std::string& cell);

// `magic --version` (first line); throws wudel::Error when magic is missing.
const std::string& magicVersion();

// The cache key of one extraction: the .mag (or the GDS and the CDL), the tech file, the magicrc
// and the script as text, and Magic's version. A kit update or another Magic gives another key; nothing else does.
std::string extractionKey(const MagicInputs& in, const std::string& scriptText, const std::string& version);

struct ExtractedCell {
  std::string cell;
  std::string netlist;  // the cached ext2spice output: one .subckt of the cell
  std::string key;
  bool fromCache = false;
};

// Extracts `cell` (full name) from the kit's layout with Magic in batch
// (templates/extract/magic_extract.tcl), in its own run folder `runDir`, and keeps the subckt in
// `cacheDir`/<key>/<cell>.spice. A cached netlist is reused when the key matches. Throws
// wudel::Error naming the cell and Magic's log when the extraction writes no subckt of the cell.
ExtractedCell extractCell(const Kit& kit, const std::string& cell, const std::string& runDir,
                          const std::string& cacheDir);

}  // namespace wudel
