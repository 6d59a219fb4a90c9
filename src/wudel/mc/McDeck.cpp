#include "wudel/mc/McDeck.h"

#include "wudel/char/SlewRamp.h"

namespace wudel {

const std::vector<std::string>& mcMeasures() {
  static const std::vector<std::string> m = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  return m;
}

// The same Liberty slew definition as the NLDM decks (char/SlewRamp.h), in seconds.
double fullSwingRampSeconds(double libSlew, const LibertyHeader& h) { return fullSwingRamp(libSlew, h, true) * h.timeScale; }

}  // namespace wudel
