#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "wudel/config/Corner.h"
#include "wudel/logic/Arc.h"

namespace wudel {

// A table point is a number only when it was measured; otherwise it is flagged with the reason.
struct TablePoint {
  std::optional<double> value;  // library units (ns, pF, nW, ...)
  std::string flag;             // why there is no value; empty when measured
};

// An NLDM table: index_1 = input slew (ns), index_2 = output load (pF), values[i1][i2].
struct NldmTable {
  std::vector<double> index1, index2;
  std::vector<std::vector<TablePoint>> values;
  bool complete() const;
};

struct ArcTables {
  Arc arc;
  // Keys: cell_rise, cell_fall, rise_transition, fall_transition (only the edges the arc has).
  std::map<std::string, NldmTable> tables;
  // Keys: rise_power, fall_power: internal energy per output edge (library energy unit: capacitive
  // load unit x voltage unit^2, pJ), on the same grid (char/SwitchingEnergy.h has the convention).
  std::map<std::string, NldmTable> power;
  double stopTimeSeconds = 0;   // the settled window found by bisection: each output edge's run
};

struct PinCapacitance {
  std::string pin;
  std::optional<double> rise, fall;  // pF
  std::string flag;
};

struct LeakageState {
  std::string when;                  // "!A&B"
  std::optional<double> value;       // library leakage unit (nW)
  std::string flag;
};

// max_capacitance and max_transition of one output pin (char/OutputLimits.h has the rule and the search).
struct LimitSearchStep {
  double loadPf = 0, transitionNs = 0;
};

struct EdgeLimit {
  std::string relatedPin, edge;             // edge: rise_transition | fall_transition
  std::optional<double> loadPf;             // where its transition reached max_transition
  std::vector<LimitSearchStep> steps;       // the measured passes, in order
  std::string flag;
};

struct PinLimit {
  std::string pin;
  double maxTransitionNs = 0;               // the corner's largest index slew
  std::optional<double> maxCapacitancePf;   // the smallest of `edges`' loads
  std::string setBy;                        // "A rise_transition": the (arc, edge) that sets it
  std::vector<EdgeLimit> edges;
  std::string flag;
};

// Everything measured for one cell at one corner; the Liberty writer turns it into a cell group.
// A normalized_driver_waveform group: the input edges a library's tables were measured with, per
// index slew the times (library unit, from the edge's start) at which the input has completed each
// fraction `levels` of its swing (0 .. 1). "ramp" for ideal ramps, as the kit writes.
struct DriverWaveformTable {
  std::string name;
  std::vector<double> slews, levels;
  std::vector<std::vector<double>> times;  // per slew
  // Comment lines the group carries (how its edge was chosen); not part of the table.
  std::vector<std::string> notes;
  bool operator==(const DriverWaveformTable& o) const {
    return name == o.name && slews == o.slews && levels == o.levels && times == o.times;
  }
};

struct CellData {
  std::string cell;
  Corner corner;
  std::vector<PinFunction> functions;
  std::vector<ArcTables> arcs;
  std::vector<PinCapacitance> pinCaps;
  std::vector<LeakageState> leakage;
  std::optional<double> cellLeakage;  // nW, mean over states
  // Each output's max_capacitance (OutputLimits.h); empty: not searched, and the library states none.
  std::vector<PinLimit> limits;
  double area = 0;                    // from the shipped Liberty (a layout fact, not a measurement)
  // The input edges of its tables (one group per edge, or one "ramp" for both), named by every input
  // pin's driver_waveform_rise / _fall.
  std::vector<DriverWaveformTable> driverWaveforms;
  std::string driverWaveformRise, driverWaveformFall;
  // What its load index was met with: "gates" or "capacitor" (Config::loadModel); the library
  // states it (liberty/LoadModelNote.h). Empty: not characterised (no tables).
  std::string loadModel;
  // Set when the corner's VDD is below the cell's functional floor: nothing is characterised.
  std::string belowFloor;
  // Set when a check of the cell's model missed its bound (the shipped-corner median on plain
  // netlists): the cell is left out of every library it would stand in, with this reason.
  std::string withheld;
  // Reasons for every flagged point: a cell with any is left out of the merged library.
  std::vector<std::string> flags() const;
};

}  // namespace wudel
