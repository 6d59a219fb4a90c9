#pragma once
#include <string>

namespace wudel {

// The report's multiplier section from DIR/mult/*.csv: our 16x16 against VDD,
// its minimum-energy and minimum power x delay VDD, the 4x4 STA-against-ngspice check, and the
// reference documents' c6288 figures beside them (other processes: compared, never pass marks).
std::string multSection(const std::string& outDir);

}  // namespace wudel
