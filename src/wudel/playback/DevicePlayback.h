#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/compare/DelayModels.h"
#include "wudel/device/DeviceRun.h"

namespace wudel {

class Engine;

// A law's device played back at the biases of the kit transistor's own sweep: the Id-Vgs curve at
// Vds = VDD, its Vgs in the regions of the device's one threshold (BiasRegion.h). The device
// runs in ngspice as an nfet and as its pfet mirror (templates/playback/law_iv.sp); `law` is the
// current the device states (lawDeviceCurrent: the formula with its stated completions).
struct IvPlaybackPoint {
  std::string law, device, region;  // region of Vgs (BiasRegion.h)
  double wUm = 0, vgs = 0, vds = 0;
  double transistor = 0;            // A, the kit transistor's sweep
  double formula = 0;               // A, the law as stated, evaluated here
  std::optional<double> played;     // A, the device in ngspice (nfet)
  std::optional<double> mirror;     // A, the device in ngspice (pfet mirror)
  std::string reason;
  // (current / transistor - 1) of the formula, and of the played-back device (the worse of the two
  // polarities when they differ).
  double formulaError() const;
  std::optional<double> playedError() const;
};

// The biases a law's device is played back at: the sweep's Id-Vgs points at its highest Vds,
// current above the fits' leakage floor, where the law has a current (the square and alpha-power
// laws above their fitted Vth), and for the subthreshold law in the sub and near regions only (as
// the chains: above them its current has long left the transistor's).
std::vector<IvPlaybackPoint> ivPlaybackPlan(DelayModel law, const DeviceResult& device);

// One law_iv.sp deck per law and device, through the engine.
std::vector<IvPlaybackPoint> runIvPlayback(const std::vector<const DeviceResult*>& devices, Engine& engine);

// errors/playback_iv.csv
std::string ivPlaybackCsv(const std::vector<IvPlaybackPoint>& points);

}  // namespace wudel
