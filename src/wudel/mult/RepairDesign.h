#pragma once
#include <string>
#include <vector>

#include "wudel/verify/Summary.h"

namespace wudel {

class Kit;
struct Corner;

// sta/repair_design.tcl: OpenROAD's repair_design on a mapped netlist with one of our libraries,
// the resizer reading the limits the library writes (README, "Limits").
struct RepairDesignRun {
  bool ran = false;                      // exited 0 and printed its rows
  int resized = 0, buffers = 0, netsRepaired = 0;
  int slewViolations = 0, capacitanceViolations = 0, fanoutViolations = 0;  // after the repair
  double slewLimit = 0, capacitanceLimit = 0;  // OpenROAD's, at its pin of least slack; not finite: none
  std::vector<std::string> limitWarnings;      // warnings and errors that speak of a limit, verbatim
  std::vector<std::string> problems;           // why it did not run, every error line
  std::string output;
};

// The technology LEF is the kit's of the corner's RC rule (configs/spec.yaml, wires.rc_corner);
// a process the spec pairs with none is a problem, not a default.
RepairDesignRun openroadRepairDesign(const Kit& kit, const Corner& corner, const std::string& libPath,
                                     const std::string& netlistPath, const std::string& top, double slew, double load,
                                     const std::string& workDir);

// Reads the script's output (exit status aside): the @@ rows and the warnings about limits.
RepairDesignRun parseRepairDesign(const std::string& output, int exitCode);

// Row openroad_repair_design_<corner>_<design>_limit_problems: the limit warnings, plus one for
// each limit OpenROAD did not find (a library without max_transition or max_capacitance: OpenROAD
// says nothing of it), plus one when the run did not finish (bound: the spec's count, 0).
SummaryRow repairDesignRow(const std::string& corner, const std::string& design, const RepairDesignRun& r);

}  // namespace wudel
