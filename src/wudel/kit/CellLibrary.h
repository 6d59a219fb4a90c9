#pragma once
#include <string>
#include <vector>

namespace wudel {

// A standard-cell library of the kit on this machine: where its views lie and how its files are
// named. sky130_fd_sc_hd lies under sky130A/libs.ref with a SPICE netlist, .mag views and plain
// Liberty; sky130_fd_sc_hdll lies in $PDK_ROOT/sky130_fd_sc_hdll with a CDL (M cards with bare
// device names), one GDS and Liberty as .lib.gz, and neither a SPICE netlist nor .mag views.
struct CellLibrary {
  std::string name;              // sky130_fd_sc_hd
  std::string spice;             // the schematic SPICE netlist; empty: none shipped (taken from the CDL)
  std::string cdl;               // the CDL view
  std::string libertyDir;        // where its shipped Liberty files lie
  std::string libertyExtension;  // ".lib" or ".lib.gz"
  std::string magDir;            // .mag views; empty when the layout is one GDS
  std::string gds;               // the layout as GDS; empty when .mag views are read

  std::string prefix() const { return name + "__"; }  // sky130_fd_sc_hd__
  // <libertyDir>/<name>__<corner><libertyExtension>; may not exist.
  std::string liberty(const std::string& cornerName) const;
  bool owns(const std::string& cell) const { return cell.rfind(prefix(), 0) == 0; }
};

// The libraries a configuration may name cells of: sky130_fd_sc_hd, sky130_fd_sc_hdll.
const std::vector<std::string>& cellLibraryNames();
// The library `name` under `pdkRoot`; throws wudel::Error for a name not in cellLibraryNames().
CellLibrary cellLibrary(const std::string& pdkRoot, const std::string& name);
// The library whose prefix `cell` carries; empty when it carries none of theirs.
std::string libraryOfCell(const std::string& cell);

}  // namespace wudel
