#pragma once
#include <string>
#include <vector>

#include <optional>

#include "wudel/char/NldmCharacteriser.h"
#include "wudel/config/Corner.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/logic/Arc.h"
#include "wudel/spice/Engine.h"

namespace wudel {

// The LVF grid: a subset of the NLDM grid in library units (ns, pF).
struct McGrid {
  std::vector<double> slews, loads;
  size_t points() const { return slews.size() * loads.size(); }
};

// Point p of a sample deck is arc p / grid.points(), slew (p % points) / loads, load p % loads.
struct McDeckSpec {
  const Subckt* cell = nullptr;
  Corner corner;
  std::string section;               // tt_mm for local mismatch, tt for the nominal deck
  long seed = 1;
  std::vector<Arc> arcs;
  McGrid grid;
  // Per point: when the input falls back and when the transient stops (seconds).
  std::vector<double> halfTimes, stopTimes;
  // The related input's edges per grid slew row: a kit driver's (input_waveform: driver, as the
  // NLDM tables), or ideal ramps when empty.
  std::optional<InputEdges> edges;
  // Seconds from an edge's start to its end at grid slew row `row`: rise and fall's longer one.
  double edgeSpan(size_t row, const LibertyHeader& h) const;
};

// The quantities every point reports (seconds, before the slew derate).
const std::vector<std::string>& mcMeasures();  // cell_rise cell_fall rise_transition fall_transition

double fullSwingRampSeconds(double libSlew, const LibertyHeader& h);  // slew / derate / (hi - lo)

DeckJob mcSampleJob(const Kit& kit, const LibertyHeader& header, const McDeckSpec& spec);

}  // namespace wudel
