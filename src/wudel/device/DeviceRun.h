#pragma once
#include <string>
#include <vector>

#include "wudel/device/DeviceFits.h"
#include "wudel/device/IvExtraction.h"
#include "wudel/device/IvSweep.h"

namespace wudel {

class Engine;
class Kit;
struct Config;

// One device geometry at one process corner and temperature: its sweeps, extracted parameters
// and model fits. When extraction or a fit failed, ok is false, reason says why, and the
// parameters and fits hold nothing measured (they must not be read).
struct DeviceResult {
  DeviceSweep sweep;
  bool ok = false;
  std::string reason;
  DeviceParams params;
  DeviceFits fits;
};

// Sweeps nfet_01v8, pfet_01v8 and pfet_01v8_hvt at the geometries the configuration's cells use,
// for every process x temperature of the configuration (the compare temperatures too): one deck per device/process/temperature,
// through the engine (cached). Results ordered device-major, then process, temperature, width.
std::vector<DeviceResult> characteriseDevices(const Config& config, const Kit& kit, Engine& engine);

// Extraction and fits of one sweep; failures land in ok/reason, never in numbers.
DeviceResult analyseSweep(DeviceSweep sweep);

}  // namespace wudel
