#include "wudel/spice/StepControl.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <string>

#include "wudel/spice/DeckNumber.h"

namespace wudel {

namespace {

// Log-linear in VDD through three points measured by tests/step_accuracy_test.cpp (1.80, 0.35 and
// 0.25 V), flat outside them.
double throughCorners(double vdd, double at180, double at035, double at025) {
  auto between = [](double v, double v0, double y0, double v1, double y1) {
    return y0 * std::pow(y1 / y0, (v - v0) / (v1 - v0));
  };
  if (vdd >= 1.8) return at180;
  if (vdd >= 0.35) return between(vdd, 0.35, at035, 1.8, at180);
  if (vdd >= 0.25) return between(vdd, 0.25, at025, 0.35, at035);
  return at025;
}

}  // namespace

double stepControlAbstol(double vdd) {
  // At 1.8 V 1e-16 A is below what Newton resolves beside milliamperes (a 0.16 ps step stopped on
  // "timestep too small"); below threshold 1e-14 A is a large part of an edge's current (inv_1 at
  // 0.35 V: transitions 4 % off), and at 0.25 V 1e-16 A still left delays 1.5 % off.
  return throughCorners(vdd, 1e-14, 1e-16, 1e-17);
}

double stepControlTrtol(double vdd) {
  // The loosest that kept every value of the accuracy test within its bound at each corner.
  return throughCorners(vdd, 0.3, 0.1, 0.02);
}

double stepControlCurrentScale(const Subckt& cell) {
  constexpr double kInv1InputGateWidthUm = 0.65 + 1.00;
  std::map<std::string, double> gateWidth;
  for (const auto& t : cell.transistors)
    if (!cell.isSupply(t.gate)) gateWidth[t.gate] += t.wUm;
  double widest = 0;
  for (const auto& p : cell.signalPorts())
    if (auto it = gateWidth.find(p); it != gateWidth.end()) widest = std::max(widest, it->second);
  return std::max(1.0, widest / kInv1InputGateWidthUm);
}

std::string stepControlOptions(double vdd, double currentScale) {
  // 2e-18 C at 1.8 V, 0.2 % of the charge of the smallest table load (0.5 fF x 1.8 V = 9e-16 C):
  // at 1e-17 C inv_1's supply charge under a 1.5 ns input into 0.5 fF was 0.5 % off, its fall_power
  // (a small difference of that charge and 1/2 C VDD^2) 5 %.
  const double chgtol = 2e-18 * vdd / 1.8;
  return "trtol=" + deckNumber(stepControlTrtol(vdd)) + " abstol=" + deckNumber(stepControlAbstol(vdd) * currentScale) +
         " chgtol=" + deckNumber(chgtol);
}

}  // namespace wudel
