#include "wudel/extract/NetgenLvs.h"

#include <unistd.h>

#include <filesystem>
#include <mutex>
#include <regex>
#include <sstream>
#include <vector>

#include "wudel/kit/Kit.h"
#include "wudel/spice/DeckTemplate.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/ToolProcess.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

std::string trim(const std::string& s) {
  size_t b = s.find_first_not_of(" \t\r"), e = s.find_last_not_of(" \t\r");
  return b == std::string::npos ? "" : s.substr(b, e - b + 1);
}

}  // namespace

std::string kitNetgenSetup(const Kit& kit) { return kit.pdkRoot() + "/sky130A/libs.tech/netgen/sky130A_setup.tcl"; }

const std::string& netgenVersion() {
  static std::string version;
  static std::mutex m;
  std::lock_guard<std::mutex> lock(m);
  if (!version.empty()) return version;
  // A folder of this process's own: runs that ask at once must not share the tool's log file.
  const std::string dir = fs::temp_directory_path().string() + "/wudel-netgen-version-" + std::to_string(::getpid());
  ToolRun r = runTool({"netgen", "-batch", "quit"}, dir, {});
  std::istringstream in(r.output);
  for (std::string line; std::getline(in, line);)
    if (line.rfind("Netgen ", 0) == 0) {
      version = trim(line.substr(0, line.find(" compiled")));
      break;
    }
  if (version.empty()) throw Error("netgen -batch printed no version (exit " + std::to_string(r.exitCode) + ")");
  return version;
}

LvsResult parseLvsReport(const std::string& text) {
  LvsResult r;
  std::vector<std::string> lines;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) lines.push_back(trim(l));
  // The last comparison is the top cell's (Netgen compares the device subcircuits first).
  size_t last = lines.size();
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].rfind("Final result:", 0) == 0) last = i;
  static const std::regex devices(R"(^Number of devices:\s*(\d+)(?:\s*\*\*Mismatch\*\*)?\s*\|\s*Number of devices:\s*(\d+).*$)");
  std::smatch m;
  for (size_t i = 0; i < lines.size() && i <= last; ++i)
    if (std::regex_match(lines[i], m, devices)) {
      r.layoutDevices = std::stoi(m[1]);
      r.schematicDevices = std::stoi(m[2]);
    }
  if (last == lines.size()) {
    r.detail = "no final result in the report";
    return r;
  }
  r.ran = true;
  r.detail = lines[last].substr(std::string("Final result:").size());
  bool errorAfter = false;
  for (size_t i = last + 1; i < lines.size(); ++i)
    if (lines[i].find("error") != std::string::npos || lines[i].find("Mismatch") != std::string::npos) {
      errorAfter = true;
      r.detail += " " + lines[i];
    }
  r.detail = trim(r.detail);
  r.match = trim(lines[last]) == "Final result: Circuits match uniquely." && !errorAfter;
  return r;
}

LvsResult runLvs(const Kit& kit, const std::string& cell, const std::string& netlist, const std::string& runDir) {
  fs::remove_all(runDir);
  makeDirs(runDir);
  const std::string setup = kitNetgenSetup(kit);
  LvsResult r;
  r.cell = cell;
  for (auto& f : {netlist, kit.schematicCellNetlist(), setup})
    if (!fs::is_regular_file(f)) {
      r.detail = "missing file " + f;
      return r;
    }
  writeFileAtomic(runDir + "/netgen_setup.tcl",
                  DeckTemplate::load("extract/netgen_setup.tcl").render({{"KIT_SETUP", setup}}));
  const std::string abs = fs::absolute(netlist).string();
  ToolRun run = runTool({"netgen", "-batch", "lvs", abs + " " + cell, kit.schematicCellNetlist() + " " + cell,
                         "netgen_setup.tcl", "lvs.report"},
                        runDir, {{"PDK_ROOT", kit.pdkRoot()}});
  std::string report;
  if (fs::is_regular_file(runDir + "/lvs.report")) report = readFile(runDir + "/lvs.report");
  r = parseLvsReport(report);
  r.cell = cell;
  if (run.exitCode != 0) {
    r.match = false;
    r.detail = "netgen exit " + std::to_string(run.exitCode) + (r.detail.empty() ? "" : ": " + r.detail);
  }
  return r;
}

}  // namespace wudel
