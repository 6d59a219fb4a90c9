#include "wudel/mult/MultFlow.h"
#include "wudel/char/ArcCircuit.h"

#include <filesystem>
#include <map>
#include <regex>
#include <sstream>

#include "wudel/util/Error.h"
#include "wudel/verify/ToolChecks.h"
#include "wudel/verify/ToolProcess.h"
#include "wudel/config/Spec.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

std::string num(double v) { return deckNumber(v); }

std::string abs(const std::string& p) { return fs::absolute(p).string(); }

const std::regex kProblem("(^|\\s)(Warning|Error)\\b", std::regex::icase);

}  // namespace

MultMapResult yosysMapMult(const std::string& lib, const std::string& top, const std::string& netlistPath,
                           const std::string& workDir) {
  fs::create_directories(workDir);
  fs::remove(netlistPath);
  // abc hangs when TERM is unset or dumb and when TMPDIR is long.
  auto run = runTool({"yosys", "-c", toolScriptPath("yosys/map_mult.tcl")}, workDir,
                     {{"WUDEL_LIB", abs(lib)}, {"WUDEL_TOP", top}, {"WUDEL_NETLIST_OUT", abs(netlistPath)},
                      {"TERM", "xterm"}, {"TMPDIR", "/tmp"}});
  const YosysMapResult log = parseYosysMap(run.output);
  MultMapResult r;
  r.output = run.output;
  r.problems = log.problems;
  r.cellCount = log.cellCount;
  if (run.exitCode != 0) r.problems.push_back("yosys exited with status " + std::to_string(run.exitCode));
  r.mapped = run.exitCode == 0 && r.problems.empty() && r.cellCount > 0 && fs::exists(netlistPath);
  return r;
}

MultStaResult staMult(const std::string& lib, const std::string& netlist, const std::string& top, double slew,
                      double load, double factor, double activity, const std::string& workDir, int paths) {
  fs::create_directories(workDir);
  auto run = runTool({"sta", "-no_init", "-no_splash", "-exit", toolScriptPath("sta/mult.tcl")}, workDir,
                     {{"WUDEL_LIB", abs(lib)}, {"WUDEL_NETLIST", abs(netlist)}, {"WUDEL_TOP", top},
                      {"WUDEL_SLEW", num(slew)}, {"WUDEL_LOAD", num(load)}, {"WUDEL_PERIOD_FACTOR", num(factor)},
                      {"WUDEL_ACTIVITY", num(activity)}, {"WUDEL_PATHS", std::to_string(paths)},
                      {"WUDEL_DUTY", num(spec().sta.duty)}, {"WUDEL_PATH_DELAY", spec().sta.pathDelay},
                      {"TMPDIR", "/tmp"}});
  MultStaResult r;
  r.output = run.output;
  r.ran = run.exitCode == 0;
  std::istringstream in(run.output);
  for (std::string line; std::getline(in, line);) {
    if (std::regex_search(line, kProblem)) r.problems.push_back(line);
    if (line.rfind("@@ ", 0) != 0) continue;
    std::istringstream ls(line.substr(3));
    std::string key;
    ls >> key;
    if (key == "path") {
      r.paths.emplace_back();
    } else if (key == "point") {
      PathPoint p;
      std::string edge;
      if (ls >> edge >> p.pin >> p.arrival) {
        p.rise = edge == "^";
        if (r.paths.empty()) r.paths.emplace_back();
        r.paths.back().push_back(p);
      }
    } else if (key == "critical") {
      double v;
      if (ls >> v) r.critical = v;
    } else if (key == "period") {
      double v;
      if (ls >> v) r.period = v;
    } else if (key == "power") {
      double i, s, l, t;
      if (ls >> i >> s >> l >> t) r.internal = i, r.switching = s, r.leakage = l, r.total = t;
    }
  }
  if (!r.paths.empty()) r.path = r.paths.front();
  if (run.exitCode != 0) r.problems.push_back("sta exited with status " + std::to_string(run.exitCode));
  if (auto p = pathTypeProblem(run.output); !p.empty()) r.problems.push_back(p);
  return r;
}

namespace {

// sta/mult_path.tcl's run: the value of each "@@ <key> <number>" line asked for; throws with
// OpenSTA's output when one is missing or the run failed.
std::map<std::string, double> runMultPath(const std::string& lib, const std::string& netlist, const std::string& top,
                                          double slew, double load, const std::vector<PathPoint>& through,
                                          const std::string& stages, const std::vector<std::string>& keys,
                                          const std::string& workDir) {
  fs::create_directories(workDir);
  std::string pathText;
  for (auto& p : through) pathText += std::string(pathText.empty() ? "" : " ") + (p.rise ? "r " : "f ") + p.pin;
  auto run = runTool({"sta", "-no_init", "-no_splash", "-exit", toolScriptPath("sta/mult_path.tcl")}, workDir,
                     {{"WUDEL_LIB", abs(lib)}, {"WUDEL_NETLIST", abs(netlist)}, {"WUDEL_TOP", top},
                      {"WUDEL_SLEW", num(slew)}, {"WUDEL_LOAD", num(load)}, {"WUDEL_PATH", pathText},
                      {"WUDEL_STAGES", stages}, {"WUDEL_PATH_DELAY", spec().sta.pathDelay}, {"TMPDIR", "/tmp"}});
  std::map<std::string, double> got;
  for (auto& k : keys) {
    std::smatch m;
    if (run.exitCode == 0 && std::regex_search(run.output, m, std::regex("@@ " + k + " ([-0-9.eE+]+)")))
      got[k] = std::stod(m[1]);
  }
  if (got.size() == keys.size()) {
    if (auto p = pathTypeProblem(run.output); !p.empty()) throw Error("path " + pathText + " with " + lib + ": " + p);
    return got;
  }
  std::string o = run.output;
  for (auto& ch : o) if (ch == '\n') ch = ' ';
  throw Error("OpenSTA timed no path " + pathText + " with " + lib + ": " + o.substr(0, 400));
}

}  // namespace

double staPathArrival(const std::string& lib, const std::string& netlist, const std::string& top, double slew,
                      double load, const std::vector<PathPoint>& through, const std::string& workDir) {
  return runMultPath(lib, netlist, top, slew, load, through, "", {"arrival"}, workDir).at("arrival");
}

StaPathTiming staPathTiming(const std::string& lib, const std::string& netlist, const std::string& top, double slew,
                            double load, const std::vector<PathPoint>& through,
                            const std::vector<std::string>& stageInputs, const std::string& workDir) {
  if (through.size() != stageInputs.size() + 2)
    throw Error("path timing: " + std::to_string(stageInputs.size()) + " stage inputs for " +
                std::to_string(through.size()) + " path pins");
  std::string stages;
  for (auto& p : stageInputs) stages += (stages.empty() ? "" : " ") + p;
  auto got = runMultPath(lib, netlist, top, slew, load, through, stages, {"arrival", "path_based"}, workDir);
  return {got.at("arrival"), got.at("path_based")};
}

}  // namespace wudel
