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
// chgtol follows VDD (a node's charge does); trtol is tightened until the tables stay within
// 0.5 % of a run at 1/250 of the point's own faster output edge (bench/step_accuracy.sh).
std::string stepControlOptions(double vdd);

}  // namespace wudel
