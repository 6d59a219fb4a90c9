#pragma once
#include <string>
#include <vector>

#include "wudel/char/PinCapacitance.h"
#include "wudel/config/Corner.h"

namespace wudel {

class Engine;
class Kit;
class CellNetlist;
struct LibertyHeader;
struct Subckt;

// The load of the tables of load_model: gates: real receiving gates, not a capacitor.
//
// Why: a lumped capacitance can give a driver its delay into real gates (EffectiveCapacitance.h) but
// not its slew. Below threshold most of a gate's input charge is Miller charge that arrives late in
// the edge, so the real node's 20-80 % time is longer than the lumped one (five inv_1 at fanout 4,
// 0.35 V: 71.8 us real, 55.1 us lumped): tables measured into capacitors hand the next stage a slew
// 23 % short, and every stage after it comes out fast (the path gates: -10 to -12 % at fanout 4).
//
// Method: a table point's load index C is met by kit inv_1 receivers, each loaded by four inv_1
// inputs (a fanout-of-four stage, as pin_cap_eff.sp loads its receivers), scaled by
// m = C / (delay-equivalent capacitance of one inv_1 pin, for the edge the pin makes). The scaling
// is the m of every device of the receiver (`alter @m.<instance>...[m]`: the same as m receivers in
// parallel, exact). The unit capacitance is inv_1 A's delay-equivalent capacitance measured at the
// corner by pin_cap_eff.sp (receiverUnitJob: the same job, and so the same value, that inv_1's
// rise_capacitance / fall_capacitance come from), so that a net of k inv_1 pins, which STA loads
// with k x inv_1's capacitance, is a table load of exactly k real inv_1. Rise and fall differ (inv_1
// at 1.80 V: 1.91 / 1.63 fF), and a window holds both output edges, so there are two receivers: ra
// carries the window's first output edge, rb its second; the one off duty follows the output through
// a copy of its voltage and joins it between the edges, where the output is settled, without a step
// (templates/receiver_load.inc). Every other receiving pin (nand3_2 A, ...) is met in inv_1 units by
// its own delay-equivalent capacitance: its delay is right, its slew is inv_1's.
//
// The receivers draw their charge through the cell's output, so the supply charge of a window
// (internal power) holds the receivers' full input charge, Miller charge included, where a capacitor
// draws C x VDD: the energy a cell spends driving gates.
struct ReceiverLoad {
  double unitRiseF = 0, unitFallF = 0;  // one receiver pin's delay-equivalent capacitance (F)
  double unit(bool pinRises) const { return pinRises ? unitRiseF : unitFallF; }
};

// The receiving gate and its own load (inv_1 inputs per receiver).
const char* receiverCell();
constexpr int kReceiverFanout = 4;

// The ngspice name of transistor `t` of cell instance `instance` ("xra"), as `alter @name[m]` takes it.
std::string receiverDeviceName(const std::string& instance, const struct Transistor& t);
// Control lines setting the m of every device of `instance` to the vector `var`.
std::string scaleInstanceLines(const Subckt& cell, const std::string& instance, const std::string& var,
                               const std::string& indent);

// An instance of the receiving inverter: input `in`, output `out`, VPWR/VPB on `supply`, grounds 0.
std::string receiverInstance(const Subckt& receiver, const std::string& name, const std::string& in,
                             const std::string& out, const std::string& supply);

// The receivers of receiver_load.inc are instances of a wrapper subckt around the kit's inverter
// whose parameter MC_MM_SWITCH=0 shadows the section's: nominal devices under tt_mm too, so that a
// Monte Carlo sample's variation is the characterised cell's alone (checked in tests/mc_test.cpp).
const char* nominalReceiverSubcktName();
std::string nominalReceiverSubckt(const Subckt& receiver);
// The ngspice name of transistor `t` inside wrapper instance `instance` ("xra").
std::string nominalReceiverDeviceName(const std::string& instance, const struct Transistor& t);
std::string scaleNominalReceiverLines(const Subckt& cell, const std::string& instance, const std::string& var,
                                      const std::string& indent);

// The netlist part of receiver_load.inc for output node `out` at supply `vdd`.
std::string receiverCircuit(const Subckt& receiver, const std::string& out, double vdd);

// The pin_cap_eff.sp job that gives the unit: inv_1 at the corner, on the slew and load a
// characterised cell's pin-capacitance job takes there (the grid's middle slew, lightest load).
PinCapJob receiverUnitJob(const Corner& c, const std::vector<double>& slews, const std::vector<double>& loads);

// One unit per job (pin_cap_eff.sp decks on the engine); throws when a unit edge was flagged.
std::vector<ReceiverLoad> measureReceiverUnits(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                               const LibertyHeader& h, const std::vector<PinCapJob>& jobs);

}  // namespace wudel
