#include "wudel/verify/independent/StaLookup.h"

#include <cstdio>
#include <filesystem>
#include <map>
#include <regex>
#include <sstream>

#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/SourceDir.h"
#include "wudel/verify/ToolProcess.h"

namespace wudel::independent {

std::vector<DcalcArc> parseDcalc(const std::string& report) {
  std::vector<DcalcArc> out;
  std::istringstream in(report);
  std::string line, sense;
  static const std::regex head(R"(^\s*(\S+) ([\^v]) -> (\S+) ([\^v])\s*$)");
  static const std::regex value(R"(^\s*(Delay|Slew) = ([-0-9.eE+]+)\s*$)");
  std::smatch m;
  while (std::getline(in, line)) {
    if (line.rfind("Arc sense: ", 0) == 0) sense = line.substr(11);
    else if (std::regex_match(line, m, head)) out.push_back({sense, m[2] == "^", m[4] == "^"});
    else if (!out.empty() && std::regex_match(line, m, value)) {
      double v = std::stod(m[2]);
      if (m[1] == "Delay") out.back().delay = v, out.back().hasDelay = true;
      else out.back().slew = v, out.back().hasSlew = true;
    }
  }
  return out;
}

std::vector<StaValue> staLookup(const std::string& libPathIn, const LibraryCell& lib, const std::vector<ArcRun>& runs,
                                const std::string& workDirIn) {
  makeDirs(workDirIn);
  // OpenSTA runs inside workDir: every path it is given must hold from there (`--out out-ci`).
  const std::string libPath = std::filesystem::absolute(libPathIn).string();
  const std::string workDir = std::filesystem::absolute(workDirIn).string();
  std::string ports, decl, conn;
  for (auto& p : lib.pins) {
    if (p.direction != "input" && p.direction != "output") continue;
    ports += (ports.empty() ? "" : ", ") + p.name;
    decl += "  " + p.direction + " " + p.name + ";\n";
    conn += std::string(conn.empty() ? "" : ", ") + "." + p.name + "(" + p.name + ")";
  }
  writeFileAtomic(workDir + "/one.v", "module one (" + ports + ");\n" + decl + "  " + lib.name + " u (" + conn + ");\nendmodule\n");
  std::string points;
  for (size_t k = 0; k < runs.size(); ++k)
    points += std::to_string(k) + " " + runs[k].relatedPin + " " + runs[k].pin + " " + deckNumber(runs[k].slew / lib.timeUnit) + " " +
              deckNumber(runs[k].load / lib.capUnit) + "\n";
  writeFileAtomic(workDir + "/points.txt", points);
  auto r = runTool({"sta", "-no_init", "-no_splash", "-exit", sourceDir() + "/sta/independent_dcalc.tcl"}, workDir,
                   {{"WUDEL_LIB", libPath}, {"WUDEL_NETLIST", workDir + "/one.v"}, {"WUDEL_TOP", "one"}, {"WUDEL_POINTS", workDir + "/points.txt"}});
  writeFileAtomic(workDir + "/sta.log", r.output);
  if (r.exitCode != 0) throw Error("independent: OpenSTA failed on " + libPath + " (" + workDir + "/sta.log)");
  // Split the output at the "@@ k" markers.
  std::map<size_t, std::string> reports;
  std::istringstream in(r.output);
  std::string line;
  long current = -1;
  while (std::getline(in, line)) {
    if (line.rfind("@@ ", 0) == 0) current = std::stol(line.substr(3));
    else if (current >= 0) reports[static_cast<size_t>(current)] += line + "\n";
  }
  std::vector<StaValue> out(runs.size());
  for (size_t k = 0; k < runs.size(); ++k) {
    if (!reports.count(k)) throw Error("independent: OpenSTA printed nothing for point " + std::to_string(k) + " (" + workDir + "/sta.log)");
    int matches = 0;
    for (auto& a : parseDcalc(reports[k]))
      if (a.sense == runs[k].sense && a.inputRises == runs[k].inputRises && a.outputRises == runs[k].outputRises() && a.hasDelay && a.hasSlew) {
        out[k] = {true, a.delay * lib.timeUnit, a.slew * lib.timeUnit};
        ++matches;
      }
    // Two timing groups of one sense between the same pins (split by `when`) are not told apart here.
    if (matches > 1) out[k].found = false;
  }
  return out;
}

}  // namespace wudel::independent
