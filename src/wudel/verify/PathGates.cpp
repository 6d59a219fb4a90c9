#include "wudel/verify/PathGates.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <memory>
#include <set>
#include <sstream>

#include "wudel/char/SlewRamp.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/mult/MultPathCheck.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/ToolChecks.h"
#include "wudel/verify/ToolProcess.h"
#include "wudel/verify/GateRows.h"
#include "wudel/verify/WirePath.h"
#include "wudel/config/Spec.h"
#include "wudel/util/Text.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

std::string num(double v) { return deckNumber(v); }

const std::string kPrefix = "sky130_fd_sc_hd__";
const std::string kFanoutCell = kPrefix + "inv_1";

// Time at which an edge has completed `fraction` of its swing (linear between its points).
double crossing(const std::vector<std::pair<double, double>>& e, double fraction) {
  for (size_t i = 1; i < e.size(); ++i)
    if (e[i].second >= fraction) {
      auto [t0, f0] = e[i - 1];
      auto [t1, f1] = e[i];
      return f1 == f0 ? t1 : t0 + (fraction - f0) * (t1 - t0) / (f1 - f0);
    }
  return e.back().first;
}

void checkOne(const std::vector<std::pair<double, double>>& e, const char* which) {
  std::string w = std::string("input edge (") + which + "): ";
  if (e.size() < 2) throw Error(w + "needs at least two points, has " + std::to_string(e.size()));
  if (e.front().first != 0) throw Error(w + "first point must be at time 0, is at " + num(e.front().first) + " s");
  if (e.front().second != 0) throw Error(w + "must start at fraction 0, starts at " + num(e.front().second));
  if (e.back().second != 1) throw Error(w + "must end at fraction 1, ends at " + num(e.back().second));
  for (size_t i = 0; i < e.size(); ++i) {
    auto [t, f] = e[i];
    if (!std::isfinite(t) || !std::isfinite(f) || f < 0 || f > 1)
      throw Error(w + "point " + std::to_string(i) + " (" + num(t) + " s, " + num(f) + ") is outside time >= 0, 0 <= fraction <= 1");
    // PWL breakpoints must advance: equal times would make ngspice refuse the source.
    if (i > 0 && !(t > e[i - 1].first))
      throw Error(w + "time of point " + std::to_string(i) + " (" + num(t) + " s) does not increase");
    if (i > 0 && f < e[i - 1].second)
      throw Error(w + "fraction falls at point " + std::to_string(i) + " (" + num(f) + ")");
  }
}

// Which cells of `cells` the library holds, parsed once per library.
std::set<std::string> libraryCells(const std::string& libPath) {
  auto lib = parseLibertyFile(libPath);
  std::set<std::string> out;
  for (auto* c : lib->children("cell"))
    if (!c->args.empty()) out.insert(c->args[0]);
  return out;
}

// The wire capacitors of a path's nets as ngspice lines (F).
std::string wireCapacitors(const std::vector<std::pair<std::string, double>>& wires, const LibertyHeader& h) {
  std::string out;
  for (auto& [net, c] : wires) out += "\nCW_" + net + " " + net + " 0 " + num(c * h.capScale);
  return out;
}

std::string flatten(std::string s) {
  for (auto& ch : s)
    if (ch == '\n' || ch == '\r') ch = ' ';
  return s;
}

}  // namespace

bool PathDescription::inverts() const {
  bool inv = false;
  for (auto& s : stages) inv ^= s.inverts;
  return inv;
}

std::vector<std::string> PathDescription::cells() const {
  std::vector<std::string> out;
  auto add = [&](const std::string& c) {
    if (std::find(out.begin(), out.end(), c) == out.end()) out.push_back(c);
  };
  for (auto& s : stages) add(s.cell);
  add(kFanoutCell);
  return out;
}

PathDescription chainPath() {
  PathDescription p;
  p.name = "chain";
  p.stages = {{kPrefix + "inv_1", "A", "Y", {}, true},
              {kPrefix + "nand3_2", "A", "Y", {{"B", true}, {"C", true}}, true},
              {kPrefix + "nor4_1", "A", "Y", {{"B", false}, {"C", false}, {"D", false}}, true},
              {kPrefix + "buf_8", "A", "X", {}, false}};
  p.outputLoadPf = spec().sta.chainOutputLoadPf;
  return p;
}

PathDescription inv5Path() {
  PathDescription p;
  p.name = "inv5";
  for (int i = 0; i < 5; ++i) p.stages.push_back({kFanoutCell, "A", "Y", {}, true});
  p.outputDrivesFanout = true;
  return p;
}

const std::vector<int>& pathGateFanouts() {
  static const std::vector<int> f = {1, 2, 4};
  return f;
}

GateNetlist pathNetlist(const PathDescription& p, int fanout) {
  if (p.stages.empty()) throw Error("path " + p.name + " has no stages");
  if (fanout < 1) throw Error("path " + p.name + ": fanout must be at least 1, is " + std::to_string(fanout));
  GateNetlist n;
  n.module = p.name + "_fo" + std::to_string(fanout);
  bool high = false, low = false;
  for (auto& s : p.stages)
    for (auto& [pin, v] : s.held) (v ? high : low) = true;
  n.inputs.push_back("a");
  if (high) n.inputs.push_back("tie1");
  if (low) n.inputs.push_back("tie0");
  n.outputs.push_back("y");
  auto loads = [&](const std::string& node, const std::string& tag, int count) {
    for (int j = 1; j <= count; ++j)
      n.instances.push_back({kFanoutCell, "l" + tag + "_" + std::to_string(j),
                             {{"A", node}, {"Y", "m" + tag + "_" + std::to_string(j)}}});
  };
  std::string in = "a";
  for (size_t k = 0; k < p.stages.size(); ++k) {
    auto& s = p.stages[k];
    bool last = k + 1 == p.stages.size();
    std::string tag = std::to_string(k + 1);
    std::string out = last ? "y" : "n" + tag;
    GateInstance g{s.cell, "u" + tag, {{s.input, in}, {s.output, out}}};
    for (auto& [pin, v] : s.held) g.pins[pin] = v ? "tie1" : "tie0";
    n.instances.push_back(g);
    // The next stage is one of the node's F receivers; the extra inv_1 follow their driver so that
    // a reader finds a node's whole load together.
    if (!last) loads(out, tag, fanout - 1);
    else if (p.outputDrivesFanout) loads(out, "y", fanout);
    in = out;
  }
  return n;
}

std::string pathVerilog(const GateNetlist& n) {
  auto plain = [&](const std::string& s) {
    bool ok = !s.empty() && (std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_');
    for (char c : s) ok = ok && (std::isalnum(static_cast<unsigned char>(c)) || c == '_');
    if (!ok) throw Error("path netlist " + n.module + ": name " + s + " needs escaping in Verilog");
    return s;
  };
  std::set<std::string> ports(n.inputs.begin(), n.inputs.end());
  ports.insert(n.outputs.begin(), n.outputs.end());
  std::vector<std::string> wires;
  for (auto& g : n.instances)
    for (auto& [pin, net] : g.pins)
      if (!ports.count(net) && std::find(wires.begin(), wires.end(), net) == wires.end()) wires.push_back(net);
  std::ostringstream v;
  v << "// Written by wudel verify (src/wudel/verify/PathGates.cpp) from the same description as its\n"
    << "// ngspice twin (templates/path_net.sp); sta/path_net.tcl times it alone.\n";
  v << "module " << plain(n.module) << " (";
  bool first = true;
  for (auto& p : n.inputs) v << (first ? "" : ", ") << plain(p), first = false;
  for (auto& p : n.outputs) v << ", " << plain(p);
  v << ");\n";
  for (auto& p : n.inputs) v << "  input " << p << ";\n";
  for (auto& p : n.outputs) v << "  output " << p << ";\n";
  for (auto& w : wires) v << "  wire " << plain(w) << ";\n";
  for (auto& g : n.instances) {
    v << "  " << plain(g.cell) << " " << plain(g.name) << " (";
    bool f = true;
    for (auto& [pin, net] : g.pins) v << (f ? "" : ", ") << "." << plain(pin) << "(" << plain(net) << ")", f = false;
    v << ");\n";
  }
  v << "endmodule\n";
  return v.str();
}

double pathGateInputSlew(const std::vector<double>& index1) { return betweenIndexPoints(index1); }

InputEdge InputEdge::ramp(double slewNs, const LibertyHeader& h) {
  InputEdge e;
  e.rise = {{0.0, 0.0}, {fullSwingRamp(slewNs, h, true) * h.timeScale, 1.0}};
  e.fall = {{0.0, 0.0}, {fullSwingRamp(slewNs, h, false) * h.timeScale, 1.0}};
  return e;
}

void checkInputEdge(const InputEdge& e) {
  checkOne(e.rise, "rise");
  checkOne(e.fall, "fall");
}

double edgeSlewSeconds(const std::vector<std::pair<double, double>>& e, const LibertyHeader& h, bool rising) {
  // A falling edge's fraction completed is measured from VDD down, so its upper threshold is
  // reached at fraction 1 - upper.
  double lo = (rising ? h.slewLowerPctRise : 100 - h.slewUpperPctFall) / 100;
  double hi = (rising ? h.slewUpperPctRise : 100 - h.slewLowerPctFall) / 100;
  return crossing(e, hi) - crossing(e, lo);
}

StaPathNetTiming staPathNet(const std::string& lib, const std::string& netlistPath, const std::string& top,
                            double slewNs, double loadPf, const std::string& workDir, const std::string& pathDelay,
                            const std::vector<std::pair<std::string, double>>& netLoadsPf) {
  return staPathNet(lib, netlistPath, top, slewNs, slewNs, loadPf, workDir, pathDelay, netLoadsPf);
}

StaPathNetTiming staPathNet(const std::string& lib, const std::string& netlistPath, const std::string& top,
                            double slewRiseNs, double slewFallNs, double loadPf, const std::string& workDir,
                            const std::string& pathDelay, const std::vector<std::pair<std::string, double>>& netLoadsPf) {
  makeDirs(workDir);
  std::string netLoads;
  for (auto& [net, c] : netLoadsPf) netLoads += (netLoads.empty() ? "" : " ") + net + " " + num(c);
  auto r = runTool({"sta", "-no_init", "-no_splash", "-exit", toolScriptPath("sta/path_net.tcl")}, workDir,
                   {{"WUDEL_LIB", fs::absolute(lib).string()}, {"WUDEL_NETLIST", fs::absolute(netlistPath).string()},
                    {"WUDEL_TOP", top}, {"WUDEL_SLEW_RISE", num(slewRiseNs)}, {"WUDEL_SLEW_FALL", num(slewFallNs)},
                    {"WUDEL_LOAD", num(loadPf)},
                    {"WUDEL_PATH_DELAY", pathDelay}, {"WUDEL_NET_LOADS", netLoads}, {"TMPDIR", "/tmp"}});
  StaPathNetTiming t;
  bool rise = false, fall = false;
  std::istringstream in(r.output);
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("@@ ", 0) != 0) continue;
    std::istringstream ls(line.substr(3));
    std::string edge;
    double a = NAN, s = NAN;
    if (!(ls >> edge >> a >> s)) continue;
    if (edge == "rise") t.riseNs = a, t.riseSlewNs = s, rise = true;
    if (edge == "fall") t.fallNs = a, t.fallSlewNs = s, fall = true;
  }
  if (!rise || !fall || r.exitCode != 0)
    throw Error("OpenSTA timed no " + top + " arrival with " + lib + ": " + flatten(r.output).substr(0, 300));
  if (auto p = pathTypeProblem(r.output); !p.empty()) throw Error(top + " with " + lib + ": " + p);
  return t;
}

DeckJob pathNetJob(const Kit& kit, const LibertyHeader& h, const Corner& corner, const InputEdge& edge,
                   const std::string& instances, double outputLoadPf, bool inv, double staMaxNs, const std::string& label) {
  static const DeckTemplate deck = DeckTemplate::load("path_net.sp");
  const double v = corner.vdd;
  // Rising edge from t=0; falling edge shifted by the deck's HALF (wshift), values in volts.
  std::string waveBase, waveShift;
  for (auto& [t, f] : edge.rise) waveBase += num(t) + " " + num(f * v) + " ", waveShift += "0 0 ";
  for (auto& [t, f] : edge.fall) waveBase += num(t) + " " + num((1 - f) * v) + " ", waveShift += "1 0 ";
  double edgeEnd = std::max(edge.rise.back().first, edge.fall.back().first);
  double inputFine = std::min(edgeSlewSeconds(edge.rise, h, true), edgeSlewSeconds(edge.fall, h, false));
  // Four STA delays settle most paths on the first try; twice the edge keeps the first settling
  // probe (0.9 HALF) after the rising edge has ended, whatever the delay.
  double guess = staMaxNs * h.timeScale * 4 + 2 * edgeEnd;
  double voRise = v * h.outputThresholdPctRise / 100, voFall = v * h.outputThresholdPctFall / 100;
  DeckJob j;
  j.label = label;
  j.deck = deck;
  j.vars = {{"COMBINED_LIB", kit.combinedLib()}, {"PROCESS", corner.process}, {"CELL_NETLIST", kit.cellNetlist()},
        {"TEMP", num(corner.tempC)}, {"VDD", num(v)}, {"HALF_GUESS", num(guess)},
        {"WAVE_BASE", waveBase}, {"WAVE_SHIFT", waveShift}, {"INPUT_FINE", num(inputFine)},
        {"INSTANCES", instances}, {"LOAD", num(outputLoadPf * h.capScale)},
        {"OUT_AFTER_RISE", inv ? "fall" : "rise"}, {"OUT_AFTER_FALL", inv ? "rise" : "fall"},
        {"VOUT_AFTER_RISE", num(inv ? voFall : voRise)}, {"VOUT_AFTER_FALL", num(inv ? voRise : voFall)},
        {"VIN_RISE", num(v * h.inputThresholdPctRise / 100)}, {"VIN_FALL", num(v * h.inputThresholdPctFall / 100)},
        {"SLEW_LO_RISE", num(v * h.slewLowerPctRise / 100)}, {"SLEW_HI_RISE", num(v * h.slewUpperPctRise / 100)},
        {"SLEW_LO_FALL", num(v * h.slewLowerPctFall / 100)}, {"SLEW_HI_FALL", num(v * h.slewUpperPctFall / 100)}};
  j.points = 1;
  j.measures = {"tpd_in_rise", "tpd_in_fall", "slew_y_rise", "slew_y_fall"};
  return j;
}

void readPathNetPoint(const PointResult& p, bool inverts, const LibertyHeader& h, PathGateResult& rise, PathGateResult& fall) {
  for (int e = 0; e < 2; ++e) {
    auto& r = e == 0 ? rise : fall;
    if (!p.ok) {
      r.flag = flatten(p.reason);
      continue;
    }
    r.measured = true;
    r.spiceNs = p.values.at(e == 0 ? "tpd_in_rise" : "tpd_in_fall") / h.timeScale;
    // y's edge after this input edge: the path's sense decides which of y's transitions it is.
    bool yRises = (e == 0) != inverts;
    r.spiceSlewNs = p.values.at(yRises ? "slew_y_rise" : "slew_y_fall") / h.timeScale / h.slewDerate;
  }
}

std::vector<PathGateResult> timePathGates(Engine& engine, const Kit& kit, const CellNetlist& cells,
                                          const LibertyHeader& h, const std::vector<PathGateLibrary>& libs,
                                          const std::vector<PathGateCase>& cases, const std::string& workDir) {
  makeDirs(workDir);
  // The netlists do not depend on the library: written once, read by every library's OpenSTA run.
  std::vector<GateNetlist> nets;
  std::vector<std::string> verilogPaths;
  for (auto& pc : cases) {
    nets.push_back(pathNetlist(pc.path, pc.fanout));
    verilogPaths.push_back(workDir + "/" + nets.back().module + ".v");
    writeFileAtomic(verilogPaths.back(), pathVerilog(nets.back()));
  }
  std::vector<PathGateResult> out;
  std::vector<DeckJob> jobs;
  std::vector<size_t> jobRow;   // out index of the job's rise row (fall follows)
  std::vector<size_t> jobCase;
  for (auto& L : libs) {
    InputEdge edge = L.edge.rise.empty() && L.edge.fall.empty() ? InputEdge::ramp(L.slewNs, h) : L.edge;
    checkInputEdge(edge);
    std::set<std::string> present;
    std::string libProblem;
    try {
      present = libraryCells(L.libertyPath);
    } catch (const Error& e) {
      libProblem = e.what();
    }
    for (size_t i = 0; i < cases.size(); ++i) {
      auto& pc = cases[i];
      PathGateResult base;
      base.corner = L.corner;
      base.libertyPath = L.libertyPath;
      base.path = pc.path.name;
      base.fanout = pc.fanout;
      base.slewNs = L.slewNs;
      if (libProblem.empty()) {
        std::string names;
        for (auto& c : pc.path.cells())
          if (!present.count(c)) {
            base.missingCells += (base.missingCells.empty() ? "" : "_") + shortCellName(c);
            names += (names.empty() ? "" : ", ") + c;
          }
        if (!names.empty()) base.flag = L.libertyPath + " has no cell " + names;
      }
      if (!libProblem.empty()) base.staFailed = true, base.flag = libProblem;
      StaPathNetTiming sta;
      std::vector<std::pair<std::string, double>> wires;
      if (base.flag.empty() && pc.path.wireLoadFactor > 0) try {
          wires = wireNetLoads(nets[i], L.libertyPath, pc.path.wireLoadFactor);
        } catch (const Error& e) {
          base.staFailed = true;
          base.flag = flatten(e.what());
        }
      if (base.flag.empty()) {
        try {
          sta = staPathNet(L.libertyPath, verilogPaths[i], nets[i].module, L.slewNs, pc.path.outputLoadPf,
                           workDir + "/sta", spec().sta.pathDelay, wires);
        } catch (const Error& e) {
          base.staFailed = true;
          base.flag = flatten(e.what());
        }
      }
      size_t row = out.size();
      for (int e = 0; e < 2; ++e) {
        PathGateResult r = base;
        r.edge = e == 0 ? "rise" : "fall";
        r.staNs = e == 0 ? sta.riseNs : sta.fallNs;
        r.staSlewNs = e == 0 ? sta.riseSlewNs : sta.fallSlewNs;
        out.push_back(r);
      }
      if (!base.flag.empty()) continue;

      DeckJob j = pathNetJob(kit, h, L.corner, edge, multInstances(nets[i], cells) + wireCapacitors(wires, h),
                             pc.path.outputLoadPf, pc.path.inverts(), std::max(sta.riseNs, sta.fallNs),
                             "paths " + L.corner.name() + " " + nets[i].module);
      jobs.push_back(std::move(j));
      jobRow.push_back(row);
      jobCase.push_back(i);
    }
  }
  auto results = engine.runAll(jobs, "path gates");
  for (size_t k = 0; k < jobs.size(); ++k)
    readPathNetPoint(results[k].points.at(0), cases[jobCase[k]].path.inverts(), h, out[jobRow[k]], out[jobRow[k] + 1]);
  return out;
}

SummaryRow pathGateRow(const std::vector<PathGateResult>& edges) { return pathGateRow("paths", edges); }

SummaryRow pathGateRow(const std::string& family, const std::vector<PathGateResult>& edges) {
  if (edges.empty()) throw Error("pathGateRow: no results");
  auto& f = edges.front();
  std::string base = family + "_" + f.corner.name() + "_" + f.path + "_fo" + std::to_string(f.fanout);
  for (auto& r : edges) {
    if (r.measured) continue;
    if (!r.missingCells.empty()) return countRow(base + "_missing_" + r.missingCells, 1);
    if (r.staFailed) return countRow(base + "_sta_failed", 1);
    return countRow(base + "_flagged", 1);
  }
  double worst = 0;
  // std::max would drop a NaN (a zero SPICE delay): kept, it names the row that has no figure.
  for (auto& r : edges) {
    double e = std::fabs(r.relError());
    worst = std::isnan(e) || std::isnan(worst) ? NAN : std::max(worst, e);
  }
  if (std::isnan(worst)) return countRow(base + "_no_figure", 1);
  return judgedRow(base + "_worst_abs_rel_error", worst, spec().bounds.pathWorst);
}

}  // namespace wudel
