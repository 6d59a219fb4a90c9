#pragma once
#include <map>
#include <string>
#include <vector>

namespace wudel {

struct SubprocessResult {
  int exitCode = -1;  // -1 when killed by a signal or the timeout
  bool timedOut = false;
  std::string output;  // stdout and stderr together
};

// Runs argv[0] (looked up on PATH) with extra environment variables, stdin from /dev/null.
// Throws wudel::Error when the program is not on PATH.
SubprocessResult runSubprocess(const std::vector<std::string>& argv,
                               const std::map<std::string, std::string>& env, double timeoutSeconds,
                               const std::string& workDir = "");

}  // namespace wudel
