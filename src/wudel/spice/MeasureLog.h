#pragma once
#include <map>
#include <string>
#include <vector>

namespace wudel {

// The result of one measurement point of a deck. A point is either measured (every expected
// quantity has a number) or flagged with the reason; a flagged point never carries a value.
struct PointResult {
  bool ok = false;
  std::map<std::string, double> values;
  std::string reason;  // why it was flagged; empty when ok
  int attempt = 0;     // retry level that produced it
};

// Decks report each measured quantity on its own line:  @@ <point> <name> <value>
// (an `echo "@@ $&i tphl $&tphl"` in the .control loop). ngspice prints nothing after the
// name when the .meas failed, which marks that quantity failed.
// `expected` names the quantities every point must have; a point lacking any is flagged, with the
// simulator's last error message before it as the reason. When an analysis of the deck was cut by
// its time-point limit (`stop after N`), every flagged point names that limit first.
std::vector<PointResult> parseMeasureLog(const std::string& log, int points,
                                         const std::vector<std::string>& expected);

// The same with its own list of quantities for every point (points = expected.size()).
std::vector<PointResult> parseMeasureLog(const std::string& log, const std::vector<std::vector<std::string>>& expected);

// True when a line of ngspice output reports a simulator failure worth a retry.
bool isSimulatorError(const std::string& line);

}  // namespace wudel
