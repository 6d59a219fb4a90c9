#include "wudel/verify/PowerCheck.h"
#include "wudel/char/ArcCircuit.h"

#include <filesystem>
#include <regex>
#include <sstream>

#include "wudel/verify/ToolChecks.h"
#include "wudel/verify/ToolProcess.h"
#include "wudel/config/Spec.h"

namespace wudel {

namespace {
std::string num(double v) { return deckNumber(v); }
}  // namespace

bool StaPowerResult::clean() const {
  return ran && problems.empty() && internal && switching && leakage && total && (*internal != 0 || *leakage != 0);
}

StaPowerResult staReportPower(const std::string& libPath, const std::string& workDir, double slew, double load,
                              double period) {
  std::filesystem::create_directories(workDir);
  auto run = runTool({"sta", "-no_init", "-no_splash", "-exit", toolScriptPath("sta/power.tcl")}, workDir,
                     {{"WUDEL_LIB", std::filesystem::absolute(libPath).string()},
                      {"WUDEL_SLEW", num(slew)},
                      {"WUDEL_LOAD", num(load)},
                      {"WUDEL_PERIOD", num(period)},
                      {"WUDEL_ACTIVITY", num(spec().sta.activity)},
                      {"WUDEL_DUTY", num(spec().sta.duty)}});
  StaPowerResult r;
  r.output = run.output;
  r.ran = run.exitCode == 0;
  std::istringstream in(run.output);
  std::string line;
  const std::regex problem("(^|\\s)(Warning|Error)\\b", std::regex::icase);
  const std::regex row("^@@ power (\\S+) (\\S+) (\\S+) (\\S+)");
  std::smatch m;
  while (std::getline(in, line)) {
    if (std::regex_search(line, problem)) r.problems.push_back(line);
    if (std::regex_search(line, m, row)) {
      r.internal = std::stod(m[1]);
      r.switching = std::stod(m[2]);
      r.leakage = std::stod(m[3]);
      r.total = std::stod(m[4]);
    }
  }
  if (run.exitCode != 0) r.problems.push_back("sta exited with status " + std::to_string(run.exitCode));
  return r;
}

}  // namespace wudel
