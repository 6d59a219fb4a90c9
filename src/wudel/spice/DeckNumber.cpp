#include "wudel/spice/DeckNumber.h"

#include <cstdio>
#include <cstdlib>

namespace wudel {

std::string roundTripNumber(double v, int minDigits) {
  char buf[40];
  for (int digits = minDigits; digits <= 17; ++digits) {
    std::snprintf(buf, sizeof buf, "%.*g", digits, v);
    if (std::strtod(buf, nullptr) == v) break;
  }
  return buf;
}

// Short where the value is short (0.01518242 stays as written), so a deck reads as typed and the
// cache keys of values that already read back whole do not change: at least 9 digits.
std::string deckNumber(double v) { return roundTripNumber(v, 9); }

std::string deckNumbers(const std::vector<double>& v, double scale) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : " ") + deckNumber(x * scale);
  return s;
}

}  // namespace wudel
