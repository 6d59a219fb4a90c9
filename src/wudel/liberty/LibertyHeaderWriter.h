#pragma once
#include <string>
#include <utility>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/config/Corner.h"
#include "wudel/kit/LibertyHeader.h"

namespace wudel {

// Library-level attributes we leave out: the kit's wire-load models and driver waveforms are
// not ours to claim, and we write no groups they would refer to.
bool headerStatementDropped(const std::string& name);

// Writes "library (name) {" and every library-level statement of the shipped header in its
// text form, except what belongs to the corner (operating_conditions, default_operating_conditions,
// nom_voltage, nom_temperature, non-zero voltage_map entries), followed by one lu_table_template
// and one power_lut_template per (index_1 size, index_2 size) in `tableSizes`. default_max_transition becomes `maxTransition`
// (the largest slew our tables hold, > 0) because the kit's 1.8 V limit would flag every
// low-VDD slew as a violation. The caller closes the group.
// Then the driver_waveform_template and one normalized_driver_waveform group per `waveforms` entry.
std::string writeLibertyHeader(const LibertyHeader& shipped, const Corner& corner, const std::string& libraryName,
                               const std::vector<std::pair<size_t, size_t>>& tableSizes, double maxTransition,
                               const std::vector<DriverWaveformTable>& waveforms = {});

// "del_1_7_7": the kit's naming, from the index sizes.
std::string delayTemplateName(size_t n1, size_t n2);
// "power_outputs_7_7": the power_lut_template of internal_power tables on the same grid.
std::string powerTemplateName(size_t n1, size_t n2);

}  // namespace wudel
