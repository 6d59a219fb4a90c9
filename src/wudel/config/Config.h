#pragma once
#include <string>
#include <vector>

#include "wudel/config/Corner.h"

namespace wudel {

// How the slew/load index grids follow VDD. "fixed": the configured grids at every corner.
// "delay": each corner's grids are the configured ones multiplied by the measured fanout-of-one
// inverter delay at that corner over the same at the reference VDD (grids stay identical across
// the corners of one VDD-library, as Liberty merging requires).
struct IndexScaling {
  std::string mode = "fixed";
  double referenceVdd = 1.8;
};

struct MonteCarlo {
  int samples = 100;
  long seed = 1;
  // Which cells and VDDs get Monte Carlo (full names; each one of the configured cells / VDDs).
  // Empty: McPlan's automatic choice (see src/wudel/mc/McPlan.h).
  std::vector<std::string> cells;
  std::vector<double> vdd;
};

// `cells: all_combinational`: every cell the kit's shipped tt_025C_1v80 library times without state.
constexpr const char* kAllCombinational = "all_combinational";

// A cell of `cells: all_combinational` that the characteriser does not take yet, with the reason its
// netlist gives (src/wudel/logic/CellSupport.h). No step runs it; char lists it in
// DIR/char/cells_left_out.csv and `wudel check` prints it.
struct LeftOutCell {
  std::string cell;    // full name
  std::string reason;  // one line
};

struct Config {
  std::string sourcePath;
  std::vector<std::string> cells;      // full names, sky130_fd_sc_hd__inv_1
  // The cell library the cells belong to (src/wudel/kit/CellLibrary.h), from their names' prefix:
  // sky130_fd_sc_hd (short names too) or sky130_fd_sc_hdll. One library per configuration: its
  // headers, shipped tables, CDL and layout serve every cell of the run.
  std::string library = "sky130_fd_sc_hd";
  std::vector<LeftOutCell> leftOut;    // all_combinational's cells the characteriser does not take yet
  std::vector<std::string> processes;  // tt, ss, ff, sf, fs
  std::vector<double> vdd;             // volts, strictly decreasing or increasing
  std::vector<double> temperatures;    // degC, within the spec's temperatures_c (configs/spec.yaml)
  // Corners named one by one (`corners:` and `shipped_corners: all`), beside the product of
  // processes x temperatures x vdd: the kit's shipped corners are no such product (ss at -40 C
  // ships at 1.28 ... 1.76 V, ss at 100 C at 1.40 and 1.60 V). Char, verify and the library writer
  // take them like any corner; device, compare and the Monte Carlo keep to the product.
  std::vector<Corner> namedCorners;
  std::vector<double> slews;           // ns, Liberty slew (between slew thresholds)
  std::vector<double> loads;           // pF
  IndexScaling indexScaling;
  // The related input's edge in the NLDM decks: "driver", a kit inverter's captured edge
  // (src/wudel/char/DriverWaveform.h: what real paths feed a cell), or "ramp", the ideal ramp the
  // kit's own libraries declare (normalized_driver_waveform "ramp"). The shipped-corner
  // comparison always measures ramps as well, to compare like with like.
  std::string inputWaveform = "driver";
  // Which edge driver mode declares and measures with: "chain", the second of two inv_1 stages each
  // loaded by receivers that drive four inv_1 (templates/driver_waveform.sp), or "rule", the edge
  // chosen by rule over the family of real drivers (src/wudel/edge/EdgeRule.h). The default stays
  // chain: the rule's family loads each node with gates whose outputs are open, and its edges make
  // the path gates miss (UNMET.md, samples/predriver_paths.md).
  std::string declaredEdge = "chain";
  // The netlist every deck includes for the cells (src/wudel/extract/NetlistSource.h): "plain", the
  // kit's schematic netlist (no wiring, no junction areas), or "extracted", Magic's extraction of
  // the kit's layout, each cell's port order checked and LVS'd by Netgen against the schematic.
  std::string netlist = "plain";
  // What a table's load index (Liberty's total_output_net_capacitance) is met with, in every deck
  // that measures or re-measures a table point (char, the off-grid runs, the Monte Carlo):
  // "gates", real receiving gates scaled to the index (src/wudel/char/ReceiverLoad.h: right for a
  // net of gate pins), or "capacitor", a lumped capacitance of the index value (right for a net that
  // is mostly wire). Independent of inputWaveform; the library states which one it holds. The
  // default stays gates: capacitor tables time wire nets better, but their Monte Carlo LVF misses
  // the independent check at 1.80 V (README, section "Load model"; UNMET.md).
  std::string loadModel = "gates";
  // VDDs of the chain study (`wudel compare`); empty: the vdd grid. Chains are cheap next to
  // NLDM tables, so a small sample can still give the study several subthreshold points.
  std::vector<double> compareVdd;
  // Temperatures of the chain study's temperature perturbation (degC, -40 .. 125); the inverter
  // chains run at each, the NLDM tables do not. Empty: the temperatures list.
  std::vector<double> compareTemperatures;
  MonteCarlo mc;
  int jobs = 2;
  std::string pdkRoot;                 // from the config, else $PDK_ROOT, else /opt/pdk
  std::string cacheDir;                // empty: <out>/cache

  // Every (process, temperature, VDD) of the configuration, process-major, then the named corners.
  std::vector<Corner> corners() const;
  // compareTemperatures, else temperatures.
  std::vector<double> compareTemps() const;
  // temperatures, then the compare temperatures not among them: the device sweeps cover both,
  // since each chain's delay models take the devices fitted at the chain's temperature.
  std::vector<double> deviceTemps() const;
};

// Loads and validates; throws wudel::Error with one line naming the key and the value.
// Validation touches nothing on disk but reads the kit, so a rejected file writes nothing.
Config loadConfig(const std::string& path);
Config parseConfig(const std::string& yamlText, const std::string& sourceName);

// What one step needs beyond a valid file, checked before its first deck ("all" and "check": every
// step's): char, index grids of two points at least; compare, two chain-study VDDs at least. Throws
// wudel::Error with one line naming the key and the value. (The device sweeps' configurations carry
// one-point grids they never use.)
void requireForStep(const Config& config, const std::string& step);

}  // namespace wudel
