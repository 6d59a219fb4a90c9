#include "wudel/mult/RepairDesign.h"

#include <cmath>
#include <filesystem>
#include <regex>
#include <sstream>

#include "wudel/config/Corner.h"
#include "wudel/config/Spec.h"
#include "wudel/kit/Kit.h"
#include "wudel/verify/GateRows.h"
#include "wudel/verify/ToolChecks.h"
#include "wudel/verify/ToolProcess.h"

namespace fs = std::filesystem;

namespace wudel {

RepairDesignRun parseRepairDesign(const std::string& output, int exitCode) {
  RepairDesignRun r;
  r.output = output;
  bool repair = false, violations = false, limits = false, done = false;
  std::istringstream in(output);
  static const std::regex warning("^(\\[(WARNING|ERROR)|Warning|Error|ERROR)", std::regex::icase);
  static const std::regex aboutLimits("max_|limit|slew|transition|capacitance", std::regex::icase);
  for (std::string line; std::getline(in, line);) {
    std::istringstream f(line);
    std::string tag, what;
    f >> tag >> what;
    if (tag == "@@" && what == "repair") repair = static_cast<bool>(f >> r.resized >> r.buffers >> r.netsRepaired);
    else if (tag == "@@" && what == "violations")
      violations = static_cast<bool>(f >> r.slewViolations >> r.capacitanceViolations >> r.fanoutViolations);
    else if (tag == "@@" && what == "limits") {
      std::string s, c;
      limits = static_cast<bool>(f >> s >> c);
      // "Inf" (no pin has a limit) and anything that is not a number stay not finite.
      auto number = [](const std::string& t) -> double {
        try {
          size_t used = 0;
          double v = std::stod(t, &used);
          return used == t.size() ? v : NAN;
        } catch (const std::exception&) {
          return NAN;
        }
      };
      r.slewLimit = number(s);
      r.capacitanceLimit = number(c);
    } else if (tag == "@@" && what == "done") done = true;
    else if (std::regex_search(line, warning)) {
      if (std::regex_search(line, aboutLimits)) r.limitWarnings.push_back(line);
      if (line.find("ERROR") != std::string::npos || line.rfind("Error", 0) == 0) r.problems.push_back(line);
    }
  }
  if (exitCode != 0) r.problems.push_back("openroad exit status " + std::to_string(exitCode));
  if (!(repair && violations && limits && done)) r.problems.push_back("openroad printed no complete report");
  r.ran = r.problems.empty();
  return r;
}

RepairDesignRun openroadRepairDesign(const Kit& kit, const Corner& corner, const std::string& libPath,
                                     const std::string& netlistPath, const std::string& top, double slew, double load,
                                     const std::string& workDir) {
  auto rc = spec().rcCorner.find(corner.process);
  if (rc == spec().rcCorner.end()) {
    RepairDesignRun r;
    r.problems.push_back("the spec pairs process " + corner.process + " with no RC rule (wires.rc_corner)");
    return r;
  }
  const std::string ref = kit.pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd";
  fs::create_directories(workDir);
  auto t = runTool({"openroad", "-no_init", "-no_splash", "-exit", toolScriptPath("sta/repair_design.tcl")}, workDir,
                   {{"WUDEL_LIB", fs::absolute(libPath).string()},
                    {"WUDEL_NETLIST", fs::absolute(netlistPath).string()},
                    {"WUDEL_TOP", top},
                    {"WUDEL_TECH_LEF", ref + "/techlef/sky130_fd_sc_hd__" + rc->second + ".tlef"},
                    {"WUDEL_CELL_LEF", ref + "/lef/sky130_fd_sc_hd.lef"},
                    {"WUDEL_SLEW", std::to_string(slew)},
                    {"WUDEL_LOAD", std::to_string(load)},
                    {"TMPDIR", "/tmp"}});
  return parseRepairDesign(t.output, t.exitCode);
}

SummaryRow repairDesignRow(const std::string& corner, const std::string& design, const RepairDesignRun& r) {
  double n = static_cast<double>(r.limitWarnings.size());
  if (!(std::isfinite(r.slewLimit) && r.slewLimit > 0)) n += 1;
  if (!(std::isfinite(r.capacitanceLimit) && r.capacitanceLimit > 0)) n += 1;
  if (!r.ran) n += 1;
  return countRow("openroad_repair_design_" + corner + "_" + design + "_limit_problems", n);
}

}  // namespace wudel
