#pragma once
#include <string>
#include <vector>

#include "wudel/char/CellData.h"

namespace wudel {

// The normalized_driver_waveform groups of a Liberty file, as written (library time unit).
std::vector<DriverWaveformTable> readDriverWaveforms(const std::string& libPath);

// The waveform a pin names for its rising or falling input edge (driver_waveform_rise / _fall);
// empty when it names none.
std::string pinDriverWaveform(const std::string& libPath, const std::string& cell, const std::string& pin, bool rising);

// The edge `w` gives at `slew` (library unit): per level the time, linear in slew between the two
// index points around it (beyond the index, the nearest two), as OpenSTA's DriverWaveform reads it.
std::vector<double> waveformTimesAt(const DriverWaveformTable& w, double slew);

}  // namespace wudel
