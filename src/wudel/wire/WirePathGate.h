#pragma once
#include <string>
#include <vector>

#include "wudel/verify/PathGates.h"
#include "wudel/verify/Summary.h"
#include "wudel/wire/RcLadder.h"

namespace wudel {

class CellNetlist;
class Engine;
class Kit;
struct LibertyHeader;

// A wire path: a -> u1 (the driver: an inv or a buf of the CI set) -> n1, a wire of the spec's
// layer and length, -> u2 (inv_1) -> y, y driving one inv_1 (ly_1). OpenSTA reads the wire from SPEF, ngspice simulates the same RC
// ladder between u1's output and u2's input; both netlists come from one PathDescription
// (pathNetlist at fanout 1), the deck's with u2's A moved to the ladder's far node.
// The driver of verify's wire path. Why buf_8 and not inv_1: inv_1 into 1 mm of met1 misses the
// path bound at 0.35 V with the default gate tables (UNMET.md, "inv_1 as the wire path's driver").
constexpr const char* kWirePathDriver = "buf_8";
// Name wire_<driver>_<layer>_<length>um. Throws wudel::Error for a driver neither inv_* nor buf_*.
PathDescription wirePathDescription(const std::string& driverCell, const WireSpec& wire);
// The path's SPICE lines: the X lines with u2.A on node n1_far, and the ladder from n1 to n1_far.
std::string wirePathSpice(const GateNetlist& netlist, const CellNetlist& cells, const RcLadder& ladder);
// The path's SPEF: net n1 from u1's output pin to u2:A.
std::string wirePathSpef(const GateNetlist& netlist, const RcLadder& ladder);

// What sta/wire_path.tcl printed: the SPEF timing, the timing after read_sdf, and every Warning or
// Error line of each step (spef: read_spef; sdf_write; sdf_read: read_sdf).
struct StaWireTiming {
  bool ran = false;                  // exit 0 and both timings reported, of the spec's path type
  std::string flag;                  // why not, in one line
  StaPathNetTiming spef, sdf;
  std::vector<std::string> spefProblems, sdfWriteProblems, sdfReadProblems, otherProblems;
};
// The script's output judged: the steps' problem lines, the @@ timings, the path type. A step
// marker missing (the script stopped before it) leaves ran false.
StaWireTiming judgeStaWirePath(const std::string& output, int exitCode);
StaWireTiming staWirePath(const std::string& libertyPath, const std::string& verilogPath, const std::string& top,
                          const std::string& spefPath, const std::string& sdfPath, double slewRiseNs, double slewFallNs,
                          double loadPf, const std::string& workDir);

struct WirePathResult {
  std::string rcCorner;
  WireSpec wire;
  RcLadder ladder;
  StaWireTiming sta;
  PathGateResult rise, fall;   // OpenSTA with SPEF against ngspice, as the path gates
};

// At each library: the RC corner the spec pairs with its process, the layer's RC from that
// corner's tech LEF, the ladder at the convergence count, the SPEF and Verilog under workDir, then
// OpenSTA and one ngspice deck per library (one engine batch). A library whose RC cannot be read or
// OpenSTA cannot time gives results with the reason and no deck.
std::vector<WirePathResult> timeWirePaths(Engine& engine, const Kit& kit, const CellNetlist& cells,
                                          const LibertyHeader& header, const std::vector<PathGateLibrary>& libraries,
                                          const std::string& driver, const WireSpec& wire, const std::string& workDir);

// wire_paths_<corner>_<path>_fo1_worst_abs_rel_error (pathGateRow, the spec's path_worst), and the
// counts wire_spef_<corner>_<path>_read_problems, wire_sdf_<corner>_<path>_write_problems,
// wire_sdf_<corner>_<path>_read_problems (each 1 at least when OpenSTA did not get that far).
std::vector<SummaryRow> wirePathRows(const WirePathResult& result);

}  // namespace wudel
