#pragma once
#include <string>
#include <vector>

namespace wudel {

struct StaReadResult {
  bool ran = false;                    // sta exited normally within the time limit
  int cellCount = -1;                  // cells OpenSTA saw in the library (-1: not reported)
  std::vector<std::string> problems;   // every Error / Warning line, verbatim
  std::string output;
  bool clean() const { return ran && problems.empty() && cellCount >= 0; }
};

// Runs sta/read_liberty.tcl (`sta -no_init -exit`, WUDEL_LIB=libPath) in workDir.
StaReadResult staReadLiberty(const std::string& libPath, const std::string& workDir);
// sta/read_liberty.tcl's output judged against the cell groups of the file it read: every Error or
// Warning line, a non-zero exit, and a cell count missing or other than `libraryCells` are problems.
StaReadResult judgeStaRead(const std::string& output, int exitCode, int libraryCells);
// The `cell (` groups of a Liberty text.
int libertyCellCount(const std::string& text);

struct YosysMapResult {
  bool mapped = false;                 // yosys exited 0 and stat reported the mapped cells
  int cellCount = -1;
  std::vector<std::string> problems;   // ERROR / Warning lines
  std::string output;
};

// Yosys's log of a map (synth, abc -liberty, stat -liberty) judged: problem lines (ERROR, Warning,
// abc's own errors and failed assertions), the cell count of the last stat, and a gate left as a
// Yosys internal cell ($_AND_, ...) as a problem. No cell count found is a problem too.
// `mapped` is left false: the caller adds the exit status and its own conditions.
YosysMapResult parseYosysMap(const std::string& output);

// Maps yosys/adder4.v with yosys/map_adder.tcl (synth, abc -liberty, stat -liberty) onto libPath.
YosysMapResult yosysMapAdder(const std::string& libPath, const std::string& workDir);

// The timing scripts echo OpenSTA's own "Path Type" of each report as "@@ path_type [<edge>] <type>".
// Empty when there is at least one such line and every one names the spec's sta.path_delay (max):
// else the problem, in one line. An early (min) arrival standing where the late one belongs would
// pass a path gate it should fail, so a report of the wrong kind is no figure at all.
std::string pathTypeProblem(const std::string& output);
// The same against `want` (min: the statistical path's early arrivals, compared with the Monte
// Carlo's lower quantile; every other timing is the spec's).
std::string pathTypeProblem(const std::string& output, const std::string& want);

// The project's script folders (sta/, yosys/) live in the source tree.
std::string toolScriptPath(const std::string& rel);

}  // namespace wudel
