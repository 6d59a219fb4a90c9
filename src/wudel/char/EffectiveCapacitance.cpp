#include "wudel/char/EffectiveCapacitance.h"

#include <cctype>
#include <cstdio>
#include <map>
#include <optional>

#include "wudel/char/InputVectors.h"
#include "wudel/char/StopTime.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"
#include "wudel/util/Text.h"

namespace wudel {

namespace {

const char* kDriver = "sky130_fd_sc_hd__inv_1";

// An instance line: supplies on vdd and ground, every signal port on the node `nodes` names.
std::string instance(const std::string& name, const Subckt& sc, const std::map<std::string, std::string>& nodes) {
  std::string line = name;
  for (auto& p : sc.ports) {
    if (p == "VPWR" || p == "VPB") line += " vdd";
    else if (p == "VGND" || p == "VNB") line += " 0";
    else {
      auto it = nodes.find(p);
      if (it == nodes.end()) throw Error("pin_cap_eff: no node for port " + p + " of " + sc.name);
      line += " " + it->second;
    }
  }
  return line + " " + sc.name + "\n";
}

// Names of the deck's vectors for input k and edge e (0: the pin rises, 1: it falls).
std::string sfx(size_t k, int e) { return std::to_string(k) + (e == 0 ? "r" : "f"); }

}  // namespace

DeckJob effectiveCapacitanceDeck(const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                                 const PinCapJob& job, const EffectiveCapSetup& setup) {
  if (setup.fanout < 1 || setup.loadInverters < 0 || setup.maxSteps < 1 || !(setup.relTolerance > 0))
    throw Error("pin_cap_eff: fanout >= 1, loadInverters >= 0, maxSteps >= 1 and relTolerance > 0 are needed");
  const Subckt& cell = netlist.cell(job.cell);
  const Subckt& inv = netlist.cell(kDriver);
  CellPins pins = cellPins(cell);
  const double vdd = job.corner.vdd;
  const double slewS = job.setup.slewNs * h.timeScale;
  // The driver's input rises (the pins fall) and falls (they rise): its full swing from the rising
  // edge's thresholds; the header's rise and fall thresholds are the same (20/80) on this kit.
  const double ramp = slewS / h.slewDerate / ((h.slewUpperPctRise - h.slewLowerPctRise) / 100.0);
  const std::string N = std::to_string(setup.fanout);

  std::string circuits, init, dcLow, dcHigh, checks, start, alters, step, report, none;
  std::vector<std::string> checked;  // nodes the window must settle
  for (size_t k = 0; k < pins.inputs.size(); ++k) {
    const std::string& pin = pins.inputs[k];
    const std::string K = std::to_string(k);
    const std::string p = "p" + K, pd = "pd" + K, lr = "lr" + K, lf = "lf" + K;
    auto sideIt = job.sides.find(pin);
    std::map<std::string, bool> side = sideIt == job.sides.end() ? std::map<std::string, bool>{} : sideIt->second;
    circuits += "* pin " + pin + ": real receivers on " + p + ", other inputs";
    for (auto& other : pins.inputs)
      if (other != pin) circuits += " " + other + "=" + ((side.count(other) && side.at(other)) ? "1" : "0");
    circuits += "\n" + instance("xd" + K, inv, {{"A", "drv"}, {"Y", pd}});
    circuits += "vq" + K + " " + pd + " " + p + " 0\n";
    for (int j = 0; j < setup.fanout; ++j) {
      const std::string J = std::to_string(j);
      std::map<std::string, std::string> nodes;
      for (auto& other : pins.inputs)
        nodes[other] = other == pin ? p : ((side.count(other) && side.at(other)) ? "vdd" : "0");
      for (auto& out : pins.outputs) nodes[out] = "o" + K + "_" + J + "_" + lower(out);
      circuits += instance("xr" + K + "_" + J, cell, nodes);
      for (auto& out : pins.outputs)
        for (int m = 0; m < setup.loadInverters; ++m)
          circuits += instance("xl" + K + "_" + J + "_" + lower(out) + "_" + std::to_string(m), inv,
                               {{"A", nodes[out]}, {"Y", "z" + K + "_" + J + "_" + lower(out) + "_" + std::to_string(m)}});
      if (j == 0)
        for (auto& out : pins.outputs) checked.push_back(nodes[out]);
    }
    circuits += instance("xdr" + K, inv, {{"A", "drv"}, {"Y", lr}});
    circuits += "cr" + K + " " + lr + " 0 " + deckNumber(setup.fanout * setup.startCapF) + "\n";
    circuits += instance("xdf" + K, inv, {{"A", "drv"}, {"Y", lf}});
    circuits += "cf" + K + " " + lf + " 0 " + deckNumber(setup.fanout * setup.startCapF) + "\n";
    checked.insert(checked.end(), {p, lr, lf});

    for (int e = 0; e < 2; ++e) {
      const std::string s = sfx(k, e);
      const bool rising = e == 0;  // the pin's edge; the driver's input moves the other way
      const std::string lumped = rising ? lr : lf, cap = rising ? "cr" + K : "cf" + K;
      const int point = static_cast<int>(2 * k) + e;
      for (auto* v : {"c_", "cp_", "dp_", "d_", "dr_", "s_", "sl_", "ok_", "bad_", "n_", "st_", "cap_"})
        init += "let " + std::string(v) + s + " = 0\n";
      init += "let c_" + s + " = " + deckNumber(setup.fanout * setup.startCapF) + "\n";
      // Thresholds in volts: the driver's input and the pin, as the header defines delay and slew.
      const double vin = vdd * (rising ? h.inputThresholdPctFall : h.inputThresholdPctRise) / 100;
      const double vout = vdd * (rising ? h.outputThresholdPctRise : h.outputThresholdPctFall) / 100;
      const double lo = vdd * (rising ? h.slewLowerPctRise : h.slewLowerPctFall) / 100;
      const double hi = vdd * (rising ? h.slewUpperPctRise : h.slewUpperPctFall) / 100;
      const std::string dir = rising ? "rise" : "fall", inDir = rising ? "fall" : "rise";
      const std::string win = rising ? " td=$&th" : "";
      auto delayMeas = [&](const std::string& node) {
        return "meas tran m trig v(drv) val=" + deckNumber(vin) + " " + inDir + "=1" + win + " targ v(" + node +
               ") val=" + deckNumber(vout) + " " + dir + "=1" + win + "\n";
      };
      auto slewMeas = [&](const std::string& node) {
        const std::string a = deckNumber(rising ? lo : hi), b = deckNumber(rising ? hi : lo);
        return "meas tran m trig v(" + node + ") val=" + a + " " + dir + "=1" + win + " targ v(" + node + ") val=" + b +
               " " + dir + "=1" + win + "\n";
      };
      // Start value and fine step from the settled (coarse) run.
      start += "* pin " + pin + " " + dir + "\n";
      start += "  let m = -1e30\n  meas tran m when v(" + p + ")=$&vhalf " + dir + "=1" + win + "\n";
      start += "  if m > 0\n    let tq = m\n    let m = -1e30\n    meas tran m integ i(vq" + K + ") from=" +
               (rising ? "$&th" : "$&td") + " to=$&tq\n    if m > -1e29\n      if abs(m) > 0\n        let c_" + s +
               " = abs(m)/vhalf\n      end\n    end\n  end\n";
      start += "  let m = -1e30\n  " + slewMeas(p) + "  if m > 0\n    if m < fine\n      let fine = m\n    end\n  end\n";
      alters += "    alter " + cap + " c_" + s + "\n";
      // One search step of this capacitor.
      std::string b;
      b += "    if ok_" + s + " = 0\n    if bad_" + s + " = 0\n";
      b += "      let m = -1e30\n      " + delayMeas(p) + "      let dr_" + s + " = m\n";
      b += "      let m = -1e30\n      " + delayMeas(lumped) + "      let d_" + s + " = m\n";
      b += "      let m = -1e30\n      " + slewMeas(p) + "      let s_" + s + " = m*" + deckNumber(h.slewDerate) + "\n";
      b += "      let m = -1e30\n      " + slewMeas(lumped) + "      let sl_" + s + " = m*" + deckNumber(h.slewDerate) + "\n";
      b += "      if dr_" + s + " < -1e29\n        let bad_" + s + " = 1\n      end\n";
      b += "      if d_" + s + " < -1e29\n        let bad_" + s + " = 1\n      end\n";
      b += "      if s_" + s + " < 0\n        let bad_" + s + " = 1\n      end\n";
      b += "      if sl_" + s + " < 0\n        let bad_" + s + " = 1\n      end\n";
      b += "      if bad_" + s + " = 0\n";
      b += "        if abs(d_" + s + " - dr_" + s + ") <= reltol*abs(dr_" + s + ")\n";
      b += "          let ok_" + s + " = 1\n          let st_" + s + " = step\n";
      b += "        else\n";
      b += "          let cn = c_" + s + "*dr_" + s + "/d_" + s + "\n";
      b += "          if n_" + s + " > 0\n            if abs(c_" + s + " - cp_" + s + ") > 0\n";
      b += "              let slope = (d_" + s + " - dp_" + s + ")/(c_" + s + " - cp_" + s + ")\n";
      b += "              if slope > 0\n                let cn = c_" + s + " - (d_" + s + " - dr_" + s + ")/slope\n              end\n";
      b += "            end\n          end\n";
      b += "          if cn < c_" + s + "/4\n            let cn = c_" + s + "/4\n          end\n";
      b += "          if cn > 4*c_" + s + "\n            let cn = 4*c_" + s + "\n          end\n";
      b += "          let cp_" + s + " = c_" + s + "\n          let dp_" + s + " = d_" + s + "\n";
      b += "          let c_" + s + " = cn\n          let n_" + s + " = n_" + s + " + 1\n          let busy = 1\n";
      b += "        end\n      end\n    end\n    end\n";
      step += b;
      const std::string P = std::to_string(point), what = "pin " + pin + " " + dir;
      report += "if ok_" + s + " = 1\n  let cap_" + s + " = c_" + s + "/" + N + "\n";
      report += "  echo \"@@ " + P + " cap $&cap_" + s + "\"\n  echo \"@@ " + P + " delay $&dr_" + s + "\"\n";
      report += "  echo \"@@ " + P + " slew $&s_" + s + "\"\n  echo \"@@ " + P + " lumped_slew $&sl_" + s + "\"\n";
      report += "  echo \"@@ " + P + " steps $&st_" + s + "\"\nelse\n";
      report += "  if bad_" + s + " = 1\n    echo \"Error: " + what +
                ": a delay or slew was not measured (an edge left the window) at $&c_" + s + " F lumped\"\n";
      report += "  else\n    echo \"Error: " + what + ": lumped delay $&d_" + s + " s not within " + deckNumber(setup.relTolerance) +
                " of the real $&dr_" + s + " s after " + std::to_string(setup.maxSteps) + " steps (max_steps) at $&c_" + s +
                " F\"\n  end\n  echo \"@@ " + P + " cap\"\nend\n";
      none += "  echo \"Error: " + what + ": the receiving nodes did not settle within " +
              std::to_string(kSettleMaxDoublings) + " doublings (max_doublings)\"\n  echo \"@@ " + P + " cap\"\n";
    }
  }
  init += "let tq = 0\n";
  for (auto& n : checked) {
    init += "let lo_" + n + " = 0\nlet hi_" + n + " = 0\n";
    dcLow += "let lo_" + n + " = v(" + n + ")\n";
    dcHigh += "let hi_" + n + " = v(" + n + ")\n";
    checks += "  let m = -1e30\n  meas tran m find v(" + n + ") at=$&th\n  if abs(m - hi_" + n +
              ") > tol\n    let settled = 0\n  end\n";
    checks += "  let m = -1e30\n  meas tran m find v(" + n + ") at=$&tend\n  if abs(m - lo_" + n +
              ") > tol\n    let settled = 0\n  end\n";
  }

  DeckJob j;
  j.label = "pin-cap-eff " + job.cell + " " + job.corner.name();
  j.deck = DeckTemplate::load("pin_cap_eff.sp");
  j.mergeParallelFingers = true;
  j.vars = {{"CELL", job.cell},
            {"COMBINED_LIB", kit.combinedLib()},
            {"PROCESS", job.corner.process},
            {"CELL_NETLIST", kit.cellNetlist()},
            {"TEMP", deckNumber(job.corner.tempC)},
            {"VDD", deckNumber(vdd)},
            {"FANOUT", N},
            {"LOAD_INVERTERS", std::to_string(setup.loadInverters)},
            {"DRIVER_SLEW", deckNumber(slewS)},
            {"RAMP", deckNumber(ramp)},
            // The window starts at four ramps: a receiving node far slower than the driver's input
            // takes a few doublings more, never a wrong value.
            {"T0", deckNumber(4 * ramp)},
            {"MAX_DOUBLINGS", std::to_string(kSettleMaxDoublings)},
            {"SETTLE_TOL", deckNumber(kSettleSearchFractionOfVdd * vdd)},
            {"REL_TOL", deckNumber(setup.relTolerance)},
            {"MAX_STEPS", std::to_string(setup.maxSteps)},
            {"CIRCUITS", circuits},
            {"INIT", init},
            {"DC_LOW", dcLow},
            {"DC_HIGH", dcHigh},
            {"SETTLE_CHECKS", checks},
            {"START", start},
            {"ALTERS", alters},
            {"STEP", step},
            {"REPORT", report},
            {"REPORT_NONE", none}};
  j.points = static_cast<int>(2 * pins.inputs.size());
  j.measures = {"cap", "delay", "slew", "lumped_slew", "steps"};
  // A few seconds each: beside the NLDM decks (char) they only fill the slots those leave free.
  j.filler = true;
  return j;
}

std::vector<std::vector<EffectivePinCap>> measureEffectiveCapacitance(Engine& engine, const Kit& kit,
                                                                      const CellNetlist& netlist,
                                                                      const LibertyHeader& header,
                                                                      const std::vector<PinCapJob>& jobs,
                                                                      const EffectiveCapSetup& setup) {
  std::vector<DeckJob> decks;
  for (auto& j : jobs) decks.push_back(effectiveCapacitanceDeck(kit, netlist, header, j, setup));
  auto results = engine.runAll(decks, "pin capacitance (delay-equivalent)");
  std::vector<std::vector<EffectivePinCap>> out;
  for (size_t n = 0; n < jobs.size(); ++n) {
    CellPins pins = cellPins(netlist.cell(jobs[n].cell));
    std::vector<EffectivePinCap> caps;
    for (size_t k = 0; k < pins.inputs.size(); ++k) {
      EffectivePinCap c;
      c.cap.pin = pins.inputs[k];
      for (int e = 0; e < 2; ++e) {
        const PointResult& p = results[n].points.at(2 * k + static_cast<size_t>(e));
        if (!p.ok) {
          c.cap.flag += std::string(c.cap.flag.empty() ? "" : "; ") + (e == 0 ? "rise: " : "fall: ") + p.reason;
          continue;
        }
        (e == 0 ? c.cap.rise : c.cap.fall) = p.values.at("cap") / header.capScale;
        c.delayNs[e] = p.values.at("delay") / header.timeScale;
        c.slewNs[e] = p.values.at("slew") / header.timeScale;
        c.lumpedSlewNs[e] = p.values.at("lumped_slew") / header.timeScale;
        c.steps[e] = static_cast<int>(p.values.at("steps"));
      }
      caps.push_back(c);
    }
    out.push_back(std::move(caps));
  }
  return out;
}

void applyEffectiveCapacitance(std::vector<PinCapacitance>& caps, const std::vector<EffectivePinCap>& eff) {
  for (auto& e : eff) {
    PinCapacitance* c = nullptr;
    for (auto& x : caps)
      if (x.pin == e.cap.pin) c = &x;
    if (!c) {
      caps.push_back(e.cap);
      continue;
    }
    c->rise = e.cap.rise;
    c->fall = e.cap.fall;
    c->flag = e.cap.flag.empty() ? "" : "delay-equivalent capacitance: " + e.cap.flag;
  }
}

std::string pinCapacitanceCsvHeader() {
  return "corner,cell,pin,edge,charge_pf,effective_pf,effective_over_charge,driver_slew_ns,pin_slew_ns,"
         "lumped_slew_ns,driver_delay_ns,steps,flag\n";
}

std::string pinCapacitanceCsvRows(const std::string& cell, const std::string& corner, double driverSlewNs,
                                  const std::vector<PinCapacitance>& charge, const std::vector<EffectivePinCap>& eff) {
  auto num = [](double v) {
    char b[64];
    std::snprintf(b, sizeof b, "%.6g", v);
    return std::string(b);
  };
  std::string out;
  for (auto& e : eff) {
    const PinCapacitance* q = nullptr;
    for (auto& x : charge)
      if (x.pin == e.cap.pin) q = &x;
    for (int k = 0; k < 2; ++k) {
      const std::optional<double>& ev = k == 0 ? e.cap.rise : e.cap.fall;
      const std::optional<double>* qv = q ? &(k == 0 ? q->rise : q->fall) : nullptr;
      const bool hasQ = qv && qv->has_value(), hasE = ev.has_value();
      std::string flag = e.cap.flag;
      if (q && !q->flag.empty()) flag += (flag.empty() ? "" : "; ") + ("charge: " + q->flag);
      for (auto& c : flag)
        if (c == ',' || c == '\n') c = ';';
      out += corner + "," + cell + "," + e.cap.pin + "," + (k == 0 ? "rise" : "fall") + "," + (hasQ ? num(**qv) : "") +
             "," + (hasE ? num(*ev) : "") + "," + (hasQ && hasE && **qv > 0 ? num(*ev / **qv) : "") + "," +
             num(driverSlewNs) + "," + (hasE ? num(e.slewNs[k]) : "") + "," + (hasE ? num(e.lumpedSlewNs[k]) : "") + "," +
             (hasE ? num(e.delayNs[k]) : "") + "," + (hasE ? std::to_string(e.steps[k]) : "") + "," + flag + "\n";
    }
  }
  return out;
}

}  // namespace wudel
