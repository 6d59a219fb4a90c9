#pragma once
#include <string>

namespace wudel {

// A value in SI units as a deck reads it: the shortest text that reads back as the same double
// (at most 17 significant digits). A fixed count is not enough: at 0.25 V a 5 ms window holds
// 1 ps edges, and 9 digits (or ngspice's own 6 for `$&`) made consecutive PWL breakpoints equal.
std::string deckNumber(double v);

}  // namespace wudel
