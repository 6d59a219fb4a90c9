#pragma once
#include <string>
#include <vector>

#include "wudel/verify/independent/Decks.h"

namespace wudel::independent {

// The library's value at a run's point, as OpenSTA's report_dcalc gives it (s).
struct StaValue {
  bool found = false;
  double delay = 0, transition = 0;
};

// One OpenSTA process for all runs of one cell: a one-instance netlist of the cell, then
// report_dcalc per point (sta/independent_dcalc.tcl). Each run is matched to the arc of its
// related pin, output, sense and edges; an arc the library lacks is not found. Throws when
// OpenSTA cannot run or prints nothing for a point.
std::vector<StaValue> staLookup(const std::string& libPath, const LibraryCell& lib, const std::vector<ArcRun>& runs,
                                const std::string& workDir);

// The report of one point: (sense, related pin edge, output edge) -> delay and slew in library units.
struct DcalcArc {
  std::string sense;
  bool inputRises = true, outputRises = true;
  double delay = 0, slew = 0;
  bool hasDelay = false, hasSlew = false;
};
std::vector<DcalcArc> parseDcalc(const std::string& report);

}  // namespace wudel::independent
