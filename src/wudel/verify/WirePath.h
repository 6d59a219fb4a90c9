#pragma once
#include <string>
#include <utility>
#include <vector>

#include "wudel/mult/GateNetlist.h"
#include "wudel/verify/PathGates.h"

namespace wudel {

// A wire-dominated path: the path gates' four-cell chain (chainPath) with each internal net also
// carrying a lumped capacitance of kWireLoadFactor times the capacitance of the gate pins on it,
// the same capacitors in OpenSTA (set_load on the net) and in ngspice (a capacitor on the node).
//
// Why: Liberty's load index is total_output_net_capacitance, and a table measured into real
// receiving gates (load_model: gates) or into a lumped capacitor (load_model: capacitor) is right
// for one kind of net only; the path gates' nets are all gate pins, so a path whose nets are
// mostly wire shows what the other kind costs (README, section "Load model").
constexpr double kWireLoadFactor = 4;

// chainPath() named "chain_wire4" with wireLoadFactor = kWireLoadFactor.
PathDescription chainWirePath();

// The lumped wire capacitance (library capacitance unit) of every internal net of `netlist` (a
// net that is neither a port nor an open inv_1 load output): `factor` x the sum of the library's
// `capacitance` of the input pins on the net. Throws wudel::Error naming the cell and pin when the
// library lacks one. Nets in the order of their first appearance.
std::vector<std::pair<std::string, double>> wireNetLoads(const GateNetlist& netlist, const std::string& libertyPath,
                                                         double factor);

}  // namespace wudel
