#include "wudel/wire/RcLadder.h"

#include <cmath>
#include <sstream>

#include "wudel/config/Spec.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {
// Time steps per bound on the largest time constant, and the count that bounds one integration.
constexpr double kStepsPerTau = 20000;
constexpr long kMaxSteps = 2000000;
}  // namespace

double RcLadder::nodePf(int k) const {
  if (k < 0 || k > segments) throw Error("ladder node " + std::to_string(k) + " outside 0.." + std::to_string(segments));
  double c = totalPf / segments;
  return k == 0 || k == segments ? c / 2 : c;
}

RcLadder rcLadder(const LayerRc& rc, const WireSpec& w, int segments) {
  if (!(w.lengthUm > 0)) throw Error("wire on " + w.layer + ": length " + deckNumber(w.lengthUm) + " um is not positive");
  if (segments < 1) throw Error("wire on " + w.layer + ": " + std::to_string(segments) + " segments");
  double width = w.widthUm > 0 ? w.widthUm : rc.defaultWidthUm;
  RcLadder l;
  l.totalOhm = rc.ohmPerUm(width) * w.lengthUm;
  l.totalPf = rc.pfPerUm(width) * w.lengthUm;
  l.segments = segments;
  return l;
}

double ladderStepDelay(const RcLadder& l, double driverOhm, double loadPf) {
  const int n = l.segments;
  // Nodes 0..n; with no driver resistance node 0 is the source itself.
  const bool ideal = driverOhm <= 0;
  std::vector<double> c(n + 1), v(n + 1, 0.0);
  for (int k = 0; k <= n; ++k) c[k] = l.nodePf(k) * 1e-12;
  c[n] += loadPf * 1e-12;
  const double g = 1 / l.segmentOhm();
  const double gd = ideal ? 0 : 1 / driverOhm;
  double ctot = 0;
  for (double x : c) ctot += x;
  const double tau = (driverOhm + l.totalOhm) * ctot;
  const double dt = tau / kStepsPerTau;
  // (C/dt + G) v' = C/dt v + b: tridiagonal, solved by the Thomas algorithm each step.
  const int first = ideal ? 1 : 0;
  if (ideal) v[0] = 1;
  std::vector<double> a(n + 1), b(n + 1), cc(n + 1), d(n + 1), cp(n + 1), dp(n + 1);
  double t = 0, prev = v[n];
  for (long step = 0; step < kMaxSteps; ++step) {
    for (int k = first; k <= n; ++k) {
      double left = k > 0 ? g : gd;       // conductance towards node k-1 (or the source)
      double right = k < n ? g : 0;
      a[k] = k > first ? -left : 0;
      cc[k] = k < n ? -right : 0;
      b[k] = c[k] / dt + left + right;
      d[k] = c[k] / dt * v[k];
      if (k == 0) d[k] += gd * 1.0;
      if (k == first && ideal) d[k] += g * 1.0;
    }
    for (int k = first; k <= n; ++k) {
      double m = b[k] - (k > first ? a[k] * cp[k - 1] : 0);
      cp[k] = cc[k] / m;
      dp[k] = (d[k] - (k > first ? a[k] * dp[k - 1] : 0)) / m;
    }
    for (int k = n; k >= first; --k) v[k] = dp[k] - (k < n ? cp[k] * v[k + 1] : 0);
    t += dt;
    if (v[n] >= 0.5) return t - dt * (v[n] - 0.5) / (v[n] - prev);
    prev = v[n];
  }
  throw Error("ladder of " + std::to_string(n) + " segments: the far end did not reach half the step in " +
              std::to_string(kMaxSteps) + " steps");
}

int convergedSegments(const LayerRc& rc, const WireSpec& w, double loadPf) {
  return convergedSegments(rc, w, loadPf, spec().wires.ladderConvergence, spec().wires.ladderMaxSegments);
}

int convergedSegments(const LayerRc& rc, const WireSpec& w, double loadPf, double fraction, int maxSegments) {
  double before = ladderStepDelay(rcLadder(rc, w, 1), 0, loadPf);
  for (int n = 2; n <= maxSegments; n *= 2) {
    double now = ladderStepDelay(rcLadder(rc, w, n), 0, loadPf);
    if (std::fabs(now - before) < fraction * now) return n;
    before = now;
  }
  throw Error("wire on " + w.layer + " of " + deckNumber(w.lengthUm) + " um: no pi ladder up to " + std::to_string(maxSegments) +
              " segments changes its delay by less than " + deckNumber(fraction) + " when doubled");
}

std::string ladderSpice(const RcLadder& l, const std::string& net, const std::string& from, const std::string& to) {
  auto node = [&](int k) { return k == 0 ? from : k == l.segments ? to : net + "_w" + std::to_string(k); };
  std::ostringstream s;
  s << "* wire " << net << ": " << l.segments << " pi segments, " << deckNumber(l.totalOhm) << " ohm, "
    << deckNumber(l.totalPf) << " pF\n";
  for (int k = 1; k <= l.segments; ++k)
    s << "RW_" << net << "_" << k << " " << node(k - 1) << " " << node(k) << " " << deckNumber(l.segmentOhm()) << "\n";
  for (int k = 0; k <= l.segments; ++k)
    s << "CW_" << net << "_" << k << " " << node(k) << " 0 " << deckNumber(l.nodePf(k) * 1e-12) << "\n";
  return s.str();
}

std::string ladderSpef(const RcLadder& l, const std::string& design, const std::string& net, const std::string& driverPin,
                       const std::string& loadPin) {
  auto node = [&](int k) { return k == 0 ? driverPin : k == l.segments ? loadPin : net + ":" + std::to_string(k); };
  std::ostringstream s;
  s << "*SPEF \"IEEE 1481-1998\"\n"
    << "*DESIGN \"" << design << "\"\n"
    << "*DATE \"\"\n"
    << "*VENDOR \"wudel\"\n"
    << "*PROGRAM \"wudel (src/wudel/wire/RcLadder.cpp)\"\n"
    << "*VERSION \"1\"\n"
    << "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
    << "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
    << "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";
  s << "*D_NET " << net << " " << deckNumber(l.totalPf) << "\n";
  s << "*CONN\n*I " << driverPin << " O\n*I " << loadPin << " I\n";
  s << "*CAP\n";
  for (int k = 0; k <= l.segments; ++k) s << k + 1 << " " << node(k) << " " << deckNumber(l.nodePf(k)) << "\n";
  s << "*RES\n";
  for (int k = 1; k <= l.segments; ++k) s << k << " " << node(k - 1) << " " << node(k) << " " << deckNumber(l.segmentOhm()) << "\n";
  s << "*END\n";
  return s.str();
}

}  // namespace wudel
