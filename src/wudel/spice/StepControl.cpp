#include "wudel/spice/StepControl.h"

#include "wudel/spice/DeckNumber.h"

namespace wudel {

std::string stepControlOptions(double vdd) {
  // 1e-17 C at 1.8 V: about 1 % of the charge of the smallest table load (0.5 fF x 1.8 V = 9e-16 C).
  const double chgtol = 1e-17 * vdd / 1.8;
  return "trtol=0.03 abstol=1e-16 chgtol=" + deckNumber(chgtol);
}

}  // namespace wudel
