#pragma once
#include <string>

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
std::string stepControlOptions(double vdd);
// The abstol (A) and trtol of stepControlOptions at `vdd`.
double stepControlAbstol(double vdd);
double stepControlTrtol(double vdd);

}  // namespace wudel
