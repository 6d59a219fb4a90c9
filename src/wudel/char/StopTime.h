#pragma once
#include <optional>
#include <string>

#include "wudel/spice/Engine.h"

namespace wudel {

// "Settled": at the end of each half window the output is within this fraction of VDD of the
// cell's own DC output level for that input state (the design notes, section "Measurement
// conventions": not the rail, which a weak cell never reaches at low VDD).
constexpr double kSettleFractionOfVdd = 0.01;
// The search settles to half that, so that the NLDM deck, whose every point is checked against
// kSettleFractionOfVdd, is not on the edge of it at the slowest point (the stop time passes
// through a printed, rounded number between the two decks).
constexpr double kSettleSearchFractionOfVdd = 0.005;
// The half window doubles from its first guess (twice the ramp + 100 ps; 200 ps in the fo4 deck)
// at most this often, and is then bisected this many times: the stop time is within
// 1/2^kSettleBisections of the smallest settled window above the last unsettled one. 100 ps x 2^32
// is 0.43 s: inv_1's fo4 stage at 0.25 V settles only after about 3 ms, past 24 doublings (1.7 ms).
constexpr int kSettleMaxDoublings = 32;
constexpr int kSettleBisections = 3;

// Values of stop_time_search.inc (the search spliced into arc_nldm.sp) for the slowest grid point.
DeckVars settleVars(double riseRampS, double fallRampS, double loadF, double vdd);

// The arc_settle.sp deck for the slowest grid point (largest ramp and load, SI units).
// `circuit` comes from arcCircuitVars.
DeckJob settleJob(const DeckVars& circuit, const std::string& label, double riseRampS, double fallRampS,
                  double loadF, double vdd);

struct StopTime {
  std::optional<double> halfWindowS;  // one input edge's window: each edge runs for it on its own
  std::string flag;
};
StopTime parseSettle(const DeckResult& r);

}  // namespace wudel
