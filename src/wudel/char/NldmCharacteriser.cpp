#include "wudel/char/NldmCharacteriser.h"

#include <cmath>

#include "wudel/char/ArcCircuit.h"
#include "wudel/char/SlewRamp.h"
#include "wudel/char/StopTime.h"
#include "wudel/char/SwitchingEnergy.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {

std::string siList(const std::vector<double>& v, double scale) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : " ") + deckNumber(x * scale);
  return s;
}

std::string label(const NldmRequest& r) {
  return r.arc.cell + " " + r.corner.name() + " " + r.arc.relatedPin + "->" + r.arc.pin +
         (r.arc.when.empty() ? "" : " when " + r.arc.when);
}

// Power tables named by the output edge each window holds.
std::string powerName(const std::string& delayTable) { return delayTable == "cell_rise" ? "rise_power" : "fall_power"; }

NldmTable emptyTable(const NldmRequest& r, const std::string& flag) {
  NldmTable t;
  t.index1 = r.slews;
  t.index2 = r.loads;
  t.values.assign(r.slews.size(), std::vector<TablePoint>(r.loads.size(), TablePoint{std::nullopt, flag}));
  return t;
}

}  // namespace

std::vector<ArcTables> characteriseNldm(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                        const LibertyHeader& h, const std::vector<NldmRequest>& requests,
                                        const std::string& progressLabel) {
  // The power tables are in capacitive load unit x voltage unit^2; only 1V keeps that capScale.
  if (h.voltageUnit != "1V") throw Error("nldm: voltage_unit " + h.voltageUnit + " is not 1V: energy unit unknown");
  std::vector<DeckVars> circuits;
  std::vector<DeckJob> settle;
  for (auto& r : requests) {
    circuits.push_back(arcCircuitVars(kit, netlist.cell(r.arc.cell), r.arc, r.corner, h));
    double s = r.slews.back() * h.timeScale;
    settle.push_back(settleJob(circuits.back(), "settle " + label(r), fullSwingRamp(s, h, true),
                               fullSwingRamp(s, h, false), r.loads.back() * h.capScale, r.corner.vdd));
  }
  auto settled = engine.runAll(settle, progressLabel + " stop times");

  std::vector<ArcTables> out(requests.size());
  std::vector<DeckJob> decks;
  std::vector<size_t> deckOf;
  for (size_t i = 0; i < requests.size(); ++i) {
    auto& r = requests[i];
    out[i].arc = r.arc;
    ArcEdges e = arcEdges(r.arc);
    StopTime st = parseSettle(settled[i]);
    if (!st.halfWindowS) {
      for (auto* name : {&e.firstTables[0], &e.firstTables[1], &e.secondTables[0], &e.secondTables[1]})
        out[i].tables[*name] = emptyTable(r, st.flag);
      for (auto* name : {&e.firstTables[0], &e.secondTables[0]}) out[i].power[powerName(*name)] = emptyTable(r, st.flag);
      continue;
    }
    out[i].stopTimeSeconds = 2 * *st.halfWindowS;
    std::vector<double> rr, fr;
    for (double s : r.slews) {
      rr.push_back(fullSwingRamp(s, h, true));
      fr.push_back(fullSwingRamp(s, h, false));
    }
    DeckJob j{"nldm " + label(r), DeckTemplate::load("arc_nldm.sp"), circuits[i], 1, {}};
    j.vars["LOADS"] = siList(r.loads, h.capScale);
    j.vars["RISE_RAMPS"] = siList(rr, h.timeScale);
    j.vars["FALL_RAMPS"] = siList(fr, h.timeScale);
    j.vars["HALF_WINDOW"] = deckNumber(*st.halfWindowS);
    j.vars["SETTLE_TOL"] = deckNumber(kSettleFractionOfVdd * r.corner.vdd);
    j.points = static_cast<int>(r.slews.size() * r.loads.size());
    j.measures = {"d1", "s1", "d2", "s2", "y1", "y2", "vlo", "vhi", "q1", "q2", "ilo", "ihi", "thk"};
    decks.push_back(std::move(j));
    deckOf.push_back(i);
  }
  auto results = engine.runAll(decks, progressLabel + " NLDM decks");

  for (size_t d = 0; d < decks.size(); ++d) {
    size_t i = deckOf[d];
    auto& r = requests[i];
    ArcEdges e = arcEdges(r.arc);
    double tol = kSettleFractionOfVdd * r.corner.vdd;
    for (auto* name : {&e.firstTables[0], &e.firstTables[1], &e.secondTables[0], &e.secondTables[1]})
      out[i].tables[*name] = emptyTable(r, "");
    for (auto* name : {&e.firstTables[0], &e.secondTables[0]}) out[i].power[powerName(*name)] = emptyTable(r, "");
    double td = *parseSettle(settled[i]).halfWindowS / 100;  // as arc_nldm.sp sets it
    for (size_t a = 0; a < r.slews.size(); ++a)
      for (size_t b = 0; b < r.loads.size(); ++b) {
        const PointResult& p = results[d].points.at(a * r.loads.size() + b);
        auto set = [&](const std::string& table, std::optional<double> v, const std::string& flag) {
          out[i].tables[table].values[a][b] = TablePoint{v, v ? "" : flag};
        };
        std::string flag = p.ok ? "" : p.reason;
        if (p.ok) {
          auto& v = p.values;
          if (std::fabs(v.at("y1") - v.at("vhi")) > tol || std::fabs(v.at("y2") - v.at("vlo")) > tol)
            flag = "output not within 1% of VDD of its DC level at the stop time";
        }
        if (!flag.empty()) {
          for (auto* name : {&e.firstTables[0], &e.firstTables[1], &e.secondTables[0], &e.secondTables[1]})
            set(*name, std::nullopt, flag);
          for (auto* name : {&e.firstTables[0], &e.secondTables[0]})
            out[i].power[powerName(*name)].values[a][b] = TablePoint{std::nullopt, flag};
          continue;
        }
        set(e.firstTables[0], p.values.at("d1") / h.timeScale, "");
        set(e.firstTables[1], tableTransition(p.values.at("s1"), h) / h.timeScale, "");
        set(e.secondTables[0], p.values.at("d2") / h.timeScale, "");
        set(e.secondTables[1], tableTransition(p.values.at("s2"), h) / h.timeScale, "");

        // Window 1 (input rise) runs from td to th, window 2 (input fall) from th to 2 th; the
        // output crosses its delay threshold at the input's threshold time plus the delay.
        double th = p.values.at("thk");  // the measured run's own half window
        double v = r.corner.vdd, load = r.loads[b] * h.capScale;
        double rr = fullSwingRamp(r.slews[a], h, true) * h.timeScale;
        double fr = fullSwingRamp(r.slews[a], h, false) * h.timeScale;
        EdgeWindow w1{v, p.values.at("q1"), td, td + rr * h.inputThresholdPctRise / 100 + p.values.at("d1"), th,
                      p.values.at("ilo"), p.values.at("ihi"), load};
        EdgeWindow w2{v, p.values.at("q2"), th, th + fr * (1 - h.inputThresholdPctFall / 100) + p.values.at("d2"),
                      2 * th, p.values.at("ihi"), p.values.at("ilo"), load};
        // Library energy unit: capacitive load unit x 1 V^2 (pJ for pf).
        out[i].power[powerName(e.firstTables[0])].values[a][b] = TablePoint{internalEnergy(w1) / h.capScale, ""};
        out[i].power[powerName(e.secondTables[0])].values[a][b] = TablePoint{internalEnergy(w2) / h.capScale, ""};
      }
  }
  return out;
}

}  // namespace wudel
