#pragma once
#include <string>
#include <vector>

#include "wudel/compare/DelayModels.h"
#include "wudel/device/DeviceFits.h"
#include "wudel/kit/CellNetlist.h"

namespace wudel {

// The fitted device laws that `wudel compare` judges as formulas, written as ngspice devices
// (templates/playback/<law>.inc: a B source between drain and source, both polarities) so that a
// circuit of them can be simulated against the kit's transistors. The thesis's eq. 5.6
// (subthreshold_thesis) is a delay ratio with no current law, and has no device.
const std::vector<DelayModel>& playedLaws();

// The conductance the laws without a current below Vth (square law, alpha-power) carry between
// drain and source at every bias: the decks' own gmin, far below a kit device's off current.
constexpr double kLawLeakSiemens = 1e-15;

// The subthreshold device's exponential runs on straight past this argument (limexp,
// templates/playback/subthreshold.inc): far past any bias a played chain reaches.
constexpr double kLawExpLimit = 40;

// The law's subckt text (templates/playback/<law>.inc), subckt name law_<law>.
std::string lawSubckt(DelayModel law);

// One transistor of a cell as the law's device: an instance line of law_<law> between the
// transistor's drain, gate and source with the parameters fitted on `fit` (a sweep of the same
// model at width fitWUm and length fitLUm), the current scaled to the transistor's own W/L.
std::string lawInstance(DelayModel law, const Transistor& t, const DeviceFits& fit, double fitWUm, double fitLUm);

// The law's drain current magnitude at (vgs, vds) magnitudes, vds >= 0, as the device computes it
// at tempC: the formula of DeviceModels.h, the square law with its linear branch below
// Vds = Vgs - Vth, the subthreshold law with its (1 - exp(-Vds/VT)) factor and limexp, plus the leak.
double lawDeviceCurrent(DelayModel law, const DeviceFits& fit, double vgs, double vds, double tempC);

}  // namespace wudel
