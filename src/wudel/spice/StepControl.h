#pragma once
#include <string>

#include "wudel/kit/CellNetlist.h"

namespace wudel {

// The .option values of decks whose time steps ngspice's truncation-error control chooses (the
// NLDM blocks), beside the retry rung's {{OPTIONS}} (reltol and method stay the rung's).
//
// Why: a maxstep tied to the fastest edge spends most of a window's steps on a settled output;
// truncation-error control puts them where the waveform moves. ngspice's defaults are far too loose
// for femtofarad nodes: chgtol (1e-14 C) exceeds a small node's whole charge (0.5 fF x 0.35 V =
// 1.8e-16 C), so no step was ever cut for it (inv_1 at 1.8 V: an 11.5 ps edge measured 20.5 ps),
// and abstol (1e-12 A) is a large part of a subthreshold edge's current (inv_1 at 0.35 V: 0.1 nA).
// chgtol follows VDD (a node's charge does), abstol the currents, falling faster below threshold;
// trtol is the loosest that keeps the tables within 0.5 % of a run at a fixed step of 1/200 of each
// run's own output transition (tests/step_accuracy_test.cpp), tighter as VDD falls: a slow input's
// edge spans more steps, and their errors add up in the crossing times.
//
// `currentScale` multiplies abstol for a cell larger than inv_1 (stepControlCurrentScale): its
// currents are larger in proportion, so the same relative accuracy allows a proportionally larger
// abstol; and its input pins' larger gate capacitance C puts a larger round-off floor C/h x eps x V
// on the input sources' branch currents at small steps h (mux2i_4 at 0.25 V with inv_1's 1e-17 A:
// 26 runs stopped on "timestep too small" at vn_s / vn_a1, the step cut to ngspice's minimum).
std::string stepControlOptions(double vdd, double currentScale = 1.0);
// The abstol (A) and trtol of stepControlOptions at `vdd` (abstol for inv_1's currents).
double stepControlAbstol(double vdd);
double stepControlTrtol(double vdd);
// The largest total gate width on one signal input of `cell` over that of inv_1's A (nfet 0.65 um +
// pfet_01v8_hvt 1.00 um), at least 1.
double stepControlCurrentScale(const Subckt& cell);

}  // namespace wudel
