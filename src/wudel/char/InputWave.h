#pragma once
#include <optional>

#include "wudel/char/NldmCharacteriser.h"
#include "wudel/spice/DeckTemplate.h"

namespace wudel {

// How a deck block places the related input's edges in its PWL vector `wave`, for ramps (edges
// empty) or a driver's captured edges (one row per slew), the same for the NLDM and Monte Carlo
// blocks. Fills three slots:
//   WAVE_SETUP  composes `wave` = [ 0 0  rise breakpoints  fall breakpoints ] (and, for driver
//               edges, their times rt / ft, row-major, and nlev, the breakpoints per edge);
//   FILL_RISE   sets the rise edge's breakpoint times from td, for slew row i;
//   FILL_FALL   sets the fall edge's from tf, for row i.
// Ramps read rramps[i] / framps[i], full-swing times the block composes; td, tf, i and m must
// exist in the const plot before the first analysis.
DeckVars inputWaveVars(const std::optional<InputEdges>& edges, size_t rows, double vdd);

// The same for blocks that run each edge on its own from the cell's DC state (arc_block.inc): two
// vectors, `rwave` = [ 0 0  rise breakpoints ] and `fwave` = [ 0 VDD  fall breakpoints ], whose
// edges FILL_RISE and FILL_FALL both place from td, for slew row i.
DeckVars edgeRunWaveVars(const std::optional<InputEdges>& edges, size_t rows, double vdd);

// Each slew row's input edge from its start to the rail, in seconds: the driver edge's last time,
// or the ramp's full swing. The blocks' rramps / framps.
struct EdgeSpans {
  std::vector<double> rise, fall;
};
EdgeSpans inputEdgeSpans(const std::optional<InputEdges>& edges, const std::vector<double>& slews,
                         const LibertyHeader& h);

}  // namespace wudel
