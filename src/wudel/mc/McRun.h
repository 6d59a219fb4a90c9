#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/char/NldmCharacteriser.h"
#include "wudel/char/ReceiverLoad.h"
#include "wudel/mc/McDeck.h"
#include "wudel/spice/MeasureLog.h"

namespace wudel {

class Engine;
class CellNetlist;

// A sample whose value lies further from its point's median than (kOutlierFactor - 1) times the
// median's scale (a transition's median; for a delay, the larger of its median and the median
// transition of the same edge, since a slow input into a light load gives a delay near zero) is run
// again at a tighter time step (trtol / 4, reltol 1e-4): for a transition or a slow delay that is
// "beyond 3 x the median". A value the tighter run gives again within kOutlierAgreement of that
// scale stays, one it does not is replaced by the tighter run's, and every such sample is listed
// (mc/outliers.csv). A sample the tighter run cannot measure is flagged, which leaves its point's
// LVF out: a slow chip is the tail, never dropped from the statistics.
constexpr double kOutlierFactor = 3.0;
constexpr double kOutlierAgreement = 0.01;

// The samples' window: this many times the NLDM deck's own (its stop-time search at the grid's
// slowest point); a sample still not settled there runs again at kSlowSampleWindowFactor times it.
constexpr double kSampleWindowFactor = 4.0;
constexpr double kSlowSampleWindowFactor = 16.0;

struct McOutlier {
  long seed = 0;
  size_t point = 0;
  std::string quantity;
  double value = 0, median = 0;   // seconds
  double scale = 0;               // seconds: what the distance from the median is measured in
  std::optional<double> tighter;  // the tighter run's value; none: it could not measure the point
  std::string verdict;            // "confirmed", "replaced by the tighter run", "flagged"
};

// One cell at one corner. The sample decks are the NLDM deck of the cell (templates/arc_nldm.sp with
// one arc_block.inc per arc: the same edges, the same receiving gates, the same measurements) on
// the LVF subgrid, in section <process>_mm with seed = seed0 + i; the nominal is the same deck in
// section <process>, run twice: with the NLDM deck's own stop-time search (`nldmNominal`, which the
// written tables must equal) and on the samples' window (`nominal`, the mean shift's reference).
// Values per point: cell_rise, cell_fall, rise_transition, fall_transition in seconds, transitions
// as the tables hold them (over the slew derate).
struct McCellRun {
  std::string cell;
  Corner corner;
  std::vector<Arc> arcs;
  McGrid grid;
  std::vector<PointResult> nldmNominal;           // per point
  std::vector<PointResult> nominal;               // per point
  double halfWindowS = 0;                         // each edge run of a sample
  std::vector<long> seeds;                        // per sample
  std::vector<std::vector<PointResult>> samples;  // [sample][point]
  std::vector<McOutlier> outliers;
  double ngspiceCpuSeconds = 0;

  size_t pointIndex(size_t arc, size_t slew, size_t load) const {
    return arc * grid.points() + slew * grid.loads.size() + load;
  }
  // Every measured value of one quantity at one point over the samples (flagged samples skipped),
  // in library time units; `flagged` counts the samples left out.
  std::vector<double> values(size_t point, const std::string& quantity, double timeScale, int* flagged) const;
};

// `edges`: the related input's edges per grid slew row and `receivers` the load's unit, as the NLDM
// tables of the corner were measured (driver mode); none: ramps into capacitors.
McCellRun runMcCell(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& header,
                    const Subckt& cell, const Corner& corner, const std::vector<Arc>& arcs, const McGrid& grid,
                    int samples, long seed0, const std::optional<InputEdges>& edges = std::nullopt,
                    const std::optional<ReceiverLoad>& receivers = std::nullopt);

// The deck of one sample (section <process>_mm, `seed`) or of the nominal (seed 0: section
// <process>); halfWindowS none: the NLDM deck's stop-time search.
DeckJob mcSampleDeck(const Kit& kit, const CellNetlist& netlist, const LibertyHeader& header,
                     const std::vector<NldmRequest>& requests, long seed, std::optional<double> halfWindowS);

// One arc_block.inc point as the four quantities (PointResult::ok false, with the reason, when the
// output did not settle to its DC level by the end of the window or the receivers' scale is off).
PointResult mcQuantities(const NldmRequest& request, size_t load, const PointResult& p, const LibertyHeader& h);

}  // namespace wudel
