#pragma once
#include <map>
#include <string>
#include <vector>

#include "wudel/device/IvSweep.h"

namespace wudel {

class Engine;
class Kit;

// A threshold shift of the chain's devices through the kit's sw_vth0_<model> parameters. The
// models scale the parameter by a geometry factor, so it is converted per device from a probe
// sweep (parameter 0.01) and the real shift of the shifted device is measured again: the
// constant-current Vth on its Vgs = Vds sweep, the one threshold `wudel device` extracts.
struct VthShift {
  double target = 0;                       // V, wanted shift of |Vth|
  std::map<std::string, double> param;     // model -> sw_vth0 value used
  std::map<std::string, double> real;      // model -> measured shift of |Vth|, V
  // model -> Id at Vgs = Vds of the unshifted and the shifted device (the probe geometry): the
  // oracle's current moves by their ratio.
  std::map<std::string, IvCurve> diagUnshifted, diagShifted;
  std::string paramLines;                  // the .param lines for a deck
};

struct ShiftedDevice {
  std::string model;
  double wUm = 0, lUm = 0;
};

// Throws wudel::Error when a sweep cannot be extracted.
std::vector<VthShift> measureVthShifts(const Kit& kit, Engine& engine, const std::vector<ShiftedDevice>& devices,
                                       const std::string& process, double tempC, const std::vector<double>& targets);

}  // namespace wudel
