#include "wudel/verify/PreDriver.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>

#include "wudel/char/SlewRamp.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/mult/MultPathCheck.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/Text.h"

namespace wudel {

namespace {

std::string num(double v) { return deckNumber(v); }

// a's 20-80 % time within this share of the target: the measured slew is what OpenSTA is given,
// so the search only has to land near the path gate's slew, not on it.
constexpr double kPreDriverSlewTolerance = 0.01;
// Transients per edge of the search: the fastest ramp, growth x4 to a bracket, regula falsi.
constexpr int kPreDriverMaxSteps = 16;
constexpr int kPreDriverMaxDoublings = 12;
// The fastest ramp tried, as a share of the target slew's own full-swing ramp: the pre-driver's
// edge is then set by its two stages, not by the ramp.
constexpr double kFastRampShare = 0.02;

std::string flatten(std::string s) {
  for (auto& ch : s)
    if (ch == '\n' || ch == '\r') ch = ' ';
  return s;
}

}  // namespace

std::string PreDriver::name() const { return shortCellName(stage.cell) + "_fo" + std::to_string(fanout); }

PreDriver ownPreDriver(const PathGateCase& pc) {
  if (pc.path.stages.empty()) throw Error("path " + pc.path.name + " has no stages");
  return {pc.path.stages.front(), pc.fanout};
}

const std::vector<int>& preDriverFamilyFanouts() {
  static const std::vector<int> f = {1, 8};
  return f;
}

GateNetlist preDriverNetlist(const PreDriver& d) {
  if (d.fanout < 1) throw Error("pre-driver " + d.name() + ": fanout must be at least 1");
  GateNetlist n;
  n.module = "predriver_" + d.name();
  n.inputs = {"in"};
  n.outputs = {"a"};
  auto stage = [&](const std::string& name, const std::string& in, const std::string& out) {
    GateInstance g{d.stage.cell, name, {{d.stage.input, in}, {d.stage.output, out}}};
    for (auto& [pin, v] : d.stage.held) g.pins[pin] = v ? "tie1" : "tie0";
    n.instances.push_back(g);
  };
  stage("p1", "in", "p1");
  for (int j = 1; j < d.fanout; ++j) stage("lp1_" + std::to_string(j), "p1", "mp1_" + std::to_string(j));
  stage("p2", "p1", "a");
  for (int j = 1; j < d.fanout; ++j) stage("la_" + std::to_string(j), "a", "ma_" + std::to_string(j));
  return n;
}

std::vector<PathGateResult> timePreDriverPathGates(Engine& engine, const Kit& kit, const CellNetlist& cells,
                                                   const LibertyHeader& h, const std::vector<PreDriverRun>& runs,
                                                   const std::string& workDir) {
  makeDirs(workDir);
  auto deck = DeckTemplate::load("path_predriver.sp");
  std::vector<PathGateResult> out;
  std::vector<DeckJob> jobs;
  std::vector<std::string> verilog;
  for (auto& run : runs) {
    auto& L = run.library;
    auto& pc = run.pathCase;
    // The path's netlist is the one the declared-edge gate wrote (the same description).
    auto net = pathNetlist(pc.path, pc.fanout);
    verilog.push_back(workDir + "/" + net.module + ".v");
    writeFileAtomic(verilog.back(), pathVerilog(net));
    const double v = L.corner.vdd;
    const double target = L.slewNs * h.timeScale * h.slewDerate;
    const double rampStart = fullSwingRamp(L.slewNs, h, true) * h.timeScale;
    bool inv = pc.path.inverts();
    double voRise = v * h.outputThresholdPctRise / 100, voFall = v * h.outputThresholdPctFall / 100;
    DeckJob j;
    j.label = "paths predriver " + L.corner.name() + " " + net.module + " " + run.driver.name();
    j.deck = deck;
    j.vars = {{"COMBINED_LIB", kit.combinedLib()}, {"PROCESS", L.corner.process}, {"CELL_NETLIST", kit.cellNetlist()},
              {"TEMP", num(L.corner.tempC)}, {"VDD", num(v)}, {"HALF_GUESS", num(run.halfGuessS)},
              {"TARGET", num(target)}, {"SLEW_TOL", num(kPreDriverSlewTolerance)},
              {"RAMP_FAST", num(kFastRampShare * rampStart)}, {"RAMP_START", num(rampStart)},
              {"MAX_STEPS", std::to_string(kPreDriverMaxSteps)}, {"MAX_DOUBLINGS", std::to_string(kPreDriverMaxDoublings)},
              {"PREDRIVER", multInstances(preDriverNetlist(run.driver), cells)},
              {"INSTANCES", multInstances(net, cells)}, {"LOAD", num(pc.path.outputLoadPf * h.capScale)},
              {"OUT_AFTER_RISE", inv ? "fall" : "rise"}, {"OUT_AFTER_FALL", inv ? "rise" : "fall"},
              {"VOUT_AFTER_RISE", num(inv ? voFall : voRise)}, {"VOUT_AFTER_FALL", num(inv ? voRise : voFall)},
              {"VIN_RISE", num(v * h.inputThresholdPctRise / 100)}, {"VIN_FALL", num(v * h.inputThresholdPctFall / 100)},
              {"SLEW_LO_RISE", num(v * h.slewLowerPctRise / 100)}, {"SLEW_HI_RISE", num(v * h.slewUpperPctRise / 100)},
              {"SLEW_LO_FALL", num(v * h.slewLowerPctFall / 100)}, {"SLEW_HI_FALL", num(v * h.slewUpperPctFall / 100)}};
    j.points = 1;
    j.measures = {"tpd_in_rise", "tpd_in_fall", "slew_y_rise", "slew_y_fall", "slew_a_rise", "slew_a_fall",
                  "reached_rise", "reached_fall"};
    jobs.push_back(std::move(j));
  }
  auto results = engine.runAll(jobs, "path gates, pre-drivers");
  for (size_t k = 0; k < runs.size(); ++k) {
    auto& run = runs[k];
    auto& L = run.library;
    auto& pc = run.pathCase;
    auto& p = results[k].points.at(0);
    PathGateResult base;
    base.corner = L.corner;
    base.libertyPath = L.libertyPath;
    base.path = pc.path.name;
    base.fanout = pc.fanout;
    base.driver = run.driver.name();
    base.targetSlewNs = L.slewNs;
    base.slewNs = L.slewNs;
    double slewA[2] = {0, 0};
    if (!p.ok) {
      base.flag = flatten(p.reason);
    } else {
      for (int e = 0; e < 2; ++e) slewA[e] = p.values.at(e == 0 ? "slew_a_rise" : "slew_a_fall") / h.timeScale / h.slewDerate;
    }
    StaPathNetTiming sta;
    if (base.flag.empty()) {
      try {
        auto net = pathNetlist(pc.path, pc.fanout);
        sta = staPathNet(L.libertyPath, verilog[k], net.module, slewA[0], slewA[1], pc.path.outputLoadPf,
                         workDir + "/sta", spec().sta.pathDelay);
      } catch (const Error& e) {
        base.staFailed = true;
        base.flag = flatten(e.what());
      }
    }
    for (int e = 0; e < 2; ++e) {
      PathGateResult r = base;
      r.edge = e == 0 ? "rise" : "fall";
      if (!base.flag.empty()) {
        out.push_back(r);
        continue;
      }
      r.slewNs = slewA[e];
      r.reached = p.values.at(e == 0 ? "reached_rise" : "reached_fall") > 0.5;
      r.staNs = e == 0 ? sta.riseNs : sta.fallNs;
      r.staSlewNs = e == 0 ? sta.riseSlewNs : sta.fallSlewNs;
      r.spiceNs = p.values.at(e == 0 ? "tpd_in_rise" : "tpd_in_fall") / h.timeScale;
      bool yRises = (e == 0) != pc.path.inverts();
      r.spiceSlewNs = p.values.at(yRises ? "slew_y_rise" : "slew_y_fall") / h.timeScale / h.slewDerate;
      r.measured = true;
      out.push_back(r);
    }
  }
  return out;
}

SummaryRow preDriverGateRow(const std::vector<PathGateResult>& edges) { return pathGateRow("paths_predriver", edges); }

}  // namespace wudel
