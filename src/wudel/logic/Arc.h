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
  // The `when` of this arc's internal_power group where the related pin is non-unate in the
  // function and the arc has no `when` of its own (xor2_1 A: "!B" for the positive_unate arc, "B"
  // for the negative): every side state in which the pin switches the output with this arc's sense.
  // Empty otherwise (one group per related pin stands for all its states).
  std::string powerWhen;
};

// Output pin of a cell with its function string (Liberty syntax: & | ! ^ and parentheses).
struct PinFunction {
  std::string cell, pin, function;
};

}  // namespace wudel
