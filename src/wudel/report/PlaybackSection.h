#pragma once
#include <string>

namespace wudel {

// The report's "Device laws played back in ngspice" section: per law, edge and VDD region, the
// formula's median |error| (errors/summary.csv) beside the played-back chain's (errors/playback.csv)
// and the gate's figures (verify/playback.csv), then every judged point.
std::string playbackSection(const std::string& outDir);

}  // namespace wudel
