#pragma once
// One edge of a path gate's result (src/wudel/verify/PathGates.h) with made-up delays, for the tests
// of the gate's row: the four-cell chain at fanout 2, tt_025C_0v35.
#include <string>

#include "wudel/verify/PathGates.h"

namespace wudel::test {

inline PathGateResult pathEdge(const std::string& edge, double staNs, double spiceNs) {
  PathGateResult r;
  r.corner = Corner{"tt", 25, 0.35};
  r.path = "chain";
  r.fanout = 2;
  r.edge = edge;
  r.measured = true;
  r.staNs = staNs;
  r.spiceNs = spiceNs;
  return r;
}

}  // namespace wudel::test
