#pragma once
#include <map>
#include <string>
#include <vector>

namespace wudel {

struct ToolRun {
  int exitCode = -1;      // -1 when killed (timeout) or not exited normally
  bool timedOut = false;
  std::string output;     // stdout and stderr together
};

// Runs argv[0] (found on PATH) in workDir with extra environment variables, stdin from /dev/null,
// in its own process group so that a timeout ends the whole tree. Throws wudel::Error when the
// tool cannot be started.
ToolRun runTool(const std::vector<std::string>& argv, const std::string& workDir,
                const std::map<std::string, std::string>& env, double timeoutSeconds);

}  // namespace wudel
