#pragma once

// The bound of each Liberty entry type in the independent check, in one place (until a spec file
// holds them). Each must stay tight enough to catch the four planted faults of
// tests/independent_test.cpp: a factor of 2, a rise/fall swap, a swapped sense and a min written for
// a max. A factor of 2 is a 50 % or 100 % error; the other three are caught wherever the two values
// they exchange differ by more than the bound (a swap of equal values is not a fault anyone sees).

namespace wudel::independent {

// cell_rise, cell_fall, rise_transition, fall_transition: |library - run| / run at off-grid points.
// The library interpolates a 13 x 13 grid bilinearly (OpenSTA's report_dcalc); the held-out runs
// of the same grid were within 3.6 %, so 5 % leaves the interpolation its error and nothing more.
constexpr double kTimingRelError = 0.05;

// rise_capacitance, fall_capacitance: |library - run| / run, both delay-equivalent capacitances
// (the lumped capacitor that gives a kit inv_1 driver the delay real pins give it). inv_1 at 1.80 V
// writes 1.91 / 1.63 fF: a swap is a 15 % error, so the bound must stay below it.
constexpr double kPinCapRelError = 0.07;
// capacitance: the mean of the rise and fall values as the library writes it, the same bound.

// leakage_power per `when` and cell_leakage_power (the mean over the states): |library - run| / run
// from DC operating points. Nothing but the solver's tolerance separates the two.
constexpr double kLeakageRelError = 0.02;

// rise_power, fall_power: |library - run| / max(|run|, C VDD^2 / 2). The denominator's floor is the
// switching energy STA adds beside the internal energy: near the point where short-circuit energy
// cancels -C VDD^2/2 the internal energy crosses zero, and a relative error there means nothing.
constexpr double kInternalPowerRelError = 0.08;
// The sign is judged where |run| is at least this share of C VDD^2 / 2 (elsewhere either sign is
// within the bound above).
constexpr double kInternalPowerSignFloor = 0.1;

}  // namespace wudel::independent
