#include "wudel/char/NldmCharacteriser.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "wudel/char/ArcCircuit.h"
#include "wudel/char/InputWave.h"
#include "wudel/char/SlewRamp.h"
#include "wudel/char/StopTime.h"
#include "wudel/char/SwitchingEnergy.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/Engine.h"
#include "wudel/spice/StepControl.h"
#include "wudel/util/Error.h"

namespace wudel {

const char* const kNotAPairedPoint = "not run: a paired request measures slews[k] with loads[k] only";

namespace {

// "A->Y when !B": one arc of a deck's label.
std::string arcLabel(const Arc& a) { return a.relatedPin + "->" + a.pin + (a.when.empty() ? "" : " when " + a.when); }

// Power tables named by the output edge each window holds.
std::string powerName(const std::string& delayTable) { return delayTable == "cell_rise" ? "rise_power" : "fall_power"; }

NldmTable emptyTable(const NldmRequest& r, const std::string& flag) {
  NldmTable t;
  t.index1 = r.slews;
  t.index2 = r.loads;
  t.values.assign(r.slews.size(), std::vector<TablePoint>(r.loads.size(), TablePoint{std::nullopt, flag}));
  if (r.paired)
    for (size_t a = 0; a < r.slews.size(); ++a)
      for (size_t b = 0; b < r.loads.size(); ++b)
        if (a != b) t.values[a][b].flag = kNotAPairedPoint;
  return t;
}

// The (slew row, load column) of each point a request's block runs, in the deck's order.
std::vector<std::pair<size_t, size_t>> runPoints(const NldmRequest& r) {
  std::vector<std::pair<size_t, size_t>> out;
  if (r.paired) {
    for (size_t k = 0; k < r.slews.size(); ++k) out.push_back({k, k});
    return out;
  }
  for (size_t a = 0; a < r.slews.size(); ++a)
    for (size_t b = 0; b < r.loads.size(); ++b) out.push_back({a, b});
  return out;
}

// Fills only the placeholders `vars` names; the rest stay for the deck's shared values and for
// the engine ({{OPTIONS}}, {{MAXSTEP_DIVISOR}}).
std::string fillSome(std::string text, const DeckVars& vars) {
  for (auto& [k, v] : vars) {
    const std::string slot = "{{" + k + "}}";
    for (size_t at = text.find(slot); at != std::string::npos; at = text.find(slot, at + v.size()))
      text.replace(at, slot.size(), v);
  }
  return text;
}

std::string splice(const std::string& text, const std::string& slot, std::string part, const std::string& name) {
  size_t at = text.find(slot);
  if (at == std::string::npos) throw Error("deck template " + name + ": no " + slot);
  if (!part.empty() && part.back() == '\n') part.pop_back();
  return text.substr(0, at) + part + text.substr(at + slot.size());
}

// Requests that share a deck: same cell, output and corner; they differ only in which input ramps,
// where the others sit and on which grid, which `alter` and each block's own grid vectors set, so
// one model load serves all of them.
std::string deckGroup(const NldmRequest& r) { return r.arc.cell + "|" + r.arc.pin + "|" + r.corner.name(); }

size_t gridPoints(const NldmRequest& r) { return r.paired ? r.slews.size() : r.slews.size() * r.loads.size(); }

// A paired request's rows each hold one point; the stop-time search runs the last row's edges
// (stop_time_search.inc), so the largest slew must be last.
void checkPaired(const NldmRequest& r) {
  if (!r.paired) return;
  if (r.slews.size() != r.loads.size() || r.slews.empty())
    throw Error("nldm: a paired request needs as many slews as loads, and at least one");
  if (!std::is_sorted(r.slews.begin(), r.slews.end())) throw Error("nldm: a paired request's slews must ascend");
}

// The load of the point a block runs: the loop's column, or a paired request's row.
std::string loadAt(const NldmRequest& r) { return r.paired ? "loads[i]" : "loads[j]"; }

// In a deck with the receiver, a block or the statics on the capacitor keep it off duty.
const char* const kReceiverOffDuty = "alter @vrs[dc] = 0";

// The load slots of a block (arc_block.inc, stop_time_search.inc): the capacitor cl, or the
// receiver of receiver_load.inc scaled before each run for the edge its pin makes in that run
// (the first run's output edge, then the second's). `receiver`: the deck's receiving cell, null
// when the deck has no receiver.
DeckVars loadVars(const NldmRequest& r, const Subckt* receiver, double settleLoadF) {
  DeckVars v;
  if (!r.receivers) {
    v["LOAD_SETUP"] = receiver ? kReceiverOffDuty : "* the capacitor";
    v["SET_LOAD_FIRST"] = "    alter cl " + loadAt(r);
    v["SET_LOAD_SECOND"] = "* (the same capacitor)";
    v["SET_SETTLE_LOAD_FIRST"] = "  alter cl " + deckNumber(settleLoadF);
    v["SET_SETTLE_LOAD_SECOND"] = "* (the same capacitor)";
    return v;
  }
  if (!receiver) throw Error("nldm: a request with receivers in a deck without them");
  const bool riseFirst = arcEdges(r.arc).outRisesFirst;
  v["LOAD_SETUP"] = "alter @vrs[dc] = 1\nalter cl 1e-21\nlet ur = " + deckNumber(r.receivers->unit(true)) +
                    "\nlet uf = " + deckNumber(r.receivers->unit(false));
  const std::string f = std::to_string(kReceiverFanout);
  // `unit`: ur or uf, the receiver pin's edge in the run; `echoName`: the read-back's measure.
  auto scale = [&](const std::string& load, const char* unit, const std::string& indent, const char* echoName) {
    std::string text = indent + "let ma = " + load + "/" + unit + "\n" + indent + "let mqa = " + f + "*ma\n" +
                       scaleNominalReceiverLines(*receiver, "xra", "ma", indent) +
                       scaleNominalReceiverLines(*receiver, "xqa", "mqa", indent);
    // The point reads its scale back from a device: an alter that missed leaves the point flagged.
    if (echoName)
      text += indent + "let rcv = @" + nominalReceiverDeviceName("xra", receiver->transistors.front()) + "[m]\n" + indent +
              "echo \"@@ $&k " + echoName + " $&rcv\"";
    return text;
  };
  const char* first = riseFirst ? "ur" : "uf";
  const char* second = riseFirst ? "uf" : "ur";
  v["SET_LOAD_FIRST"] = scale(loadAt(r), first, "    ", "rcv");
  v["SET_LOAD_SECOND"] = scale(loadAt(r), second, "    ", "rcv2");
  v["SET_SETTLE_LOAD_FIRST"] = scale(deckNumber(settleLoadF), first, "  ", nullptr);
  v["SET_SETTLE_LOAD_SECOND"] = scale(deckNumber(settleLoadF), second, "    ", nullptr);
  return v;
}

// The accuracy check's reference (NldmRequest::referenceStepDivisor): after the run, its output
// transition sets a fixed maxstep of 1/N of it, and the run is repeated at that step over a window
// 10x the time its output took to settle within SETTLE_TOL and 4x the input's edge (at most th; its
// charge is read at 4x and 2x of its own), where
// its output is checked for settling: at 1/N of a fast edge the whole window of the slowest point ran
// into the time-point limit (nand3_2 at 0.25 V). A run whose edge was not found keeps its failed
// measure. The print step stays a 2000th of the window: as print step too, 1/200 of a 1.8 V edge
// (0.16 ps) stopped the first time point on "timestep too small".
DeckVars referenceVars(int divisor, const DeckVars& arc) {
  if (divisor <= 0)
    return {{"REFERENCE_FIRST", "* (steps by truncation error)"}, {"REFERENCE_SECOND", "* (steps by truncation error)"}};
  auto again = [&](const std::string& e, const std::string& final, const std::string& start, const std::string& ramps) {
    const std::string out = "v(" + arc.at("OUT_NODE") + ")", edge = arc.at(e);
    return "    meas tran sref trig " + out + " val=" + arc.at(e + "_FROM_V") + " " + edge + "=1 targ " + out +
           " val=" + arc.at(e + "_TO_V") + " " + edge + "=1\n    let band = " + final + " + " + arc.at("SETTLE_TOL") + "\n    if " + start + " < " + final +
           "\n      let band = " + final + " - " + arc.at("SETTLE_TOL") + "\n    end\n    meas tran tq when " + out +
           "=$&band cross=LAST\n    let tye = td + 10*(tq - td)\n    if tye < td + 4*" + ramps + "[i]\n      let tye = td + 4*" + ramps + "[i]\n    end\n    if tye > th\n      let tye = th\n    end\n"
           "    let tsimr = 1.01*tye\n    let tstepr = tye/2000\n    let fine = sref/" + std::to_string(divisor) +
           "\n    destroy all\n    tran $&tstepr $&tsimr 0 $&fine";
  };
  return {{"REFERENCE_FIRST", again("E1", "vhi", "vlo", "rramps")}, {"REFERENCE_SECOND", again("E2", "vlo", "vhi", "framps")}};
}

}  // namespace

double InputEdges::crossing(size_t row, bool rising, double fraction) const {
  const auto& t = (rising ? rise : fall).at(row);
  if (t.size() != levels.size() || levels.size() < 2) throw Error("input edges: levels and times differ in length");
  for (size_t m = 1; m < levels.size(); ++m)
    if (fraction <= levels[m]) {
      double a = (fraction - levels[m - 1]) / (levels[m] - levels[m - 1]);
      return t[m - 1] + a * (t[m] - t[m - 1]);
    }
  return t.back();
}

DeckJob nldmDeck(const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                 const std::vector<NldmRequest>& arcs, const std::string& label, std::optional<double> halfWindowS,
                 const StaticsBlock* statics) {
  if (arcs.empty()) throw Error("nldm: a deck needs at least one arc");
  const std::string search =
      halfWindowS ? std::string("* half window given\n") : DeckTemplate::load("stop_time_search.inc").text();
  const std::string block = splice(DeckTemplate::load("arc_block.inc").text(), "{{STOP_TIME_SEARCH}}", search, "arc_block.inc");
  // A paired request's loop runs one load per slew row, that row's own (loadAt): a grid of n rows
  // and one column, which the search then sees too (its settle load is given, not the loop's).
  const std::string pairedBlock =
      splice(DeckTemplate::load("arc_block.inc").text(), "{{STOP_TIME_SEARCH}}",
             "* Paired points: slew row i runs with load i alone, not with every load.\nlet nl = 1\n" + search,
             "arc_block.inc");
  const NldmRequest& first = arcs.front();
  DeckJob j{label, DeckTemplate::load("arc_nldm.sp"), {}, 0, {}};
  j.mergeParallelFingers = true;
  std::string blocks;
  const bool receivers = std::any_of(arcs.begin(), arcs.end(), [](const NldmRequest& r) { return r.receivers.has_value(); });
  const Subckt* const receiver = receivers ? &netlist.cell(receiverCell()) : nullptr;
  for (auto& r : arcs) {
    if (deckGroup(r) != deckGroup(first)) throw Error("nldm: arcs of one deck must share cell, output and corner");
    checkPaired(r);
    DeckVars v = arcCircuitVars(kit, netlist.cell(r.arc.cell), r.arc, r.corner, h);
    if (&r == &first) {
      j.vars = v;
      j.vars["MISMATCH_SEED"] = "* nominal devices: no mismatch seed";
      j.vars["STEP_CONTROL"] = stepControlOptions(r.corner.vdd, stepControlCurrentScale(netlist.cell(r.arc.cell)));
      j.vars["RECEIVER_LOAD"] = receivers ? receiverCircuit(*receiver, v.at("OUT_NODE"), r.corner.vdd)
                                          : "* capacitor loads only";
    }
    if (r.edges && (!r.edges->flag.empty() || r.edges->rise.size() != r.slews.size() ||
                    r.edges->fall.size() != r.slews.size()))
      throw Error("nldm: the input edges of " + arcLabel(r.arc) + " do not cover its slews");
    auto [rr, fr] = inputEdgeSpans(r.edges, r.slews, h);
    v["LOADS"] = deckNumbers(r.loads, h.capScale);
    v["RISE_RAMPS"] = deckNumbers(rr);
    v["FALL_RAMPS"] = deckNumbers(fr);
    for (auto& [k, x] : edgeRunWaveVars(r.edges, r.slews.size(), r.corner.vdd)) v[k] = x;
    const int points = static_cast<int>(gridPoints(r));
    // The stop time at the slowest point: largest slew and largest load (a paired request's largest
    // load may sit in another row than its largest slew: the window then covers both).
    const double settleLoad = *std::max_element(r.loads.begin(), r.loads.end()) * h.capScale;
    for (auto& [k, x] : settleVars(rr.back(), fr.back(), settleLoad, r.corner.vdd)) v[k] = x;
    for (auto& [k, x] : loadVars(r, receiver, settleLoad)) v[k] = x;
    // The grid's own settle check, also the search's: both at 1 % of VDD.
    v["SETTLE_TOL"] = deckNumber(kSettleFractionOfVdd * r.corner.vdd);
    for (auto& [k, x] : referenceVars(r.referenceStepDivisor, v)) v[k] = x;
    v["POINT_BASE"] = std::to_string(j.points);
    v["SETTLE_POINT"] = std::to_string(j.points + points);
    v["HALF_WINDOW"] = halfWindowS ? deckNumber(*halfWindowS) : "hi";
    blocks += fillSome(r.paired ? pairedBlock : block, v);
    for (int p = 0; p < points; ++p) {
      j.pointMeasures.push_back({"d1", "s1", "d2", "s2", "y1", "y2", "vlo", "vhi", "q1", "q2", "qt1", "qt2", "ilo", "ihi"});
      if (r.receivers) {
        j.pointMeasures.back().push_back("rcv");
        j.pointMeasures.back().push_back("rcv2");
      }
    }
    j.points += points;
    if (!halfWindowS) {
      j.pointMeasures.push_back({"tstop"});
      ++j.points;
    }
  }
  if (statics) {
    if (statics->firstPoint != j.points) throw Error("nldm: the statics block must number its points on from the arcs'");
    if (statics->pins.outputs.size() != 1 || statics->pins.inputs.size() != first.arc.sideInputs.size() + 1)
      throw Error("nldm: pin capacitance in the NLDM deck needs a one-output cell with a source on every input");
    blocks += "* Pin capacitance and leakage of the cell at this corner (PinCapacitance.h).\ndestroy all\n";
    if (receivers) blocks += std::string("* the receiver off duty: the capacitor is the statics' load\n") + kReceiverOffDuty + "\n";
    blocks += statics->text();
    j.pointMeasures.insert(j.pointMeasures.end(), statics->measures.begin(), statics->measures.end());
    j.points += static_cast<int>(statics->measures.size());
  }
  j.deck = DeckTemplate::fromText(splice(j.deck.text(), "{{ARC_BLOCKS}}", blocks, "arc_nldm.sp"),
                                  "arc_nldm.sp + arc_block.inc x " + std::to_string(arcs.size()));
  return j;
}

std::vector<ArcTables> characteriseNldm(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                        const LibertyHeader& h, const std::vector<NldmRequest>& requests,
                                        const std::string& progressLabel, const std::vector<PinCapJob>& statics,
                                        std::vector<CellStatics>* staticsOut, const std::string& deckKind) {
  // The power tables are in capacitive load unit x voltage unit^2; only 1V keeps that capScale.
  if (h.voltageUnit != "1V") throw Error("nldm: voltage_unit " + h.voltageUnit + " is not 1V: energy unit unknown");
  std::vector<ArcTables> out(requests.size());
  std::map<std::string, std::vector<size_t>> groups;
  std::vector<std::string> order;
  // A request whose driver edges could not be captured runs no deck: its points are flagged below.
  auto edgesFlag = [&](const NldmRequest& r) { return r.edges ? r.edges->flag : std::string(); };
  for (size_t i = 0; i < requests.size(); ++i) {
    if (!edgesFlag(requests[i]).empty()) continue;
    auto& g = groups[deckGroup(requests[i])];
    if (g.empty()) order.push_back(deckGroup(requests[i]));
    g.push_back(i);
  }
  // A deck's length: the grid points of all its arcs. Longest first, so that the last deck to
  // finish is a short one; the engine's queue orders by it across batches too (DeckJob::priority).
  auto weight = [&](const std::string& k) {
    long w = 0;
    for (size_t i : groups[k]) w += static_cast<long>(gridPoints(requests[i]));
    return w;
  };
  std::stable_sort(order.begin(), order.end(), [&](const std::string& a, const std::string& b) { return weight(a) > weight(b); });
  // Each statics job goes to the first deck, in request order, of its cell and corner.
  std::map<std::string, size_t> host;  // group key -> statics job
  for (size_t n = 0; n < statics.size(); ++n) {
    auto at = std::find_if(requests.begin(), requests.end(), [&](const NldmRequest& r) {
      return r.arc.cell == statics[n].cell && r.corner.name() == statics[n].corner.name() && edgesFlag(r).empty();
    });
    if (at == requests.end())
      throw Error("nldm: no deck of " + statics[n].cell + " at " + statics[n].corner.name() + " for its pin capacitance");
    if (!host.emplace(deckGroup(*at), n).second)
      throw Error("nldm: pin capacitance of " + statics[n].cell + " at " + statics[n].corner.name() + " asked twice");
  }
  std::vector<DeckJob> decks;
  std::vector<std::optional<StaticsBlock>> blocks(order.size());
  for (size_t d = 0; d < order.size(); ++d) {
    const std::string& key = order[d];
    std::vector<NldmRequest> arcs;
    const NldmRequest& first = requests[groups[key].front()];
    std::string l = deckKind + " " + first.arc.cell + " " + first.corner.name();
    // When the deck holds more than one grid, each grid's arcs follow its size ("7x7:").
    bool mixed = std::any_of(groups[key].begin(), groups[key].end(), [&](size_t x) {
      return requests[x].slews != first.slews || requests[x].loads != first.loads || requests[x].paired != first.paired;
    });
    const NldmRequest* prev = nullptr;
    for (size_t i : groups[key]) {
      const NldmRequest& r = requests[i];
      arcs.push_back(r);
      if (mixed && (!prev || prev->slews != r.slews || prev->loads != r.loads || prev->paired != r.paired))
        l += " " + (r.paired ? std::to_string(r.slews.size()) + " paired"
                             : std::to_string(r.slews.size()) + "x" + std::to_string(r.loads.size())) + ":";
      prev = &r;
      l += " " + arcLabel(r.arc);
    }
    auto hs = host.find(key);
    if (hs != host.end()) {
      int arcPoints = 0;
      for (auto& r : arcs) arcPoints += static_cast<int>(gridPoints(r) + 1);
      blocks[d] = staticsBlock(netlist, h, statics[hs->second], arcPoints, true, arcInputSource, "cl");
      l += " + pin-cap+leakage";
    }
    decks.push_back(nldmDeck(kit, netlist, h, arcs, l, std::nullopt, blocks[d] ? &*blocks[d] : nullptr));
    decks.back().priority = weight(key);
  }
  auto deckResults = engine.runAll(decks, progressLabel + " NLDM decks");
  if (staticsOut) staticsOut->assign(statics.size(), {});
  for (size_t d = 0; d < order.size(); ++d) {
    auto hs = host.find(order[d]);
    if (hs == host.end()) continue;
    CellStatics cs = parseStatics(statics[hs->second], *blocks[d], deckResults[d].points, h);
    if (staticsOut) (*staticsOut)[hs->second] = std::move(cs);
  }
  // Each request's slice of its deck: its grid points, then its stop time.
  std::vector<DeckResult> results(requests.size());
  for (size_t d = 0; d < order.size(); ++d) {
    size_t base = 0;
    for (size_t i : groups[order[d]]) {
      size_t n = gridPoints(requests[i]) + 1;
      auto& all = deckResults[d].points;
      results[i].points.assign(all.begin() + static_cast<long>(base), all.begin() + static_cast<long>(base + n));
      base += n;
    }
  }

  for (size_t i = 0; i < requests.size(); ++i) {
    auto& r = requests[i];
    out[i].arc = r.arc;
    ArcEdges e = arcEdges(r.arc);
    StopTime st;
    if (!edgesFlag(r).empty()) {
      st.flag = edgesFlag(r);
    } else {
      DeckResult settled;
      settled.points = {results[i].points.back()};
      st = parseSettle(settled);
    }
    if (!st.halfWindowS) {
      for (auto* name : {&e.firstTables[0], &e.firstTables[1], &e.secondTables[0], &e.secondTables[1]})
        out[i].tables[*name] = emptyTable(r, st.flag);
      for (auto* name : {&e.firstTables[0], &e.secondTables[0]}) out[i].power[powerName(*name)] = emptyTable(r, st.flag);
      continue;
    }
    out[i].stopTimeSeconds = *st.halfWindowS;  // each edge's run
    double tol = kSettleFractionOfVdd * r.corner.vdd;
    for (auto* name : {&e.firstTables[0], &e.firstTables[1], &e.secondTables[0], &e.secondTables[1]})
      out[i].tables[*name] = emptyTable(r, "");
    for (auto* name : {&e.firstTables[0], &e.secondTables[0]}) out[i].power[powerName(*name)] = emptyTable(r, "");
    double td = *st.halfWindowS / 100;  // as arc_nldm.sp sets it
    const auto points = runPoints(r);
    for (size_t n = 0; n < points.size(); ++n) {
      const auto [a, b] = points[n];
      const PointResult& p = results[i].points.at(n);
      auto set = [&](const std::string& table, std::optional<double> v, const std::string& flag) {
        out[i].tables[table].values[a][b] = TablePoint{v, v ? "" : flag};
      };
      std::string flag = p.ok ? "" : p.reason;
      if (p.ok) {
        auto& v = p.values;
        if (std::fabs(v.at("y1") - v.at("vhi")) > tol || std::fabs(v.at("y2") - v.at("vlo")) > tol)
          flag = "output not within 1% of VDD of its DC level at the stop time";
        // A charge window that does not end after the edge's start: the settle crossing was not found.
        if (v.at("qt1") <= td || v.at("qt2") <= td) flag = "no end of the edge's charge (settle crossing not found)";
        if (r.receivers)
          for (bool first : {true, false}) {
            double m = r.loads[b] * h.capScale / r.receivers->unit(first == e.outRisesFirst);
            double got = v.at(first ? "rcv" : "rcv2");
            if (std::fabs(got / m - 1) > 1e-5)
              flag = "receiver load scaled to " + deckNumber(got) + ", not " + deckNumber(m);
          }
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

      // Each edge's run integrates from its input edge's start td to the end of its charge
      // (qt1, qt2); the output crosses its delay threshold at the input's threshold time plus
      // the delay.
      double v = r.corner.vdd, load = r.loads[b] * h.capScale;
      // From each edge's start to the input's threshold crossing.
      double riseIn = 0, fallIn = 0;
      if (r.edges) {
        riseIn = r.edges->crossing(a, true, h.inputThresholdPctRise / 100);
        fallIn = r.edges->crossing(a, false, 1 - h.inputThresholdPctFall / 100);
      } else {
        riseIn = fullSwingRamp(r.slews[a], h, true) * h.timeScale * h.inputThresholdPctRise / 100;
        fallIn = fullSwingRamp(r.slews[a], h, false) * h.timeScale * (1 - h.inputThresholdPctFall / 100);
      }
      EdgeWindow w1{v, p.values.at("q1"), td, td + riseIn + p.values.at("d1"), p.values.at("qt1"), p.values.at("ilo"),
                    p.values.at("ihi"), load};
      EdgeWindow w2{v, p.values.at("q2"), td, td + fallIn + p.values.at("d2"), p.values.at("qt2"), p.values.at("ihi"),
                    p.values.at("ilo"), load};
      // Library energy unit: capacitive load unit x 1 V^2 (pJ for pf).
      out[i].power[powerName(e.firstTables[0])].values[a][b] = TablePoint{internalEnergy(w1) / h.capScale, ""};
      out[i].power[powerName(e.secondTables[0])].values[a][b] = TablePoint{internalEnergy(w2) / h.capScale, ""};
    }
  }
  return out;
}

}  // namespace wudel
