#include "wudel/logic/DriveResistance.h"

#include <Eigen/Dense>
#include <set>
#include <vector>

#include "wudel/logic/SwitchLevel.h"

namespace wudel {

namespace {
bool isOn(const Transistor& t, const std::map<std::string, Level>& lv) {
  Level g = lv.count(t.gate) ? lv.at(t.gate) : Level::Unknown;
  return t.isNmos() ? g == Level::One : g == Level::Zero;
}

double resistanceToRail(const Subckt& cell, const std::map<std::string, Level>& lv, const std::string& node,
                        const std::string& rail) {
  // Nodes joined to `node` by on channels, not crossing the other rail.
  std::vector<const Transistor*> on;
  for (auto& t : cell.transistors)
    if (isOn(t, lv)) on.push_back(&t);
  std::map<std::string, int> index;
  std::vector<std::string> todo{node};
  index[node] = 0;
  int count = 1;
  while (!todo.empty()) {
    std::string n = todo.back();
    todo.pop_back();
    if (n == rail) continue;
    for (auto* t : on) {
      std::string other = t->drain == n ? t->source : t->source == n ? t->drain : "";
      if (other.empty() || index.count(other) || other == "VPWR" || other == "VGND") {
        if (other == rail && !index.count(rail)) index[rail] = -1;
        continue;
      }
      index[other] = count++;
      todo.push_back(other);
    }
  }
  if (!index.count(rail)) return 0;
  int n = count;
  Eigen::MatrixXd g = Eigen::MatrixXd::Zero(n, n);
  for (auto* t : on) {
    auto a = index.find(t->drain), b = index.find(t->source);
    if (a == index.end() || b == index.end()) continue;
    double c = t->wUm / t->lUm / (t->isNmos() ? 1.0 : kHoleMobilityRatio);
    int i = a->second, j = b->second;  // -1 is the rail, held at 0 V
    if (i >= 0) g(i, i) += c;
    if (j >= 0) g(j, j) += c;
    if (i >= 0 && j >= 0) {
      g(i, j) -= c;
      g(j, i) -= c;
    }
  }
  Eigen::VectorXd inject = Eigen::VectorXd::Zero(n);
  inject(0) = 1.0;  // 1 A into the node: its voltage is the resistance
  Eigen::VectorXd v = g.fullPivLu().solve(inject);
  return v(0);
}
}  // namespace

double switchingResistance(const Subckt& cell, const std::map<std::string, bool>& before,
                           const std::map<std::string, bool>& after) {
  auto lb = evaluateSwitchLevel(cell, before);
  auto la = evaluateSwitchLevel(cell, after);
  double sum = 0;
  for (auto& kv : la) {
    if (kv.first == "VPWR" || kv.first == "VGND" || before.count(kv.first)) continue;
    if (kv.second == Level::Unknown || lb[kv.first] == kv.second) continue;
    sum += resistanceToRail(cell, la, kv.first, kv.second == Level::One ? "VPWR" : "VGND");
  }
  return sum;
}

}  // namespace wudel
