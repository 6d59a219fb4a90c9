#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "wudel/config/Corner.h"
#include "wudel/mult/GateNetlist.h"
#include "wudel/spice/Engine.h"
#include "wudel/spice/MeasureLog.h"
#include "wudel/verify/Summary.h"
#include "wudel/config/Spec.h"

namespace wudel {

class CellNetlist;
class Engine;
class Kit;
struct LibertyHeader;

// Real paths timed by OpenSTA with a library against the project's own ngspice
// of the same transistor netlist, at fanout 1, 2 and 4 and both input edges.
//
// Why the Verilog is written by C++ and not committed under sta/: OpenSTA's netlist and the
// ngspice twin are both made from one GateNetlist (pathNetlist), so they cannot disagree on a cell,
// a net or a fanout load; six committed files (two paths x three fanouts) plus a checker would be
// two descriptions kept equal by a test. The files are written to OUT/work/paths/ so that
// sta/path_net.tcl runs alone on them; tests/paths_test.cpp reads the Verilog back and
// checks it against the deck's X lines all the same.

// One cell of a path: the edge enters at `input` and leaves at `output`; every other signal pin
// is held, true at port tie1, false at port tie0, so that the pin-to-pin arc is sensitised.
struct PathStage {
  std::string cell;                    // sky130_fd_sc_hd__nand3_2
  std::string input, output;           // A, Y
  std::map<std::string, bool> held;    // B -> true, C -> true
  bool inverts = true;                 // the input -> output sense with the pins held
};

struct PathDescription {
  std::string name;                    // chain | inv5: the row names' path field
  std::vector<PathStage> stages;       // from port a to port y
  double outputLoadPf = 0;             // lumped at y: set_load in OpenSTA, CY in ngspice
  bool outputDrivesFanout = false;     // y also drives F inv_1 inputs, as an internal node does
  // Each internal net also carries a lumped capacitance of this many times its gate pins' library
  // capacitance (wire; WirePath.h): set_load on the net in OpenSTA, a capacitor in ngspice. 0: none.
  double wireLoadFactor = 0;
  bool inverts() const;                // a -> y
  std::vector<std::string> cells() const;  // every cell the netlist uses (the fanout inv_1 too)
};

// a -> inv_1 -> nand3_2 (A; B=C=1) -> nor4_1 (A; B=C=D=0) -> buf_8 -> y, y loaded with 20 fF.
PathDescription chainPath();
// Five inv_1 in series, y loaded like an internal node (F inv_1 inputs, no lumped load).
PathDescription inv5Path();
// The fanouts every path is timed at: each internal node drives the next cell and F-1 more inv_1.
const std::vector<int>& pathGateFanouts();

// The path's netlist at fanout F: ports a, tie1 / tie0 (only when some pin is held at that
// value), y; stage k (1-based) u<k> drives n<k> (the last stage drives y); node n<k>'s extra inv_1
// loads are l<k>_<j> with open outputs m<k>_<j> (y's: ly_<j>, my_<j>). Module <name>_fo<F>.
GateNetlist pathNetlist(const PathDescription& path, int fanout);
// The netlist as Verilog for OpenSTA: one port per declaration, named pins (GateNetlist::parse
// reads it back). Throws wudel::Error on a net name Verilog would need escaped.
std::string pathVerilog(const GateNetlist& netlist);

// The input edge at a in ngspice, per direction: (time from the edge's start in s, fraction of
// the swing completed, 0..1). Times start at 0 and increase; fractions start at 0, never fall and
// end at 1. Empty lists mean the ideal ramp of the Liberty slew (ramp()). Plain data on purpose:
// the library's own normalized_driver_waveform can be handed in instead, unchanged here.
struct InputEdge {
  std::vector<std::pair<double, double>> rise, fall;
  // The ideal linear ramp of a Liberty slew: full swing = slew * slew_derate / (upper - lower
  // slew threshold fraction), as char/SlewRamp.h drives the tables.
  static InputEdge ramp(double slewNs, const LibertyHeader& header);
};
// Throws wudel::Error (one line, naming the edge and the point) when an edge breaks the rules above.
void checkInputEdge(const InputEdge& edge);
// The time between the slew thresholds (header fractions) along one edge, s.
double edgeSlewSeconds(const std::vector<std::pair<double, double>>& edge, const LibertyHeader& header,
                       bool rising);

// The input slew at a for every row of a corner: the geometric mean of the spec's two index_1
// points (sta.between_index_points: the third and fourth) of the corner's own inv_1 table (the
// first cell of both paths). Off the grid, so
// that OpenSTA interpolates as on any real path, and near the bottom of the index, where the slews
// inv_1 stages at fanout 1 to 4 hand each other lie (configs/ci.yaml at 1.80 V: 0.0284 ns; at
// 0.35 V the same place in its delay-scaled index). Indexes of fewer than four points: the
// geometric mean of the ends.
double pathGateInputSlew(const std::vector<double>& inv1Index1);

// One library timed at one corner: `libertyPath` is a parameter so that a second library of the
// same corner (e.g. lib/ramp/<corner>.lib) can be timed side by side.
struct PathGateLibrary {
  Corner corner;
  std::string libertyPath;
  double slewNs = 0;        // input transition at a, library time unit (the same for every row)
  InputEdge edge;           // empty: InputEdge::ramp(slewNs)
};

struct PathGateCase {
  PathDescription path;
  int fanout = 1;
};

struct PathGateResult {
  Corner corner;
  std::string libertyPath;
  std::string path;
  int fanout = 1;
  std::string edge;             // rise | fall: the edge at a
  double slewNs = 0;            // at a, what OpenSTA is given (a pre-driver's: measured at a)
  std::string driver;           // empty: the library's declared edge; else the pre-driver (PreDriver.h)
  double targetSlewNs = 0;      // a pre-driver's target at a (the declared edge's slewNs)
  bool reached = true;          // false: the pre-driver's fastest edge was slower than the target
  bool measured = false;        // false: see missingCells / staFailed / flag; no numbers then
  std::string missingCells;     // cells the path needs that the library lacks: "nand3_2_nor4_1"
  bool staFailed = false;       // OpenSTA reported no arrival
  std::string flag;             // the one-line reason when not measured
  double staNs = 0, spiceNs = 0;
  double staSlewNs = 0, spiceSlewNs = 0;   // at y, Liberty slew (derated), library time unit
  double relError() const { return (staNs - spiceNs) / spiceNs; }
};

struct StaPathNetTiming {
  double riseNs = 0, fallNs = 0, riseSlewNs = 0, fallSlewNs = 0;   // by the edge at a
};

// Runs sta/path_net.tcl on a written netlist. Throws wudel::Error with OpenSTA's output when it
// reports no arrival, or a path of another type than the spec's sta.path_delay (pathTypeProblem).
// `pathDelay` is what the script is asked for: the spec's, unless a test asks for the other.
StaPathNetTiming staPathNet(const std::string& libertyPath, const std::string& netlistPath,
                            const std::string& top, double slewNs, double loadPf, const std::string& workDir,
                            const std::string& pathDelay = spec().sta.pathDelay,
                            const std::vector<std::pair<std::string, double>>& netLoadsPf = {});
// The same with a's rising and falling transitions apart (a real pre-driver makes two slews).
StaPathNetTiming staPathNet(const std::string& libertyPath, const std::string& netlistPath, const std::string& top,
                            double slewRiseNs, double slewFallNs, double loadPf, const std::string& workDir,
                            const std::string& pathDelay,
                            const std::vector<std::pair<std::string, double>>& netLoadsPf = {});

// Every case at every library: the Verilog under workDir, OpenSTA, then one ngspice deck
// (templates/path_net.sp) per library and case, all in one engine batch. Results per library,
// case, then edge (rise, fall). A missing cell or an OpenSTA failure gives unmeasured results with
// the reason; no deck runs for them.
std::vector<PathGateResult> timePathGates(Engine& engine, const Kit& kit, const CellNetlist& cells,
                                          const LibertyHeader& header, const std::vector<PathGateLibrary>& libraries,
                                          const std::vector<PathGateCase>& cases, const std::string& workDir);

// One templates/path_net.sp deck: a driven by `edge` (both directions), `instances` the deck's
// lines between a and y (X lines of the kit's subckts, wire capacitors or RC ladders), y loaded by
// `outputLoadPf` (library unit) besides them; `staMaxNs`, the larger of OpenSTA's two arrivals,
// sizes the first window. Measures tpd_in_rise / _fall and slew_y_rise / _fall.
DeckJob pathNetJob(const Kit& kit, const LibertyHeader& header, const Corner& corner, const InputEdge& edge,
                   const std::string& instances, double outputLoadPf, bool inverts, double staMaxNs,
                   const std::string& label);
// That deck's point into the rise and fall results (measured, spiceNs, spiceSlewNs), or their flag.
void readPathNetPoint(const PointResult& point, bool inverts, const LibertyHeader& header, PathGateResult& rise,
                      PathGateResult& fall);

// The summary row of one (corner, path, fanout) from its two edges' results:
// paths_<corner>_<path>_fo<F>_worst_abs_rel_error, figure = the worst |relError| of the edges,
// pass = figure <= the spec's path_worst (the design notes, section "The proof we owe", item 3). An
// unmeasured edge makes a failing row that says why in its name (..._missing_<cells>,
// ..._sta_failed, ..._flagged, ..._no_figure when SPICE's delay is zero).
SummaryRow pathGateRow(const std::vector<PathGateResult>& edges);
// The same judgement under another name: <family>_<corner>_<path>_fo<F>_... (pathGateRow's family
// is "paths").
SummaryRow pathGateRow(const std::string& family, const std::vector<PathGateResult>& edges);

// The edge a written library says its tables were measured with at `slew`, as OpenSTA's
// write_path_spice drives a path's input: inv_1 A's driver_waveform_rise / _fall. The ramp (an
// empty InputEdge) only when the library names "ramp" and `inputWaveform` (the configuration's
// input_waveform) is "ramp"; a missing name or table, or a ramp where driver edges were measured,
// throws wudel::Error.
InputEdge declaredInputEdge(const std::string& lib, double slew, const LibertyHeader& h, const std::string& inputWaveform);

}  // namespace wudel
