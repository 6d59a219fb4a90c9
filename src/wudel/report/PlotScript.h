#pragma once
#include <string>
#include <vector>

namespace wudel {

// Debian's python3, which has python3-matplotlib (scripts/setup.sh); the python3 first on PATH
// may be another one without it.
constexpr const char* kPlotPython = "/usr/bin/python3";

// Runs `/usr/bin/python3 scripts/<script> args...` from the source tree to its end (no time limit:
// a plot is a few seconds), its stdout and stderr kept apart in logDir/<script>.{out,err}.
// Throws wudel::Error, one line naming the script and the first line of its stderr, when it
// cannot start or exits non-zero.
void runPlotScript(const std::string& script, const std::vector<std::string>& args, const std::string& logDir);

}  // namespace wudel
