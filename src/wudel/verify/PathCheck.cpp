#include "wudel/verify/PathCheck.h"

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <cstdio>
#include <sstream>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/CellInstance.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/SourceDir.h"
#include "wudel/verify/ToolProcess.h"
#include "wudel/config/Spec.h"
#include "wudel/verify/ToolChecks.h"

namespace wudel {

namespace {

std::string num(double v) { return deckNumber(v); }

const char* P = "sky130_fd_sc_hd__";

// The transistor-level twin of sta/path4.v.
std::string instances(const CellNetlist& nl) {
  auto c = [&](const char* n) -> const Subckt& { return nl.cell(std::string(P) + n); };
  std::ostringstream s;
  s << cellInstance(c("nand3_2"), "u1", {{"A", "a"}, {"B", "b"}, {"C", "c"}, {"Y", "n1"}}) << "\n"
    << cellInstance(c("xor2_1"), "u2", {{"A", "n1"}, {"B", "d"}, {"X", "n2"}}) << "\n"
    << cellInstance(c("a21oi_2"), "u3", {{"A1", "n2"}, {"A2", "e"}, {"B1", "f"}, {"Y", "n3"}}) << "\n"
    << cellInstance(c("buf_8"), "u4", {{"A", "n3"}, {"X", "y"}}) << "\n";
  const char* loads[][2] = {{"l1a", "n1"}, {"l1b", "n1"}, {"l2a", "n2"}, {"l2b", "n2"}, {"l3a", "n3"}, {"l3b", "n3"}};
  for (auto& l : loads)
    s << cellInstance(c("inv_1"), l[0], {{"A", l[1]}, {"Y", std::string("m") + (l[0] + 1)}}) << "\n";
  return s.str();
}

}  // namespace

StaPathTiming staPathTiming(const std::string& lib, double slewNs, double loadPf) {
  auto r = runTool({"sta", "-no_init", "-no_splash", "-exit", sourceDir() + "/sta/path_delay.tcl"},
                   (std::filesystem::temp_directory_path() / ("wudel-path4-" + std::to_string(::getpid()))).string(),
                   {{"WUDEL_LIB", std::filesystem::absolute(lib).string()}, {"WUDEL_SLEW", num(slewNs)}, {"WUDEL_LOAD", num(loadPf)},
                    {"WUDEL_PATH_DELAY", spec().sta.pathDelay}, {"TMPDIR", "/tmp"}});
  StaPathTiming t;
  bool rise = false, fall = false;
  std::istringstream in(r.output);
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("@@ ", 0) != 0) continue;
    std::istringstream ls(line.substr(3));
    std::string edge;
    double a = NAN, s = NAN;
    if (!(ls >> edge >> a >> s)) continue;
    if (edge == "rise") { t.riseNs = a; t.riseSlewNs = s; rise = true; }
    if (edge == "fall") { t.fallNs = a; t.fallSlewNs = s; fall = true; }
  }
  if (!rise || !fall || r.exitCode != 0) {
    std::string o = r.output;
    for (auto& ch : o) if (ch == '\n') ch = ' ';
    throw Error("OpenSTA timed no path4 arrival with " + lib + ": " + o.substr(0, 300));
  }
  if (auto p = pathTypeProblem(r.output); !p.empty()) throw Error("path4 with " + lib + ": " + p);
  return t;
}

std::vector<PathResult> checkPath(Engine& engine, const Kit& kit, const CellNetlist& nl, const LibertyHeader& h,
                                  const std::vector<Corner>& corners,
                                  const std::function<std::string(const Corner&)>& libertyFor, double slewNs,
                                  double loadPf) {
  auto deck = DeckTemplate::load("path_chain.sp");
  std::string inst = instances(nl);
  std::vector<StaPathTiming> sta;
  std::vector<DeckJob> jobs;
  for (auto& c : corners) {
    auto t = staPathTiming(libertyFor(c), slewNs, loadPf);
    sta.push_back(t);
    double v = c.vdd;
    // Liberty slew: the time between the slew thresholds, scaled by slew_derate_from_library.
    double span = (h.slewUpperPctRise - h.slewLowerPctRise) / 100.0;
    double ramp = slewNs * h.timeScale * h.slewDerate / span;
    double guess = std::max(t.riseNs, t.fallNs) * h.timeScale * 4 + ramp;
    DeckJob j;
    j.label = "path4 " + c.name();
    j.deck = deck;
    j.vars = {{"COMBINED_LIB", kit.combinedLib()}, {"PROCESS", c.process}, {"CELL_NETLIST", kit.cellNetlist()},
              {"TEMP", num(c.tempC)}, {"VDD", num(v)}, {"RAMP", num(ramp)}, {"HALF_GUESS", num(guess)},
              {"INSTANCES", inst}, {"LOAD", num(loadPf * h.capScale)},
              {"VIN_RISE", num(v * h.inputThresholdPctRise / 100)}, {"VIN_FALL", num(v * h.inputThresholdPctFall / 100)},
              {"VOUT_RISE", num(v * h.outputThresholdPctRise / 100)}, {"VOUT_FALL", num(v * h.outputThresholdPctFall / 100)},
              {"SLEW_LO_RISE", num(v * h.slewLowerPctRise / 100)}, {"SLEW_HI_RISE", num(v * h.slewUpperPctRise / 100)},
              {"SLEW_LO_FALL", num(v * h.slewLowerPctFall / 100)}, {"SLEW_HI_FALL", num(v * h.slewUpperPctFall / 100)}};
    j.points = 1;
    j.measures = {"tpd_rise", "tpd_fall", "slew_rise", "slew_fall"};
    jobs.push_back(std::move(j));
  }
  auto results = engine.runAll(jobs, "path4");
  std::vector<PathResult> out;
  for (size_t i = 0; i < corners.size(); ++i) {
    auto& p = results[i].points.at(0);
    for (const char* edge : {"rise", "fall"}) {
      PathResult r;
      r.corner = corners[i];
      r.edge = edge;
      r.slewNs = slewNs;
      r.loadPf = loadPf;
      r.staNs = edge[0] == 'r' ? sta[i].riseNs : sta[i].fallNs;
      r.staSlewNs = edge[0] == 'r' ? sta[i].riseSlewNs : sta[i].fallSlewNs;
      if (p.ok) {
        r.measured = true;
        r.spiceNs = p.values.at(std::string("tpd_") + edge) / h.timeScale;
        r.spiceSlewNs = p.values.at(std::string("slew_") + edge) / h.timeScale / h.slewDerate;
      } else {
        r.flag = p.reason;
      }
      out.push_back(r);
    }
  }
  return out;
}

}  // namespace wudel
