#include "wudel/verify/WirePath.h"

#include <algorithm>
#include <map>
#include <set>

#include "wudel/kit/LibertyAst.h"
#include "wudel/util/Error.h"

namespace wudel {

PathDescription chainWirePath() {
  PathDescription p = chainPath();
  p.name = "chain_wire4";
  p.wireLoadFactor = kWireLoadFactor;
  return p;
}

std::vector<std::pair<std::string, double>> wireNetLoads(const GateNetlist& n, const std::string& libertyPath,
                                                         double factor) {
  auto lib = parseLibertyFile(libertyPath);
  auto pinCap = [&](const std::string& cell, const std::string& pin) {
    const LibertyGroup* c = lib->child("cell", cell);
    const LibertyGroup* p = c ? c->child("pin", pin) : nullptr;
    const LibertyStatement* s = p ? p->find("capacitance") : nullptr;
    if (!s || s->values.empty()) throw Error(libertyPath + ": no capacitance of " + cell + " pin " + pin);
    return std::stod(s->values[0]);
  };
  std::set<std::string> ports(n.inputs.begin(), n.inputs.end());
  ports.insert(n.outputs.begin(), n.outputs.end());
  // A net some instance drives (its output pin) and others read; an open load output has no reader.
  std::set<std::string> driven;
  std::map<std::string, double> pins;
  std::vector<std::string> order;
  for (auto& g : n.instances)
    for (auto& [pin, net] : g.pins) {
      if (ports.count(net)) continue;
      if (pin == "Y" || pin == "X") {
        driven.insert(net);
      } else {
        if (!pins.count(net)) order.push_back(net);
        pins[net] += pinCap(g.cell, pin);
      }
    }
  std::vector<std::pair<std::string, double>> out;
  for (auto& net : order)
    if (driven.count(net)) out.push_back({net, factor * pins.at(net)});
  if (out.empty()) throw Error(n.module + ": no internal net to load");
  return out;
}

}  // namespace wudel
