#pragma once
#include <string>
#include <vector>

namespace wudel {

// A value in SI units as a deck reads it: the shortest text that reads back as the same double
// (at most 17 significant digits). A fixed count is not enough: at 0.25 V a 5 ms window holds
// 1 ps edges, and 9 digits (or ngspice's own 6 for `$&`) made consecutive PWL breakpoints equal.
std::string deckNumber(double v);

// The shortest text of at least `minDigits` significant digits that reads back as exactly `v`.
std::string roundTripNumber(double v, int minDigits);

// deckNumber of each value times `scale`, separated by spaces: a deck's `compose ... values` list.
std::string deckNumbers(const std::vector<double>& v, double scale = 1);

}  // namespace wudel
