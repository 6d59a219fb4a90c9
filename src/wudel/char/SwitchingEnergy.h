#pragma once

namespace wudel {

// Liberty internal energy of one output edge from the charge an arc deck integrated through the
// VDD source (VPWR and VPB; ngspice's sign, negative when the supply delivers).
//
// Convention (the one the kit's own tables follow, and the one OpenSTA's report_power assumes):
// a tool adds the switching energy 1/2 * C_load * VDD^2 to *every* output edge, rise or fall, so
// the table holds E_internal = E_supply - 1/2 * C_load * VDD^2 - E_leakage for both edges. On a
// rise the supply delivers C*VDD^2 (half stored, half lost in the pull-up) plus short-circuit
// and internal-node charge; on a fall it delivers almost only short-circuit charge, so fall_power
// is typically negative (near -1/2 C VDD^2): kit inv_1 tt_025C_1v80 at 0.181 pF, 1.8 V:
// rise_power +0.298 pJ, fall_power -0.294 pJ). Rise plus fall is the energy a full cycle
// costs beyond C*VDD^2. C_load is the table's index (the external load), so the cell's own
// output capacitance counts as internal, as Liberty wants. Energy entering through the input pin
// from the driver is not the cell's supply energy and is not counted (nor is it by the kit).
//
// Leakage over the integration window is taken out so that the figure is the switching energy
// alone (at subthreshold VDD the settled window is long and leakage x window is not small):
// the state before the edge leaks until the output crosses its delay threshold, the state after
// leaks from then to the window's end.
struct EdgeWindow {
  double vdd = 0;            // V
  double charge = 0;         // C through the VDD source over [start, end], ngspice sign
  double start = 0, cross = 0, end = 0;  // s: integration start, output delay crossing, end
  double currentBefore = 0, currentAfter = 0;  // A, DC current of the VDD source (ngspice sign)
  double loadF = 0;          // F, the external load
};

// Energy the supply delivered over the window (J).
double supplyEnergy(double charge, double vdd);
// Leakage energy over the window (J), the before/after split at `cross` (clamped into the window).
double leakageEnergy(const EdgeWindow& w);
// 1/2 * C * VDD^2 (J): what STA adds per output edge as switching energy.
double loadSwitchingEnergy(double loadF, double vdd);
// supplyEnergy - leakageEnergy - loadSwitchingEnergy (J).
double internalEnergy(const EdgeWindow& w);

}  // namespace wudel
