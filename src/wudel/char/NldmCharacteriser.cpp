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

// arc_nldm.sp with the stop-time search spliced in: one ngspice process (one model load) finds
// the window and measures the grid in it.
DeckTemplate arcDeck() {
  DeckTemplate nldm = DeckTemplate::load("arc_nldm.sp");
  std::string search = DeckTemplate::load("stop_time_search.inc").text();
  std::string text = nldm.text();
  const std::string slot = "{{STOP_TIME_SEARCH}}";
  size_t at = text.find(slot);
  if (at == std::string::npos) throw Error("deck template arc_nldm.sp: no {{STOP_TIME_SEARCH}}");
  if (!search.empty() && search.back() == '\n') search.pop_back();
  text.replace(at, slot.size(), search);
  return DeckTemplate::fromText(text, "arc_nldm.sp + stop_time_search.inc");
}

}  // namespace

std::vector<ArcTables> characteriseNldm(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                        const LibertyHeader& h, const std::vector<NldmRequest>& requests,
                                        const std::string& progressLabel) {
  // The power tables are in capacitive load unit x voltage unit^2; only 1V keeps that capScale.
  if (h.voltageUnit != "1V") throw Error("nldm: voltage_unit " + h.voltageUnit + " is not 1V: energy unit unknown");
  std::vector<ArcTables> out(requests.size());
  std::vector<DeckJob> decks;
  const DeckTemplate deck = arcDeck();
  for (auto& r : requests) {
    std::vector<double> rr, fr;
    for (double s : r.slews) {
      rr.push_back(fullSwingRamp(s, h, true));
      fr.push_back(fullSwingRamp(s, h, false));
    }
    DeckJob j{"nldm " + label(r), deck, arcCircuitVars(kit, netlist.cell(r.arc.cell), r.arc, r.corner, h), 1, {}};
    j.vars["LOADS"] = siList(r.loads, h.capScale);
    j.vars["RISE_RAMPS"] = siList(rr, h.timeScale);
    j.vars["FALL_RAMPS"] = siList(fr, h.timeScale);
    // The stop time at the slowest point: largest slew and largest load.
    double s = r.slews.back() * h.timeScale;
    for (auto& [k, v] : settleVars(fullSwingRamp(s, h, true), fullSwingRamp(s, h, false), r.loads.back() * h.capScale,
                                   r.corner.vdd))
      j.vars[k] = v;
    int points = static_cast<int>(r.slews.size() * r.loads.size());
    j.vars["SETTLE_POINT"] = std::to_string(points);
    j.vars["HALF_WINDOW"] = "hi";
    j.vars["SETTLE_TOL"] = deckNumber(kSettleFractionOfVdd * r.corner.vdd);
    j.points = points + 1;
    j.pointMeasures.assign(static_cast<size_t>(points), {"d1", "s1", "d2", "s2", "y1", "y2", "vlo", "vhi", "q1", "q2", "ilo", "ihi", "thk"});
    j.pointMeasures.push_back({"tstop"});
    decks.push_back(std::move(j));
  }
  auto results = engine.runAll(decks, progressLabel + " NLDM decks");

  for (size_t i = 0; i < requests.size(); ++i) {
    auto& r = requests[i];
    out[i].arc = r.arc;
    ArcEdges e = arcEdges(r.arc);
    DeckResult settled;
    settled.points = {results[i].points.back()};
    StopTime st = parseSettle(settled);
    if (!st.halfWindowS) {
      for (auto* name : {&e.firstTables[0], &e.firstTables[1], &e.secondTables[0], &e.secondTables[1]})
        out[i].tables[*name] = emptyTable(r, st.flag);
      for (auto* name : {&e.firstTables[0], &e.secondTables[0]}) out[i].power[powerName(*name)] = emptyTable(r, st.flag);
      continue;
    }
    out[i].stopTimeSeconds = 2 * *st.halfWindowS;
    double tol = kSettleFractionOfVdd * r.corner.vdd;
    for (auto* name : {&e.firstTables[0], &e.firstTables[1], &e.secondTables[0], &e.secondTables[1]})
      out[i].tables[*name] = emptyTable(r, "");
    for (auto* name : {&e.firstTables[0], &e.secondTables[0]}) out[i].power[powerName(*name)] = emptyTable(r, "");
    double td = *st.halfWindowS / 100;  // as arc_nldm.sp sets it
    for (size_t a = 0; a < r.slews.size(); ++a)
      for (size_t b = 0; b < r.loads.size(); ++b) {
        const PointResult& p = results[i].points.at(a * r.loads.size() + b);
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
