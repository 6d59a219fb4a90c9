#include "wudel/wire/WirePathGate.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>

#include "wudel/config/Spec.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/mult/MultPathCheck.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/GateRows.h"
#include "wudel/verify/ToolChecks.h"
#include "wudel/verify/ToolProcess.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

const std::string kInv1 = "sky130_fd_sc_hd__inv_1";
const std::string kWireNet = "n1";
const std::string kFarNode = "n1_far";

std::string flatten(std::string s) {
  for (auto& ch : s)
    if (ch == '\n' || ch == '\r') ch = ' ';
  return s;
}

std::string rowBase(const std::string& family, const WirePathResult& r) {
  return family + "_" + r.rise.corner.name() + "_" + r.rise.path;
}

}  // namespace

PathDescription wirePathDescription(const std::string& driver, const WireSpec& w) {
  bool inv = driver.rfind("inv_", 0) == 0, buf = driver.rfind("buf_", 0) == 0;
  if (!inv && !buf) throw Error("wire path driver " + driver + " is neither an inv_ nor a buf_ cell");
  PathDescription p;
  p.name = "wire_" + driver + "_" + w.layer + "_" + deckNumber(w.lengthUm) + "um";
  p.stages = {{"sky130_fd_sc_hd__" + driver, "A", inv ? "Y" : "X", {}, inv}, {kInv1, "A", "Y", {}, true}};
  p.outputDrivesFanout = true;
  return p;
}

std::string wirePathSpice(const GateNetlist& n, const CellNetlist& cells, const RcLadder& ladder) {
  GateNetlist deck = n;
  bool moved = false;
  for (auto& g : deck.instances)
    if (g.name == "u2" && g.pins.count("A") && g.pins["A"] == kWireNet) g.pins["A"] = kFarNode, moved = true;
  if (!moved) throw Error(n.module + ": no u2 with A on " + kWireNet + " to put the wire before");
  return multInstances(deck, cells) + "\n" + ladderSpice(ladder, kWireNet, spiceNode(kWireNet), spiceNode(kFarNode));
}

std::string wirePathSpef(const GateNetlist& n, const RcLadder& ladder) {
  const auto& u1 = n.instance("u1");
  for (auto& [pin, net] : u1.pins)
    if (net == kWireNet) return ladderSpef(ladder, n.module, kWireNet, "u1:" + pin, "u2:A");
  throw Error(n.module + ": u1 does not drive " + kWireNet);
}

StaWireTiming judgeStaWirePath(const std::string& output, int exitCode) {
  StaWireTiming t;
  std::string phase = "setup";
  bool seenEnd = false, rise = false, fall = false, sdfRise = false, sdfFall = false;
  std::istringstream in(output);
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("@@ phase ", 0) == 0) {
      phase = line.substr(9);
      if (phase == "end") seenEnd = true;
      continue;
    }
    if (line.rfind("@@ ", 0) == 0) {
      std::istringstream ls(line.substr(3));
      std::string edge;
      double a = NAN, s = NAN;
      if (!(ls >> edge >> a >> s)) continue;
      if (edge == "rise") t.spef.riseNs = a, t.spef.riseSlewNs = s, rise = true;
      if (edge == "fall") t.spef.fallNs = a, t.spef.fallSlewNs = s, fall = true;
      if (edge == "sdf_rise") t.sdf.riseNs = a, t.sdf.riseSlewNs = s, sdfRise = true;
      if (edge == "sdf_fall") t.sdf.fallNs = a, t.sdf.fallSlewNs = s, sdfFall = true;
      continue;
    }
    bool problem = line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos ||
                   line.find("ERROR") != std::string::npos;
    if (!problem) continue;
    auto& to = phase == "spef" ? t.spefProblems : phase == "sdf_write" ? t.sdfWriteProblems
             : phase == "sdf_read" ? t.sdfReadProblems : t.otherProblems;
    to.push_back(line);
  }
  std::string pathType = pathTypeProblem(output);
  if (exitCode != 0) t.flag = "OpenSTA exited with " + std::to_string(exitCode);
  else if (!seenEnd || !rise || !fall || !sdfRise || !sdfFall) t.flag = "OpenSTA stopped before the end of sta/wire_path.tcl";
  else if (!pathType.empty()) t.flag = pathType;
  t.ran = t.flag.empty();
  if (!t.ran) {
    std::string all;
    for (auto* v : {&t.otherProblems, &t.spefProblems, &t.sdfWriteProblems, &t.sdfReadProblems})
      for (auto& l : *v) all += (all.empty() ? "" : " | ") + l;
    if (!all.empty()) t.flag += ": " + all.substr(0, 300);
  }
  return t;
}

StaWireTiming staWirePath(const std::string& lib, const std::string& verilog, const std::string& top, const std::string& spef,
                          const std::string& sdf, double slewRiseNs, double slewFallNs, double loadPf, const std::string& workDir) {
  makeDirs(workDir);
  auto r = runTool({"sta", "-no_init", "-no_splash", "-exit", toolScriptPath("sta/wire_path.tcl")}, workDir,
                   {{"WUDEL_LIB", fs::absolute(lib).string()}, {"WUDEL_NETLIST", fs::absolute(verilog).string()},
                    {"WUDEL_TOP", top}, {"WUDEL_SPEF", fs::absolute(spef).string()}, {"WUDEL_SDF", fs::absolute(sdf).string()},
                    {"WUDEL_SLEW_RISE", deckNumber(slewRiseNs)}, {"WUDEL_SLEW_FALL", deckNumber(slewFallNs)},
                    {"WUDEL_LOAD", deckNumber(loadPf)}, {"WUDEL_PATH_DELAY", spec().sta.pathDelay}, {"TMPDIR", "/tmp"}});
  return judgeStaWirePath(r.output, r.exitCode);
}

std::vector<WirePathResult> timeWirePaths(Engine& engine, const Kit& kit, const CellNetlist& cells, const LibertyHeader& h,
                                          const std::vector<PathGateLibrary>& libs, const std::string& driver,
                                          const WireSpec& wire, const std::string& workDir) {
  makeDirs(workDir);
  PathDescription path = wirePathDescription(driver, wire);
  GateNetlist net = pathNetlist(path, 1);
  const std::string verilog = workDir + "/" + net.module + ".v";
  writeFileAtomic(verilog, pathVerilog(net));
  std::vector<WirePathResult> out;
  std::vector<DeckJob> jobs;
  std::vector<size_t> jobRow;
  for (auto& L : libs) {
    WirePathResult res;
    res.wire = wire;
    PathGateResult base;
    base.corner = L.corner;
    base.libertyPath = L.libertyPath;
    base.path = path.name;
    base.fanout = 1;
    base.slewNs = L.slewNs;
    std::string instances;
    try {
      res.rcCorner = rcCornerFor(L.corner.process);
      res.wire.rcCorner = res.rcCorner;
      LayerRc rc = readLayerRc(techLefPath(kit, res.rcCorner), wire.layer);
      res.ladder = rcLadder(rc, res.wire, convergedSegments(rc, res.wire, 0));
      const std::string dir = workDir + "/" + L.corner.name();
      makeDirs(dir);
      const std::string spef = dir + "/" + net.module + ".spef";
      writeFileAtomic(spef, wirePathSpef(net, res.ladder));
      res.sta = staWirePath(L.libertyPath, verilog, net.module, spef, dir + "/" + net.module + ".sdf", L.slewNs, L.slewNs,
                            path.outputLoadPf, dir + "/sta");
      if (!res.sta.ran) base.staFailed = true, base.flag = res.sta.flag;
      instances = wirePathSpice(net, cells, res.ladder);
    } catch (const Error& e) {
      base.staFailed = true;
      base.flag = flatten(e.what());
    }
    res.rise = res.fall = base;
    res.rise.edge = "rise";
    res.fall.edge = "fall";
    res.rise.staNs = res.sta.spef.riseNs, res.rise.staSlewNs = res.sta.spef.riseSlewNs;
    res.fall.staNs = res.sta.spef.fallNs, res.fall.staSlewNs = res.sta.spef.fallSlewNs;
    out.push_back(res);
    if (!base.flag.empty()) continue;
    InputEdge edge = L.edge.rise.empty() && L.edge.fall.empty() ? InputEdge::ramp(L.slewNs, h) : L.edge;
    checkInputEdge(edge);
    jobs.push_back(pathNetJob(kit, h, L.corner, edge, instances, path.outputLoadPf, path.inverts(),
                              std::max(res.sta.spef.riseNs, res.sta.spef.fallNs), "wires " + L.corner.name() + " " + net.module));
    jobRow.push_back(out.size() - 1);
  }
  auto results = engine.runAll(jobs, "wire paths");
  for (size_t k = 0; k < jobs.size(); ++k) {
    auto& r = out[jobRow[k]];
    readPathNetPoint(results[k].points.at(0), path.inverts(), h, r.rise, r.fall);
  }
  return out;
}

std::vector<SummaryRow> wirePathRows(const WirePathResult& r) {
  std::vector<SummaryRow> rows;
  rows.push_back(pathGateRow("wire_paths", {r.rise, r.fall}));
  // A step OpenSTA never reached counts as a problem: its file was not read cleanly.
  auto count = [&](const std::vector<std::string>& lines) { return static_cast<double>(lines.size()) + (r.sta.ran ? 0 : 1); };
  rows.push_back(countRow(rowBase("wire_spef", r) + "_read_problems", count(r.sta.spefProblems)));
  rows.push_back(countRow(rowBase("wire_sdf", r) + "_write_problems", count(r.sta.sdfWriteProblems)));
  rows.push_back(countRow(rowBase("wire_sdf", r) + "_read_problems", count(r.sta.sdfReadProblems)));
  return rows;
}

}  // namespace wudel
