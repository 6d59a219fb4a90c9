#pragma once
#include "wudel/device/DeviceModels.h"
#include "wudel/device/IvSweep.h"

namespace wudel {

// Threshold, swing and DIBL of one device sweep. Voltages and currents are magnitudes.
struct DeviceParams {
  double iCrit = 0;      // A: the constant-current criterion, 100 nA x W/L
  double vth = 0;        // V: constant-current Vth on the Vgs = Vds sweep, the one threshold that
                         //    bounds every region of the study (BiasRegion.h)
  double vdsLow = 0, vdsHigh = 0;  // V: the Id-Vgs curves used (lowest and highest drain bias)
  double vthCcLow = 0;   // V: constant-current Vth at vdsLow
  double vthCcHigh = 0;  // V: constant-current Vth at vdsHigh
  double vthGm = 0;      // V: max-gm linear extrapolation at vdsLow, minus vdsLow/2
  double swing = 0;      // V/decade at vdsLow, from the window iCrit/1000 .. iCrit/10
  double m = 0;          // slope factor: swing / (VT ln 10)
  double dibl = 0;       // V/V: (vthCcLow - vthCcHigh) / (vdsHigh - vdsLow)
  double vt = 0;         // V: the thermal voltage used for m
};

constexpr double kCritCurrentPerSquare = 100e-9;  // A per W/L square

// vthCcLow, vthCcHigh and vthGm are reported beside vth (device/params.csv); none of them sets a
// region. Throws wudel::Error with the reason when a quantity cannot be extracted (a curve that
// never reaches the criterion current, no Vgs = Vds sweep, too few points in the swing window, ...).
DeviceParams extractDeviceParams(const DeviceSweep& sweep);

// Building blocks, public for tests.
double constantCurrentVth(const IvCurve& idVgs, double iCrit);  // log-linear interpolation
double maxGmVth(const IvCurve& idVgs);                            // x-intercept of the max-gm tangent, minus Vds/2
double subthresholdSwing(const IvCurve& idVgs, double iLo, double iHi);  // V/decade, least squares

}  // namespace wudel
