#pragma once
#include <string>
#include <vector>

#include "wudel/kit/CellLibrary.h"

namespace wudel {

// Paths into the installed sky130A kit and the cell library a run characterises (sky130_fd_sc_hd
// unless withLibrary names another). Nothing here is copied into the project. The decks' drivers,
// receivers and chains stay sky130_fd_sc_hd cells whichever library is characterised, so that two
// libraries' cells are measured in the same surroundings.
class Kit {
public:
  explicit Kit(std::string pdkRoot);

  const CellLibrary& library() const { return library_; }
  // The same kit characterising the cells of library `name` (CellLibrary.h).
  Kit withLibrary(const std::string& name) const;

  const std::string& pdkRoot() const { return pdkRoot_; }
  std::string combinedLib() const;   // libs.tech/combined/sky130.lib.spice (all models go through it)
  std::string spinit() const;        // libs.tech/combined/spinit, copied as .spiceinit beside a deck
  std::string cellNetlist() const;   // libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  // The schematic netlist whichever netlist the decks get: what LVS and the port-order check hold an
  // extraction against. sky130_fd_sc_hd's own SPICE netlist, or the file withSchematicNetlist set
  // (a library without one: its CDL converted, beside sky130_fd_sc_hd's cells; throws before).
  std::string schematicCellNetlist() const;
  // The library's CDL (libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl; never overridden).
  std::string cellCdl() const;
  std::string libertyDir() const;    // libs.ref/sky130_fd_sc_hd/lib, sky130_fd_sc_hdll/nldm
  // <library>__<corner>.lib (.lib.gz for sky130_fd_sc_hdll); may not exist.
  std::string shippedLiberty(const std::string& cornerName) const;
  bool hasShippedLiberty(const std::string& cornerName) const;
  // The corners the library ships a Liberty file for, as found on disk (sky130_fd_sc_hd__<corner>.lib;
  // the _ccsnoise twins of two of them are the same corners), sorted by name.
  std::vector<std::string> shippedCorners() const;
  // The process sections of the combined library usable as corners (tt, ss, ff, sf, fs, ...):
  // the mismatch (_mm) and mc sections are for Monte Carlo, not corners.
  std::vector<std::string> processSections() const;
  // All .lib sections, including tt_mm and mc.
  std::vector<std::string> librarySections() const;

  // Throws wudel::Error naming the first missing file.
  void check() const;

  // The same kit with the cells' netlist from another source (an extraction of the layout, another
  // library's CDL): every deck includes cellNetlist(), so the other netlist reaches them all.
  Kit withCellNetlist(std::string path) const;
  // The same kit with its schematic netlist from `path` (and its cells' netlist, unless another
  // was set): a library that ships no SPICE netlist gets its converted CDL here.
  Kit withSchematicNetlist(std::string path) const;

private:
  std::string pdkRoot_;
  CellLibrary library_;
  std::string cellNetlistOverride_;
  std::string schematicOverride_;
};

// $PDK_ROOT, else /opt/pdk.
std::string defaultPdkRoot();

}  // namespace wudel
