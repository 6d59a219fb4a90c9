#include "wudel/spice/DeckNumber.h"

#include <cstdio>
#include <cstdlib>

namespace wudel {

std::string deckNumber(double v) {
  char buf[40];
  // Short where the value is short (0.01518242 stays as written), so a deck reads as typed and the
  // cache keys of values that already read back whole do not change.
  for (int digits = 9; digits <= 17; ++digits) {
    std::snprintf(buf, sizeof buf, "%.*g", digits, v);
    if (std::strtod(buf, nullptr) == v) break;
  }
  return buf;
}

std::string deckNumbers(const std::vector<double>& v, double scale) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : " ") + deckNumber(x * scale);
  return s;
}

}  // namespace wudel
