#pragma once
#include <map>
#include <string>
#include <vector>

namespace wudel::independent {

// What a written Liberty file states about one cell, in SI units (s, F, W, J, V), read with the
// kit's Liberty parser and nothing of the characteriser.

struct Table2 {
  std::vector<double> index1, index2;     // slew (s), load (F)
  std::vector<std::vector<double>> values;
  bool empty() const { return values.empty(); }
  // Bilinear in both indexes, as OpenSTA interpolates; outside the grid it extrapolates the end cell.
  double at(double x1, double x2) const;
};

struct TimingGroup {
  std::string relatedPin, pin, sense;     // sense: positive_unate, negative_unate, non_unate
  Table2 cellRise, cellFall, riseTransition, fallTransition;
};

struct InternalPower {
  std::string relatedPin, pin;
  std::string when;                       // "" when the group has none
  Table2 risePower, fallPower;            // J
};

struct Leakage {
  std::string when;
  double watts = 0;
};

struct Pin {
  std::string name, direction, function;
  double capacitance = 0, riseCapacitance = 0, fallCapacitance = 0;  // F
  double maxCapacitance = 0, maxTransition = 0;                       // F, s (0: not written)
};

// A normalized_driver_waveform: per slew (index_1, s), the time (s) at which the edge has completed
// each share (index_2, 0..1) of its swing.
struct DriverWaveform {
  std::vector<double> slews, levels;
  std::vector<std::vector<double>> times;
  bool empty() const { return times.empty(); }
};

struct LibraryCell {
  std::string name;
  double vdd = 0, tempC = 0;
  double timeUnit = 1e-9, capUnit = 1e-12;                  // the library's units in s and F
  double inputThreshold = 0.5, outputThreshold = 0.5;       // of VDD, rise and fall alike here
  double slewLower = 0.2, slewUpper = 0.8, slewDerate = 1;  // as the header states them
  double cellLeakage = 0;                                   // W
  double defaultMaxTransition = 0;                          // s, the header's (0: not written)
  std::string footprint;                                    // cell_footprint ("" when not written)
  std::vector<Leakage> leakage;
  std::vector<Pin> pins;
  std::vector<TimingGroup> timing;
  std::vector<InternalPower> power;
  std::map<std::string, DriverWaveform> waveforms;          // by driver_waveform_name
  std::string riseWaveform, fallWaveform;                   // the names the input pins declare
  std::string loadModel;                                    // what the library states its load index holds

  const Pin* pin(const std::string& name) const;
  std::vector<std::string> inputs() const;
  std::vector<std::string> outputs() const;
};

// The internal_power group of an arc (related pin, output pin, timing sense) under the side
// inputs `sides`: a related pin's one group; where it has more (one per sense: xor2_1, mux2i_4,
// fa_1), the one whose `when` holds under `sides`. Null when there is none, when two hold, or when a
// group of several has no `when` (which state it holds in is then unstated).
const InternalPower* internalPowerOf(const LibraryCell& lib, const std::string& relatedPin, const std::string& pin,
                                     const std::map<std::string, bool>& sides);

// Throws wudel::Error when the file does not parse, the cell is absent or a unit is unknown.
LibraryCell readLibraryCell(const std::string& libPath, const std::string& cell);

// The edge the library declares for an input slew (s): the waveform's rows either side, linear in
// slew, then the time axis scaled so that its slew_lower..upper time over the derate is `slew`.
// Returns (time, share of swing) pairs starting at (0, 0). Throws when the waveform is empty.
std::vector<std::pair<double, double>> declaredEdge(const DriverWaveform& w, double slew, const LibraryCell& lib);

}  // namespace wudel::independent
