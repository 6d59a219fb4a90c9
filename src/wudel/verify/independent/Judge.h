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
  // At each pin's written limits (Decks.h): the input's max_transition into the output's max_capacitance.
  std::vector<ArcRun> limitRuns;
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
// The limits: max_transition on every pin by its rule (the largest slew of the cell's tables, and
// the header's default_max_transition the same); max_capacitance by a run: the slowest output
// transition of the limit runs against the output's max_transition (the spec's
// max_capacitance_transition_rel_error), and every timed output must carry both limits.
Judgement judgeCell(const LibraryCell& lib, const CellMeasurement& m);

// The header of the detail file.
const char* judgementCsvHeader();

}  // namespace wudel::independent
