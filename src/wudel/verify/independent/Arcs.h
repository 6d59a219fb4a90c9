#pragma once
#include <map>
#include <string>
#include <vector>

#include "wudel/verify/independent/LibraryCell.h"

namespace wudel::independent {

// An arc the cell's function implies: related pin, output, sense, and every assignment of the other
// inputs under which the related pin switches the output with that sense. A timing group without a
// `when` stands for all of them, so the library must hold the slowest.
struct Arc {
  std::string relatedPin, pin, sense;
  std::vector<std::map<std::string, bool>> sides;
};

// From the library's `function` of each output (a wrong function or a swapped sense then shows as
// a timing group no vector sensitises). Throws when a function does not parse.
std::vector<Arc> arcsFromFunctions(const LibraryCell& lib);

// "B=1 C=0".
std::string sidesText(const std::map<std::string, bool>& sides);

// A point between index points: in log slew and log load, `share` of the way from index point i
// to i + 1 (never on a grid point for 0 < share < 1).
struct OffGridPoint {
  double slew = 0, load = 0;  // s, F
};
// Six points per arc, spread over its grid: the four corners' cells and two inside.
std::vector<OffGridPoint> offGridPoints(const Table2& grid);

}  // namespace wudel::independent
