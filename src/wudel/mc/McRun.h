#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/mc/McDeck.h"
#include "wudel/spice/MeasureLog.h"

namespace wudel {

class Engine;

// One cell at one corner: the nominal deck (process section, no mismatch) and N local-mismatch
// samples (section <process>_mm), sample i with seed = seed0 + i. Values in seconds as measured.
struct McCellRun {
  std::string cell;
  Corner corner;
  std::vector<Arc> arcs;
  McGrid grid;
  std::vector<PointResult> nominal;              // per point
  std::vector<long> seeds;                       // per sample
  std::vector<std::vector<PointResult>> samples; // [sample][point]
  double slewDerate = 1;                         // applied to the transitions on read-out
  double ngspiceCpuSeconds = 0;

  size_t pointIndex(size_t arc, size_t slew, size_t load) const {
    return arc * grid.points() + slew * grid.loads.size() + load;
  }
  // Every measured value of one quantity at one point over the samples (flagged samples skipped),
  // in library time units; `flagged` counts the samples left out.
  std::vector<double> values(size_t point, const std::string& quantity, double timeScale, int* flagged) const;
};

// A generous first stop-time guess for the nominal deck (seconds): it only has to be long enough;
// the samples then use multiples of the measured nominal edge.
double nominalSettleGuess(double vdd, double loadF, double rampS);

// Samples settle within kSampleSettleFactor x the nominal (delay + transition) of each edge; a
// sample slower than that is flagged (counted in the CSV), never extrapolated.
constexpr double kSampleSettleFactor = 30;

// `edges`: the related input's edges per grid slew row (driver mode, as the NLDM tables); none: ramps.
McCellRun runMcCell(Engine& engine, const Kit& kit, const LibertyHeader& header, const Subckt& cell,
                    const Corner& corner, const std::vector<Arc>& arcs, const McGrid& grid, int samples,
                    long seed0, const std::optional<InputEdges>& edges = std::nullopt);

// The sample decks only (for tests and inspection), given a nominal run's stop times.
std::vector<DeckJob> mcSampleJobs(const Kit& kit, const LibertyHeader& header, McDeckSpec base, int samples,
                                  long seed0);

}  // namespace wudel
