#include "wudel/char/StopTime.h"

#include <algorithm>

#include "wudel/char/ArcCircuit.h"
#include "wudel/spice/StepControl.h"

namespace wudel {

DeckVars settleVars(double riseRampS, double fallRampS, double loadF, double vdd) {
  return {{"SETTLE_RISE_RAMP", deckNumber(riseRampS)},
          {"SETTLE_FALL_RAMP", deckNumber(fallRampS)},
          {"SETTLE_LOAD", deckNumber(loadF)},
          {"SETTLE_TOL", deckNumber(kSettleSearchFractionOfVdd * vdd)},
          // The ramp itself must fit in the window; the first guess is the ramp plus 100 ps.
          {"T0", deckNumber(2 * std::max(riseRampS, fallRampS) + 100e-12)},
          {"MAX_DOUBLINGS", std::to_string(kSettleMaxDoublings)},
          {"BISECTIONS", std::to_string(kSettleBisections)}};
}

DeckJob settleJob(const DeckVars& circuit, const std::string& label, double riseRampS, double fallRampS,
                  double loadF, double vdd) {
  DeckJob j{label, DeckTemplate::load("arc_settle.sp"), circuit, 1, {}};
  j.vars["RISE_RAMP"] = deckNumber(riseRampS);
  j.vars["FALL_RAMP"] = deckNumber(fallRampS);
  j.vars["LOAD"] = deckNumber(loadF);
  j.vars["STEP_CONTROL"] = stepControlOptions(vdd);
  for (auto& [k, v] : settleVars(riseRampS, fallRampS, loadF, vdd))
    if (k == "SETTLE_TOL" || k == "T0" || k == "MAX_DOUBLINGS" || k == "BISECTIONS") j.vars[k] = v;
  j.points = 1;
  j.measures = {"tstop", "vlo", "vhi"};
  return j;
}

StopTime parseSettle(const DeckResult& r) {
  StopTime s;
  if (r.points.empty() || !r.points[0].ok) {
    s.flag = "stop time: output never settled within 1% of VDD of its DC level";
    if (!r.points.empty()) s.flag += " (" + r.points[0].reason + ")";
    return s;
  }
  s.halfWindowS = r.points[0].values.at("tstop");
  return s;
}

}  // namespace wudel
