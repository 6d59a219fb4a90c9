#pragma once
#include <string>
#include <vector>

#include "wudel/cli/Command.h"
#include "wudel/config/Corner.h"
#include "wudel/verify/HeldOut.h"

namespace wudel {

// Each check of `wudel verify` upserts its rows into the summary file.
// Tool reads: OpenSTA reads every written Liberty with no error and no warning; Yosys maps a 4-bit adder.
void verifyToolChecks(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);
// A merged library timed in OpenSTA's POCV modes scalar, normal and skew_normal (sta/pocv_path.tcl on
// five inv_1, max and min paths): each warning, error, failed run or missing path is a problem.
std::vector<std::string> staPocvModeProblems(const std::string& libPath, double slewNs, double loadPf, const std::string& workDir);
// Tool reads, power: OpenSTA's report_power on sta/path4.v with each merged library, no warning.
void verifyPower(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);
// The path check: sta/path4.v timed by OpenSTA against the transistor-level chain, within the
// spec's path_worst (configs/spec.yaml). Writes DIR/verify/path4.csv.
void verifyPath(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);
// The path gates, a four-cell chain and five inv_1 at fanout 1, 2 and 4, timed by
// OpenSTA with each corner's merged library against ngspice of the same netlist, both input edges,
// within the spec's path_worst (src/wudel/verify/PathGates.h). Writes DIR/verify/paths.csv.
void verifyPaths(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);
// The wire paths (src/wudel/wire/WirePathGate.h): inv_1 driving the spec's wire into inv_1, the
// wire from SPEF in OpenSTA against its RC ladder in ngspice, within the spec's path_worst, and
// OpenSTA's read_spef, write_sdf and read_sdf without a warning. Writes DIR/verify/wire_paths.csv.
void verifyWirePaths(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);

// The statistical path: a five-inv_1 chain timed by OpenSTA in its POCV modes, late and early,
// against its local-mismatch Monte Carlo in ngspice, at every Monte Carlo corner (the spec's mode's
// mean and late arrival gated, early arrivals reported and never negative). Writes
// DIR/verify/pocv_path.csv and pocv_samples.csv.
void verifyPocvPath(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);

// The off-grid check: direct ngspice runs at slews and loads the tables never saw (by the rule of
// HeldOutRule.h; see HeldOut.h for what they were not held out from), against the table value, at
// every corner of `corners`, shipped ones too. Writes DIR/verify/heldout.csv.
void verifyHeldOut(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);
// The written functions and timing senses of every cell against the kit's shipped cell
// (src/wudel/verify/VerifySenses.cpp).
void verifySenses(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);
// The netlist the decks simulate, per configured cell, against the kit's CDL view (NetlistAudit.h):
// rows netlist_<cell>_<pin>_gates_width_difference_um and netlist_<cell>_devices_width_difference_um.
void verifyNetlists(RunContext& ctx, const std::string& summary);

// The independent check of every Liberty entry type (src/wudel/verify/independent/): rows
// independent_<corner>_<cell>_<entry>_... and DIR/verify/independent.csv.
void verifyIndependent(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);
// The independent Monte Carlo of inv_1 against the LVF groups of the written library: rows
// independent_lvf_<corner>_inv_1_<statistic>_outside_ci and DIR/verify/independent_lvf.csv.
void verifyIndependentLvf(RunContext& ctx, const std::string& summary);
// The Monte Carlo's nominal sample against the written NLDM tables (LvfNominal.h): rows
// lvf_nominal_<corner>_<cell>_worst_abs_rel_error and DIR/verify/lvf_nominal.csv.
void verifyLvfNominal(RunContext& ctx, const std::string& summary);
// The report's figures against decks of their own (src/wudel/verify/figures/): the energy study's
// figures (energy/energy.csv, energy/min_energy.csv) and the path gates' delays (verify/paths.csv):
// rows independent_figure_... and DIR/verify/figures.csv.
void verifyFigures(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);

// The device laws played back in ngspice (wudel compare's errors/playback.csv) against their formulas
// (errors/points.csv): rows playback_<law>_<edge>_<region>_... (PlaybackGate.h) and DIR/verify/playback.csv.
void verifyPlayback(RunContext& ctx, const std::string& summary);

// The configured cells present in a corner's merged library.
std::vector<std::string> cellsInLibrary(const RunContext& ctx, const Corner& c);
// Held-out points of `cells` at corner c against the corner's written library.
std::vector<HeldOutPoint> runHeldOut(RunContext& ctx, const Corner& c, const std::vector<std::string>& cells);

// index_1 and index_2 of the first cell_rise table of `cell` in a Liberty file.
void libraryIndex(const std::string& libPath, const std::string& cell, std::vector<double>& index1,
                  std::vector<double>& index2);

}  // namespace wudel
