#include "wudel/logic/CellSupport.h"

#include <functional>
#include <map>
#include <set>
#include <vector>

#include "wudel/logic/SwitchLevel.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {

bool isRail(const std::string& n) { return n == "VPWR" || n == "VGND"; }

// Channel-connected stages: nodes joined through transistor channels, rails and inputs cutting.
class Stages {
public:
  Stages(const Subckt& cell, const std::set<std::string>& inputs) {
    for (auto& t : cell.transistors)
      if (!isRail(t.drain) && !isRail(t.source) && !inputs.count(t.drain) && !inputs.count(t.source))
        join(t.drain, t.source);
  }
  std::string of(const std::string& n) {
    auto it = parent_.find(n);
    if (it == parent_.end()) return n;
    if (it->second == n) return n;
    return parent_[n] = of(it->second);
  }

private:
  void join(const std::string& a, const std::string& b) {
    parent_.emplace(a, a);
    parent_.emplace(b, b);
    parent_[of(a)] = of(b);
  }
  std::map<std::string, std::string> parent_;
};

// A stage that drives (through a gate) a stage that drives back into it holds state. Returns a
// node of the loop, or "" when the stages form no loop.
std::string feedbackNode(const Subckt& cell, const std::set<std::string>& inputs) {
  Stages stages(cell, inputs);
  // edge: the stage of a gate's node -> the stage of the transistor's channel
  std::map<std::string, std::set<std::string>> next;
  for (auto& t : cell.transistors) {
    if (isRail(t.gate) || inputs.count(t.gate)) continue;
    std::string channel = !isRail(t.drain) && !inputs.count(t.drain) ? t.drain : t.source;
    if (isRail(channel) || inputs.count(channel)) continue;
    // A stage whose node drives a gate of its own (a pass-transistor XOR, as in fah_1) is not yet a
    // loop: state needs two stages each driving the other.
    if (stages.of(t.gate) != stages.of(channel)) next[stages.of(t.gate)].insert(stages.of(channel));
  }
  std::map<std::string, int> state;  // 1 on the DFS path, 2 done
  std::string found;
  std::function<bool(const std::string&)> visit = [&](const std::string& s) {
    state[s] = 1;
    for (auto& n : next[s]) {
      if (state[n] == 1) {
        found = n;
        return true;
      }
      if (state[n] == 0 && visit(n)) return true;
    }
    state[s] = 2;
    return false;
  };
  for (auto& kv : next)
    if (state[kv.first] == 0 && visit(kv.first)) return found;
  return "";
}

}  // namespace

CellSupport combinationalSupport(const Subckt& cell) {
  auto no = [](const std::string& why) { return CellSupport{false, why}; };
  if (cell.transistors.empty()) return no("no transistors (a fill, tap or diode cell, or a tie made of resistors)");
  for (auto& t : cell.transistors)
    if (!cell.isSupply(t.bulk)) return no("transistor body on " + t.bulk + ", not on VPB or VNB (a supply of its own, as the lpflow cells have)");
  auto ports = cell.signalPorts();
  if (ports.empty()) return no("no signal port (a decap cell)");
  CellPins pins = cellPins(cell);
  if (pins.outputs.empty()) return no("no output: no signal port on a channel");
  if (pins.inputs.empty()) return no("no input: every signal port is on a channel (a tie, or a decap of a supply of its own)");
  std::set<std::string> inputs(pins.inputs.begin(), pins.inputs.end());
  std::string loop = feedbackNode(cell, inputs);
  if (!loop.empty()) return no("node " + loop + " lies on a loop of stages driving each other's gates (a flop, latch or clock gate holds state so)");
  try {
    switchLevelTruthTables(cell, pins);
  } catch (const Error& e) {
    std::string m = e.what();
    // switchLevelTruthTables names the cell first; the caller names it already.
    if (m.rfind(cell.name + ": ", 0) == 0) m = m.substr(cell.name.size() + 2);
    return no(m + " (a tristate or pass-transistor output)");
  }
  return {true, ""};
}

}  // namespace wudel
