#pragma once
#include <map>
#include <string>
#include <vector>

namespace wudel {

// A combinational timing arc as Liberty writes it, with the side-input assignment that
// sensitises it in simulation.
struct Arc {
  std::string cell;            // sky130_fd_sc_hd__a21oi_2
  std::string relatedPin;      // input that switches: A1
  std::string pin;             // output: Y
  std::string timingSense;     // positive_unate | negative_unate | non_unate
  std::string timingType = "combinational";
  std::string when;            // Liberty boolean of the side inputs, "" when the arc has none (e.g. "!A2&B1")
  std::map<std::string, bool> sideInputs;  // every other input's level during the measurement
  // For non_unate arcs each (arc, when) is written once; `outputRisesWithInput` says which output
  // edge follows a rising input under this side-input state.
  bool outputRisesWithInput = false;
};

// Output pin of a cell with its function string (Liberty syntax: & | ! ^ and parentheses).
struct PinFunction {
  std::string cell, pin, function;
};

}  // namespace wudel
