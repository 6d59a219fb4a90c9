#pragma once
#include "wudel/config/Spec.h"

// The bound of each Liberty entry type in the independent check: the spec's `independent` section
// (configs/spec.yaml), where each is argued. Each must stay tight enough to catch the four planted
// faults of tests/independent_test.cpp: a factor of 2, a rise/fall swap, a swapped sense and a min
// written for a max. A factor of 2 is a 50 % or 100 % error; the other three are caught wherever
// the two values they exchange differ by more than the bound (a swap of equal values is not a fault
// anyone sees).

namespace wudel::independent {

// cell_rise, cell_fall, rise_transition, fall_transition: |library - run| / run at off-grid points.
inline double timingRelError() { return spec().independent.timingRelError; }
// rise_capacitance, fall_capacitance, capacitance: |library - run| / run, delay-equivalent.
inline double pinCapRelError() { return spec().independent.pinCapRelError; }
// leakage_power per `when` and cell_leakage_power: |library - run| / run from DC operating points.
inline double leakageRelError() { return spec().independent.leakageRelError; }
// rise_power, fall_power: |library - run| / max(|run|, C VDD^2 / 2): near the point where
// short-circuit energy cancels -C VDD^2/2 the internal energy crosses zero, and a relative error
// there means nothing.
inline double internalPowerRelError() { return spec().independent.internalPowerRelError; }
// The sign is judged where |run| is at least this share of C VDD^2 / 2.
inline double internalPowerSignFloor() { return spec().independent.internalPowerSignFloor; }
// max_capacitance: |slowest transition at the limits - max_transition| / max_transition.
inline double maxCapacitanceTransitionRelError() { return spec().independent.maxCapacitanceTransitionRelError; }

}  // namespace wudel::independent
