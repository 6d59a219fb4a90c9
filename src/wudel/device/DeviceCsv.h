#pragma once
#include <string>
#include <vector>

#include "wudel/device/DeviceRun.h"

namespace wudel {

// DIR/device/params.csv: one row per device/process/temperature/width.
std::string deviceParamsCsv(const std::vector<DeviceResult>& results);
// DIR/device/fits.csv: one row per device/process/temperature/width/model/region.
std::string deviceFitsCsv(const std::vector<DeviceResult>& results);

}  // namespace wudel
