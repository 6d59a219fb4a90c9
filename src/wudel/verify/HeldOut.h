#pragma once
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/config/Corner.h"

namespace wudel {

class Engine;
class Kit;
class CellNetlist;
struct Subckt;
struct LibertyHeader;

// The proof's off-grid check ("held-out" in its row and file names): direct ngspice runs at slews
// and loads the tables never saw, against the value a table lookup gives from the written Liberty.
// The points are drawn with the Monte Carlo seed (monte_carlo.seed). They are not held out from
// every choice: the configurations' 13 x 13 grid was chosen from direct-run misses (configs/ci.yaml),
// so the check judges interpolation on a grid picked to meet such runs.
struct HeldOutPoint {
  std::string cell, relatedPin, pin, when, table;
  Corner corner;
  double slewNs = 0, loadPf = 0;
  bool measured = false;
  std::string flag;       // why there is no figure (direct run flagged or table point flagged)
  double directNs = 0, tableNs = 0;
  double relError() const { return (tableNs - directNs) / directNs; }
};

// Off-grid points per arc: `perArc` random (slew, load) pairs, log-uniform strictly inside the
// arc's own index range of the written library and away from its grid points, from a fixed seed.
struct HeldOutPlan {
  Corner corner;
  std::string libPath;                  // the merged library of the corner
  std::vector<std::string> cells;
  int perAxis = 2;                      // perAxis x perAxis points per arc
  // The related input's edges of the direct runs: "ramp", or "driver" (a kit driver's edges captured
  // afresh at the held-out slews, DriverWaveform.h), as the library's tables were measured.
  std::string inputWaveform = "ramp";
  unsigned seed = 1;
};

// Direct measurements of every arc of the plan's cells at its held-out points (one deck per arc).
// An arc the library lacks has no index to draw points in and is not measured: the caller counts
// it with arcsMissingFromLibrary.
std::vector<ArcTables> measureHeldOut(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                      const LibertyHeader& h, const HeldOutPlan& plan);

// The written library's tables of a cell, as ArcTables (read back from the Liberty file).
std::vector<ArcTables> libraryTables(const std::string& libPath, const std::string& cell);

// The arcs of a cell's netlist that have no table in the written library.
std::vector<Arc> arcsMissingFromLibrary(const Subckt& cell, const std::string& libPath);

// Compares direct measurements with table lookups in `tables` (from libraryTables).
std::vector<HeldOutPoint> compareHeldOut(const std::vector<ArcTables>& direct, const std::vector<ArcTables>& tables,
                                         const Corner& corner);

}  // namespace wudel
