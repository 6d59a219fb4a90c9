#pragma once
#include <map>
#include <string>
#include <vector>

#include "wudel/kit/CellNetlist.h"
#include "wudel/logic/Arc.h"
#include "wudel/logic/SwitchLevel.h"

namespace wudel {

// A cell's logic as read from its transistors: pins, a truth table per output, function strings.
struct CellLogic {
  std::string cell;
  CellPins pins;
  std::map<std::string, std::vector<bool>> tables;  // output -> f(row), bit i of row = pins.inputs[i]
  std::vector<PinFunction> functions;               // minimal sum of products, per output in port order
  std::vector<std::string> portOrder;               // the subckt line's ports, for instantiating it
  std::string netlistPath;                          // file holding the subckt; "" = the kit's netlist
};

CellLogic analyseCell(const Subckt& cell);
std::vector<PinFunction> deriveFunctions(const Subckt& cell);

// Unateness of `output` in inputs[i] from its truth table: positive_unate, negative_unate,
// non_unate, or "" when the output does not depend on that input.
std::string pinSense(const std::vector<bool>& table, size_t inputIndex);

// Which arcs carry `when`:
//  ShippedLibrary - as sky130_fd_sc_hd's own Liberty writes combinational timing: no `when` on
//    any timing group; a pin on which the output is binate (xor2 A/B, fa SUM, mux2i S) gets two
//    groups, one positive_unate and one negative_unate.
//  StateDependent - one non_unate arc per sensitising side-input state of a binate pin, with that
//    state as `when`; unate arcs as above.
enum class ArcConvention { ShippedLibrary, StateDependent };

// Arcs per output, in output then input (port) order. Arc::sideInputs of an arc without `when`
// is, among the side-input states that sensitise it, the one with the largest switch-level
// drive resistance summed over both output edges (the slowest state, as a library engineer
// characterises the worst case), ties going to the lowest vector (first input = bit 0).
std::vector<Arc> enumerateArcs(const Subckt& cell, const std::vector<PinFunction>& functions,
                               ArcConvention convention = ArcConvention::ShippedLibrary);

// "A&!B" for a side-input assignment, in pin order.
std::string whenString(const std::map<std::string, bool>& sideInputs, const std::vector<std::string>& order);

}  // namespace wudel
