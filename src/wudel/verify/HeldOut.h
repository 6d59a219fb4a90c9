#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/config/Corner.h"

namespace wudel {

class Engine;
class Kit;
class CellNetlist;
struct Subckt;
struct LibertyHeader;

// The proof's off-grid check ("held-out" in its row and file names): direct ngspice runs at slews
// and loads the tables never saw, against the value a table lookup gives from the written Liberty.
// The points follow a fixed rule on each arc's own index (HeldOutRule.h: interval midpoints on both
// diagonals of the grid). They are not held out from every choice: the configurations' grids were
// chosen from direct-run misses (configs/ci.yaml), so the check judges interpolation on a grid
// picked to meet such runs.
struct HeldOutPoint {
  std::string cell, relatedPin, pin, when, table;
  Corner corner;
  double slewNs = 0, loadPf = 0;
  bool measured = false;
  std::string flag;       // why there is no figure (direct run flagged or table point flagged)
  double directNs = 0, tableNs = 0;
  // What the error is a share of: the direct value, or for a delay (cell_rise, cell_fall) the larger
  // of |direct delay| and the direct output transition of the same edge at the same point (as the
  // independent check judges delays): a slow input into a light load crosses the output's
  // threshold around the input's own, where the delay is near zero or negative and a ratio to it
  // says nothing of the timing (1.80 V, 1.22 ns into 0.64 fF: nand2_1's cell_fall -4.8 ps; `wudel verify` on
  // configs/ci.yaml at 93cad42).
  double referenceNs = 0;
  double relError() const { return (tableNs - directNs) / referenceNs; }
};

// The reference of a point's error (HeldOutPoint::referenceNs): `table` the table's name, `direct`
// its direct value, `transition` the direct output transition of the same edge (needed only for a
// delay). Throws Error for a delay without a positive transition.
double heldOutReference(const std::string& table, double direct, std::optional<double> transition);

// Off-grid points per arc: heldOutRulePoints on the arc's own index of the written library (the
// index of its first table).
struct HeldOutPlan {
  Corner corner;
  std::string libPath;                  // the merged library of the corner
  std::vector<std::string> cells;
  // The related input's edges of the direct runs: "ramp", or "driver" (the edges the library
  // declares, read at the held-out slews as OpenSTA reads them: DeclaredEdge.h), as the library's
  // tables were measured.
  std::string inputWaveform = "ramp";
  // The load of the direct runs: "capacitor" or "gates" (ReceiverLoad.h), as the tables' (Config::loadModel).
  std::string loadModel = "capacitor";
};

// The direct runs of one arc: its rule's points as a paired request (NldmRequest::paired).
NldmRequest heldOutRequest(const Arc& arc, const Corner& corner, const NldmTable& libraryIndex);

// The direct runs of every arc of the plan's cells that the library has, as paired requests with no
// edges and no load attached; each corner's receiver unit job goes into *unitJobs when given.
std::vector<NldmRequest> heldOutRequests(const CellNetlist& netlist, const HeldOutPlan& plan,
                                         std::map<std::string, PinCapJob>* unitJobs);
// The plan's load (load_model) on every request: receivers from unitJobs, or the capacitor.
void attachHeldOutLoads(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                        const HeldOutPlan& plan, std::vector<NldmRequest>& req,
                        const std::map<std::string, PinCapJob>& unitJobs);

// Direct measurements of every arc of the plan's cells at its held-out points (one block per arc,
// one deck per cell and output), as paired tables: point k at [k][k].
// An arc the library lacks has no index to draw points in and is not measured: the caller counts
// it with arcsMissingFromLibrary.
std::vector<ArcTables> measureHeldOut(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                      const LibertyHeader& h, const HeldOutPlan& plan);

// The written library's tables of a cell, as ArcTables (read back from the Liberty file).
std::vector<ArcTables> libraryTables(const std::string& libPath, const std::string& cell);

// The arcs of a cell's netlist that have no table in the written library.
std::vector<Arc> arcsMissingFromLibrary(const Subckt& cell, const std::string& libPath);

// Compares direct measurements (paired tables: point k at index1[k], index2[k], values[k][k]) with
// table lookups in `tables` (from libraryTables). Throws Error on a direct table that is not
// paired (index1 and index2 of different lengths, or values not that square).
std::vector<HeldOutPoint> compareHeldOut(const std::vector<ArcTables>& direct, const std::vector<ArcTables>& tables,
                                         const Corner& corner);

}  // namespace wudel
