#pragma once
#include <map>
#include <string>
#include <vector>

namespace wudel {

struct ToolRun {
  int exitCode = -1;      // -1 when not exited normally
  std::string output;     // stdout and stderr together
};

// Runs argv[0] (found on PATH) in workDir with extra environment variables, stdin from /dev/null,
// until it ends: no clock decides a tool's result. Throws wudel::Error when the tool cannot be
// started.
ToolRun runTool(const std::vector<std::string>& argv, const std::string& workDir,
                const std::map<std::string, std::string>& env);

}  // namespace wudel
