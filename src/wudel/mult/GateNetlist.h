#pragma once
#include <map>
#include <string>
#include <vector>

#include "wudel/logic/BoolExpr.h"

namespace wudel {

// One cell instance of a mapped netlist: pin -> net, nets named as in the Verilog ("a[3]", "_0998_").
struct GateInstance {
  std::string cell;   // sky130_fd_sc_hd__nand2_1
  std::string name;   // _0998_
  std::map<std::string, std::string> pins;
};

// A flat gate-level netlist as yosys's write_verilog writes it (yosys/map_mult.tcl): one module,
// scalar and vector ports, named-pin instances, no assign (the flow leaves none; one is an error).
struct GateNetlist {
  std::string module;
  std::vector<std::string> inputs, outputs;   // bit names, LSB first per port: a[0], a[1], ...
  std::vector<GateInstance> instances;

  static GateNetlist parse(const std::string& text, const std::string& sourceName);
  static GateNetlist readFile(const std::string& path);
  const GateInstance& instance(const std::string& name) const;  // throws when absent
};

// Output-pin functions of a library's cells, from their Liberty `function` attributes.
struct CellFunctions {
  // cell -> output pin -> function
  std::map<std::string, std::map<std::string, BoolExpr>> outputs;
  static CellFunctions fromLiberty(const std::string& libPath);
};

// Logic evaluation of a netlist in topological order (the netlist is combinational).
class GateEvaluator {
public:
  GateEvaluator(const GateNetlist& netlist, const CellFunctions& functions);
  // inputs: net -> value for every primary input; returns every net's value.
  std::map<std::string, bool> eval(const std::map<std::string, bool>& inputs) const;
  // Ternary simulation: inputs absent from `known` are X (unknown, switching); a gate's output is
  // known only when every assignment of its X inputs gives the same value. A net known while an
  // input switches is free of static hazards under that input's edge (Eichelberger's ternary test).
  // Returns the known nets with their values; a net absent from the result is X.
  std::map<std::string, bool> evalTernary(const std::map<std::string, bool>& known) const;

private:
  const GateNetlist& netlist_;
  const CellFunctions& functions_;
  std::vector<size_t> order_;   // instance indices, drivers before readers
};

}  // namespace wudel
