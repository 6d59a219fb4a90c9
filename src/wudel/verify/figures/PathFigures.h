#pragma once
#include <map>
#include <string>
#include <vector>

#include "wudel/cli/Command.h"
#include "wudel/config/Corner.h"
#include "wudel/verify/figures/FigureJudge.h"

namespace wudel::figures {

// The paths the report times (its section "Paths"), described here apart from the path gates
// (src/wudel/verify/PathGates.cpp) and sta/path4.v, so that a wrong stage, held pin or load there
// shows as a delay that misses this deck's: a -> inv_1 -> nand3_2 (A; B = C = 1) -> nor4_1 (A;
// B = C = D = 0) -> buf_8 -> y with the spec's chain load lumped at y, and five inv_1 whose y drives
// F inv_1 (every internal node drives the next stage and F - 1 more inv_1 with open outputs, F = 1,
// 2, 4); and path4: a -> nand3_2 (A; B = C = 1) -> xor2_1 (A; B = 0) -> a21oi_2 (A1; A2 = 1, B1 = 0)
// -> buf_8 -> y, every internal node driving two more inv_1, y loaded by the load path4.csv states,
// its input an ideal ramp of the stated slew (as path4 is timed).
struct FigureStage {
  std::string cell, input, output;   // short cell name: inv_1
  std::map<std::string, bool> held;
  bool inverts = true;               // input -> output with the held pins
};
struct FigurePath {
  std::string name;                  // chain | inv5 | path4, as the report's rows name them
  std::vector<FigureStage> stages;
  double loadF = 0;                  // lumped at y (path4: from path4.csv)
  bool yDrivesFanout = false;
  int extraLoads = -1;               // inv_1 on each internal node besides the next stage; -1: F - 1
  std::vector<int> fanouts;          // path4: {0}, one run
  bool inverts() const;              // a -> y
};
std::vector<FigurePath> figurePaths();

// One row of verify/paths.csv as the path gates wrote it (SI units). `measured` false: no SPICE
// delay was written for it.
struct PathFigure {
  std::string corner, path, edge;    // edge: the edge at a, rise | fall
  int fanout = 0;
  double slewS = 0, staS = 0, spiceS = 0;
  double loadF = 0;                  // path4.csv only
  bool measured = false;
};
// Throws wudel::Error when the file is missing, lacks a column or a number does not parse.
std::vector<PathFigure> readPathFigures(const std::string& path);
// verify/path4.csv: path "path4", fanout 0, `loadF` its stated load.
std::vector<PathFigure> readPath4Figures(const std::string& path);

// A run of one path at one fanout: the delay a -> y for a rising and for a falling edge at a.
struct PathRun {
  std::string path;
  int fanout = 0;
  bool measured = false;
  std::string flag;
  double riseS = 0, fallS = 0;       // by the edge at a
};

// Per corner, path and fanout: independent_figure_<corner>_paths_<path>_fo<F>_spice_delay_worst_abs_rel_error,
// the worst over both input edges of |reported SPICE delay - run| / run (bound:
// independent.path_delay_rel_error), and ..._error_figure_difference, |the summary's figure (worst
// |STA - SPICE| / SPICE) - the same figure with the run's delays| (the same bound). path4:
// independent_figure_<corner>_path4_spice_delay_worst_abs_rel_error and
// ..._path4_<edge>_error_figure_difference against the summary's path4_<corner>_<edge>_abs_rel_error.
// Rows and runs missing on either side fail as counts.
FigureJudgement judgePathFigures(const std::string& corner, const std::vector<PathFigure>& reported,
                                 const std::vector<PathRun>& runs, const std::map<std::string, double>& summaryFigures);

// Runs the deck of every corner (templates/verify/path_figure.sp) and judges it.
FigureJudgement verifyPathFigures(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);

}  // namespace wudel::figures
