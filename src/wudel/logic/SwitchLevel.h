#pragma once
#include <map>
#include <string>
#include <vector>

#include "wudel/kit/CellNetlist.h"

namespace wudel {

// Inputs drive only gates; outputs are signal ports that a channel reaches. Both in subckt order.
struct CellPins {
  std::vector<std::string> inputs, outputs;
};
CellPins cellPins(const Subckt& cell);

enum class Level { Zero, One, Unknown };

// Switch-level evaluation of a static CMOS cell for one input vector: a node is 1 when a chain
// of surely-on channels reaches VPWR and no possibly-on chain reaches VGND (and vice versa).
// Internal nodes start unknown and are re-evaluated until nothing changes, so stages that feed
// later stages (xor2, fa, mux2i, buf) resolve in turn. Throws wudel::Error when a node is driven
// to both rails (a fight) or the iteration does not settle.
std::map<std::string, Level> evaluateSwitchLevel(const Subckt& cell, const std::map<std::string, bool>& inputs);

// "A=1 B=0 C=1", inputs in the given order.
std::string vectorName(const std::vector<std::string>& inputs, size_t row);
std::map<std::string, bool> vectorValues(const std::vector<std::string>& inputs, size_t row);

// Truth table of every output over all 2^N input vectors (bit i of the row is inputs[i]).
// Throws wudel::Error naming the vector when an output is left unknown.
std::map<std::string, std::vector<bool>> switchLevelTruthTables(const Subckt& cell, const CellPins& pins);

}  // namespace wudel
