#pragma once
#include <optional>
#include <string>
#include <vector>

namespace wudel {

// OpenSTA's report_power on sta/path4.v (sta/power.tcl): the "Total" row in watts.
struct StaPowerResult {
  bool ran = false;                    // sta exited normally within the time limit
  std::optional<double> internal, switching, leakage, total;
  std::vector<std::string> problems;   // every Error / Warning line, verbatim
  std::string output;
  // Ran, said nothing, and the library's power reached the report: internal and leakage are not
  // both zero (a library without internal_power or leakage gives exactly 0 there).
  bool clean() const;
};

// slew and period in the library's time unit, load in its capacitance unit.
StaPowerResult staReportPower(const std::string& libPath, const std::string& workDir, double slew, double load,
                              double period);

}  // namespace wudel
