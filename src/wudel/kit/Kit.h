#pragma once
#include <string>
#include <vector>

namespace wudel {

// Paths into the installed sky130A kit. Nothing here is copied into the project.
class Kit {
public:
  explicit Kit(std::string pdkRoot);

  const std::string& pdkRoot() const { return pdkRoot_; }
  std::string combinedLib() const;   // libs.tech/combined/sky130.lib.spice (all models go through it)
  std::string spinit() const;        // libs.tech/combined/spinit, copied as .spiceinit beside a deck
  std::string cellNetlist() const;   // libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  // The kit's schematic netlist whichever netlist the decks get: what LVS and the port-order check
  // hold an extraction against.
  std::string schematicCellNetlist() const;
  std::string cellCdl() const;        // libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl (never overridden)
  std::string libertyDir() const;    // libs.ref/sky130_fd_sc_hd/lib
  std::string shippedLiberty(const std::string& cornerName) const;  // may not exist
  bool hasShippedLiberty(const std::string& cornerName) const;
  // The corners the kit ships a Liberty file for, as found on disk (sky130_fd_sc_hd__<corner>.lib;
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

private:
  std::string pdkRoot_;
  std::string cellNetlistOverride_;
};

// $PDK_ROOT, else /opt/pdk.
std::string defaultPdkRoot();

}  // namespace wudel
