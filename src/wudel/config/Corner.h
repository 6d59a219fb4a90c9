#pragma once
#include <string>

namespace wudel {

// One (process, temperature, VDD) point, named as the kit names its Liberty files:
// tt_025C_1v80, ss_n40C_0v45.
struct Corner {
  std::string process;  // tt, ss, ff, sf, fs: a section of combined/sky130.lib.spice
  double tempC = 25.0;
  double vdd = 1.8;

  std::string name() const;
};

// "1v80", "0v45", "0v275": at least two decimals, more only when the value needs them.
std::string voltsName(double v);
// "025C", "n40C", "125C"
std::string tempName(double tempC);
// Parses a corner name back; throws wudel::Error on a malformed name.
Corner parseCornerName(const std::string& name);

}  // namespace wudel
