#include "wudel/logic/ShippedReference.h"

#include <set>
#include <tuple>

#include "wudel/logic/Arcs.h"
#include "wudel/logic/BoolExpr.h"
#include "wudel/util/Error.h"

namespace wudel {

std::vector<std::string> compareWithShipped(const std::vector<PinFunction>& functions, const std::vector<Arc>& arcs,
                                            const std::vector<std::string>& inputs, const LibertyGroup& shipped) {
  std::vector<std::string> problems;
  std::string cell = shipped.args.empty() ? "?" : shipped.args[0];
  std::set<std::string> shippedOutputs;
  using ArcKey = std::tuple<std::string, std::string, std::string>;  // related_pin, pin, sense
  std::set<ArcKey> shippedArcs, derivedArcs;
  for (auto* pin : shipped.children("pin")) {
    if (pin->value("direction") != "output" || pin->args.empty()) continue;
    std::string name = pin->args[0];
    shippedOutputs.insert(name);
    for (auto* t : pin->children("timing")) {
      std::string type = t->value("timing_type", "combinational");
      if (type != "combinational") continue;
      shippedArcs.insert({t->value("related_pin"), name, t->value("timing_sense")});
    }
    const PinFunction* mine = nullptr;
    for (auto& f : functions)
      if (f.pin == name) mine = &f;
    if (!mine) {
      problems.push_back(cell + ": output " + name + " is shipped but not derived");
      continue;
    }
    auto a = BoolExpr::parse(mine->function).truthTable(inputs);
    auto b = BoolExpr::parse(pin->value("function")).truthTable(inputs);
    for (size_t r = 0; r < a.size(); ++r)
      if (a[r] != b[r]) {
        problems.push_back(cell + ": " + name + " differs at " + vectorName(inputs, r) + ": derived \"" +
                           mine->function + "\" gives " + (a[r] ? "1" : "0") + ", shipped \"" + pin->value("function") +
                           "\" gives " + (b[r] ? "1" : "0"));
        break;
      }
  }
  for (auto& f : functions)
    if (!shippedOutputs.count(f.pin)) problems.push_back(cell + ": output " + f.pin + " is derived but not shipped");
  for (auto& a : arcs) derivedArcs.insert({a.relatedPin, a.pin, a.timingSense});
  for (auto& k : derivedArcs)
    if (!shippedArcs.count(k))
      problems.push_back(cell + ": arc " + std::get<0>(k) + "->" + std::get<1>(k) + " derived " + std::get<2>(k) +
                         ", not in the shipped library");
  for (auto& k : shippedArcs)
    if (!derivedArcs.count(k))
      problems.push_back(cell + ": arc " + std::get<0>(k) + "->" + std::get<1>(k) + " shipped " + std::get<2>(k) +
                         ", not derived");
  return problems;
}

void checkAgainstShipped(const Subckt& cell, const LibertyGroup& library) {
  const LibertyGroup* shipped = library.child("cell", cell.name);
  if (!shipped) throw Error(cell.name + ": not in the shipped library");
  auto logic = analyseCell(cell);
  auto arcs = enumerateArcs(cell, logic.functions);
  auto problems = compareWithShipped(logic.functions, arcs, logic.pins.inputs, *shipped);
  if (!problems.empty())
    throw Error(problems.front() + (problems.size() > 1 ? " (and " + std::to_string(problems.size() - 1) + " more)" : ""));
}

}  // namespace wudel
