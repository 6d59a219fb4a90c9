#pragma once
#include <string>

namespace wudel {

class Kit;

// Netgen's verdict on one cell: layout (the extraction) against schematic (the kit's netlist).
struct LvsResult {
  std::string cell;
  bool ran = false;     // netgen wrote a report with a final result
  bool match = false;   // "Circuits match uniquely." and no error after it (property errors follow it)
  std::string detail;   // the final result and what followed it, or why there is none
  // From the report's subcircuit summary: devices once Netgen has merged parallel fingers (nand3_2's
  // 12 transistors are 6 there).
  int layoutDevices = -1, schematicDevices = -1;
};

// The verdict in a report Netgen wrote (`lvs ... <report>`). A report without a final result (a
// run that stopped, a garbled file) is no verdict: ran = false, match = false.
LvsResult parseLvsReport(const std::string& reportText);

// Netgen in batch (`netgen -batch lvs`), the kit's set-up with capacitors ignored
// (templates/extract/netgen_setup.tcl), in `runDir`: `netlist`'s subckt `cell` against the same
// subckt of the kit's schematic netlist (libs.ref/sky130_fd_sc_hd/spice, not the CDL, whose M
// cards lack the sky130_fd_pr__ prefix). A netgen that cannot start throws; any other failure is a
// result that does not match.
LvsResult runLvs(const Kit& kit, const std::string& cell, const std::string& netlist, const std::string& runDir);

// `netgen -batch` prints its version in its banner ("Netgen 1.5.x compiled on ..."): the first line
// naming it; throws wudel::Error when netgen is missing.
const std::string& netgenVersion();

// The kit's Netgen set-up (libs.tech/netgen/sky130A_setup.tcl).
std::string kitNetgenSetup(const Kit& kit);

}  // namespace wudel
