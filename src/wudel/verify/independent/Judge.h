#pragma once
#include <string>
#include <vector>

#include "wudel/verify/Summary.h"
#include "wudel/verify/independent/Decks.h"
#include "wudel/verify/independent/StaLookup.h"

namespace wudel::independent {

// Everything measured of one cell at one corner, beside the library it is held against.
struct CellMeasurement {
  std::string corner, cell;   // cell without the library prefix, as rows name it
  std::vector<Arc> arcs;      // from the library's functions
  std::vector<ArcRun> arcRuns;
  std::vector<StaValue> sta;  // per arc run
  std::vector<PinCapRun> caps;
  std::vector<LeakageRun> leaks;
};

struct Judgement {
  std::vector<SummaryRow> rows;
  std::string csv;  // entry,related_pin,pin,sense,edge,slew_s,load_f,library,run,error (no header)
};

// Rows independent_<corner>_<cell>_<entry>_worst_abs_rel_error per entry type (cell_rise,
// cell_fall, rise_transition, fall_transition, rise_power, fall_power, rise_capacitance,
// fall_capacitance, capacitance, leakage_power, cell_leakage_power) against Tolerances.h, and
// failing counts for what could not be judged: timing groups no vector of the function sensitises,
// arcs of the function the library lacks, runs ngspice did not measure, internal power of the
// wrong sign. A timing group without `when` is held against the slowest of its vectors.
Judgement judgeCell(const LibraryCell& lib, const CellMeasurement& m);

// The header of the detail file.
const char* judgementCsvHeader();

}  // namespace wudel::independent
