#pragma once
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/char/PinCapacitance.h"
#include "wudel/spice/Engine.h"

namespace wudel {

class Kit;
class CellNetlist;
struct LibertyHeader;

// rise_capacitance / fall_capacitance as the receiving gate presents them while it switches: the
// lumped capacitance per receiving pin that gives a driver the same delay as the real gates do.
//
// Why not the charge of an ideal ramp (PinCapacitance.h): a gate's input charge depends on how its
// output moves while the input does (the gate-drain Miller charge) and on how the input is driven.
// An ideal-ramp source into a lightly loaded cell swings the output fast against the ramp and counts
// the Miller charge over the whole 20-80 % window; a real driver sees only the charge its receivers
// draw until the node reaches its 50 % point. Measured on this kit (tt, 25 C, our ngspice; an inv_1
// driving four real gates, each loaded by four inv_1, against the same inv_1 with 4 x C lumped):
// with the charge values the lumped delay came out +9.5 % (rise) / +11.0 % (fall) for inv_1 A and
// +8.3 % / +11.6 % for nand3_2 A at 1.80 V, +10.2 % / +0.1 % and +9.0 % / +0.1 % at 0.35 V.
//
// Method (what it matches: the driver's delay, input threshold to output threshold of the header,
// at the receiving node; not the slew, not the charge): in one deck per cell and corner
// (templates/pin_cap_eff.sp), for every input pin, a kit inv_1 (the smallest kit driver, the one
// the fo4 index scaling is built on) drives `fanout` instances of the cell on that pin, the other
// inputs at the levels the job gives (the levels that let the pin switch the output), every output
// of each instance loaded by `loadInverters` inv_1 inputs (a fanout-of-four stage, as inv_fo4.sp
// defines it). Two more copies of the driver share its input, one loaded by a capacitor searched for
// the rising pin, one for the falling pin. The driver's input is an ideal ramp of the job's Liberty
// slew (PinCapSetup::slewNs: the corner's middle index slew, which the fo4 index scaling ties to the
// corner's own inv_1 fanout-of-four delay), so the slew at the pin is the one an inv_1 gives driving
// `fanout` of these pins at that corner; the deck reports it (slew), and with it the real delay.
// The search starts from the charge the real receivers drew up to the pin's 50 % crossing over VDD/2
// and takes secant steps on the lumped delay until it is within `relTolerance` of the real one, at
// most `maxSteps` transients (count-bounded; a capacitor still outside the tolerance is flagged).
// The value written is the searched capacitance / fanout.
//
// Measured (same circuits): the delay-equivalent capacitance moves by 1-3 % between fanout 1 and 4
// (buf_8 rise 5 %), by up to 5 % between receivers with open outputs, four inv_1 or 20 fF on
// their outputs, and by 1.5 % when the driver's input is a real inv_1 edge instead of the ramp; a
// 2 % capacitance error moves the driver's delay by less than 2 %. At fanout 1 the written values
// reproduce the delay within 1.5 % for inv_1, nand3_2 A, nor4_1 A (buf_8 A rise at 1.80 V: +1.9 %;
// +2.5 % with a real inv_1 edge into the driver).
//
// What one lumped capacitance cannot do: give the slew too. The real receiving node's slew is longer
// than the lumped one wherever the receiver's Miller charge comes late in the edge: rising pins at
// 0.35 V (inv_1 8 %, nand3_2 A 18 %, buf_8 A 26 % at fanout 4) and falling pins at 1.80 V (6-11 %).
// The deck reports both slews (slew, lumped_slew) for that reason; the delay is what is matched.
// So the driver-mode tables are measured into real receiving gates (ReceiverLoad.h), counted in
// units of inv_1 A's value from this method: the slew a table gives is then a real gate node's.
//
// On whole paths (the path gates of verify: OpenSTA against ngspice of the same netlist, tt, 25 C,
// libraries on configs/ci.yaml's 13 x 13 grid, fanout 1/2/4, both input edges), worst |error| with
// these values against the charge values: with tables measured with kit-driver input edges
// (input_waveform: driver) 6.4 % against 18.0 % at 1.80 V and 10.5 % (chain, fanout 4, falling
// input) against 16.9 % at 0.35 V; with ramp tables 12.8 % against 7.6 % and 20.3 % against 8.4 %:
// there the charge values' surplus delay per stage had been hiding the ramps' optimism.
//
// The charge to the 50 % point is the start because it is nearly the answer: for inv_1 it is
// within the 0.1 % tolerance at the first step; no search of the CI cells at 1.80 and 0.35 V took
// more than 3 transients.
struct EffectiveCapSetup {
  int fanout = 4;               // receiving instances on the driver
  int loadInverters = 4;        // inv_1 inputs on every output of each receiving instance
  double relTolerance = 1e-3;   // |lumped delay / real delay - 1| at which a search stops
  int maxSteps = 12;            // transients of the search, at most
  double startCapF = 2e-15;     // per receiving pin, before the charge start value is known
};

struct EffectivePinCap {
  PinCapacitance cap;           // pF; flag names the edge and why
  // Per edge (0 rise, 1 fall) when measured: the real driver's delay and the slew at the pin (ns),
  // the slew the lumped load gives (ns), and the search transients used.
  double delayNs[2] = {0, 0}, slewNs[2] = {0, 0}, lumpedSlewNs[2] = {0, 0};
  int steps[2] = {0, 0};
};

// The pin_cap_eff.sp deck of one job (cell, corner, side inputs, driver slew in setup.slewNs;
// setup.loadPf is not used: the receivers carry real loads). Point 2k is input k's rising edge,
// 2k+1 its falling one (inputs in cellPins order).
DeckJob effectiveCapacitanceDeck(const Kit& kit, const CellNetlist& netlist, const LibertyHeader& header,
                                 const PinCapJob& job, const EffectiveCapSetup& setup = {});

// One deck per job on the engine (fillers: they run beside the NLDM decks); results in job order,
// one entry per input pin in cellPins order, values in the library's units.
std::vector<std::vector<EffectivePinCap>> measureEffectiveCapacitance(Engine& engine, const Kit& kit,
                                                                      const CellNetlist& netlist,
                                                                      const LibertyHeader& header,
                                                                      const std::vector<PinCapJob>& jobs,
                                                                      const EffectiveCapSetup& setup = {});

// The charge values of `caps` replaced by the effective ones, pin by pin: an edge the effective
// search flagged is left without a value (and the flag says why), never given the charge value.
void applyEffectiveCapacitance(std::vector<PinCapacitance>& caps, const std::vector<EffectivePinCap>& eff);

// char/pin_capacitance.csv: both methods side by side, one row per cell, corner, pin and edge.
std::string pinCapacitanceCsvHeader();
std::string pinCapacitanceCsvRows(const std::string& cell, const std::string& corner, double driverSlewNs,
                                  const std::vector<PinCapacitance>& charge, const std::vector<EffectivePinCap>& eff);

}  // namespace wudel
