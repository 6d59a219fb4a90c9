#include "wudel/verify/ToolChecks.h"

#include <filesystem>
#include <regex>
#include <sstream>

#include "wudel/util/Files.h"
#include "wudel/util/SourceDir.h"
#include "wudel/verify/ToolProcess.h"
#include "wudel/config/Spec.h"

namespace wudel {

namespace {

std::string absolute(const std::string& p) { return std::filesystem::absolute(p).string(); }

std::vector<std::string> linesMatching(const std::string& text, const std::regex& re) {
  std::vector<std::string> out;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line))
    if (std::regex_search(line, re)) out.push_back(line);
  return out;
}

}  // namespace

std::string toolScriptPath(const std::string& rel) { return sourceDir() + "/" + rel; }

std::string pathTypeProblem(const std::string& output) { return pathTypeProblem(output, spec().sta.pathDelay); }

std::string pathTypeProblem(const std::string& output, const std::string& want) {
  int seen = 0;
  std::istringstream in(output);
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("@@ path_type ", 0) != 0) continue;
    ++seen;
    std::string type = line.substr(line.find_last_of(' ') + 1);
    if (type != want) return "OpenSTA reported a " + type + " path where " + want + " belongs (the spec's sta.path_delay: " + spec().sta.pathDelay + ")";
  }
  if (!seen) return "OpenSTA's report names no path type: the " + want + " path cannot be told from another";
  return "";
}

int libertyCellCount(const std::string& text) {
  int n = 0;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    size_t i = line.find_first_not_of(" \t");
    if (i == std::string::npos || line.compare(i, 4, "cell") != 0) continue;
    i = line.find_first_not_of(" \t", i + 4);
    n += i != std::string::npos && line[i] == '(';
  }
  return n;
}

StaReadResult judgeStaRead(const std::string& output, int exitCode, int libraryCells) {
  StaReadResult r;
  r.output = output;
  r.ran = exitCode == 0;
  r.problems = linesMatching(output, std::regex("(^|\\s)(Warning|Error)\\b", std::regex::icase));
  std::smatch m;
  if (std::regex_search(output, m, std::regex("wudel: read ([0-9]+) cells"))) r.cellCount = std::stoi(m[1]);
  if (exitCode != 0) r.problems.push_back("sta exited with status " + std::to_string(exitCode));
  // A cell OpenSTA dropped without a word, or a count never printed, is a library it did not read.
  if (r.cellCount < 0) r.problems.push_back("OpenSTA reported no cell count");
  else if (r.cellCount != libraryCells)
    r.problems.push_back("OpenSTA read " + std::to_string(r.cellCount) + " cells, the library holds " +
                         std::to_string(libraryCells));
  return r;
}

StaReadResult staReadLiberty(const std::string& libPath, const std::string& workDir) {
  auto run = runTool({"sta", "-no_init", "-exit", toolScriptPath("sta/read_liberty.tcl")}, workDir,
                     {{"WUDEL_LIB", absolute(libPath)}});
  int cells = std::filesystem::exists(libPath) ? libertyCellCount(readFile(libPath)) : 0;
  return judgeStaRead(run.output, run.exitCode, cells);
}

YosysMapResult parseYosysMap(const std::string& output) {
  YosysMapResult r;
  r.output = output;
  // abc reports its own failures as "ABC: Error: ..." or a failed assertion, before Yosys's ERROR.
  r.problems = linesMatching(output, std::regex("^(ERROR|Warning)|^ABC: Error|Assertion .* failed", std::regex::icase));
  // Yosys 0.69 prints "<count> <area> cells", the area plain or in E notation ("1653 8.62E+03
  // cells": mult16's 8619.5 um2); older releases "Number of cells: <count>".
  std::smatch m;
  std::string statPart = output.substr(std::min(output.size(), output.rfind("Printing statistics")));
  if (std::regex_search(statPart, m, std::regex("\\n\\s*([0-9]+)\\s+[0-9.]+([eE][-+]?[0-9]+)?\\s+cells\\s*\\n")) ||
      std::regex_search(statPart, m, std::regex("Number of cells:\\s*([0-9]+)")))
    r.cellCount = std::stoi(m[1]);
  else
    r.problems.push_back("no cell count in Yosys's last stat");
  // A gate abc could not map stays a Yosys internal cell ($_AND_, ...): the library fell short.
  for (auto& line : linesMatching(statPart, std::regex("^\\s*[0-9]+\\s+([0-9.]+([eE][-+]?[0-9]+)?\\s+)?\\$_")))
    r.problems.push_back("unmapped: " + line);
  return r;
}

YosysMapResult yosysMapAdder(const std::string& libPath, const std::string& workDir) {
  // abc hangs when TERM is unset or dumb and when TMPDIR is long.
  auto run = runTool({"yosys", "-c", toolScriptPath("yosys/map_adder.tcl")}, workDir,
                     {{"WUDEL_LIB", absolute(libPath)}, {"TERM", "xterm"}, {"TMPDIR", "/tmp"}});
  YosysMapResult r = parseYosysMap(run.output);
  r.mapped = run.exitCode == 0 && r.cellCount > 0 && r.problems.empty();
  if (run.exitCode != 0) r.problems.push_back("yosys exited with status " + std::to_string(run.exitCode));
  return r;
}

}  // namespace wudel
