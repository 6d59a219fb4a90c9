#include "wudel/report/PlotScript.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <sstream>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/SourceDir.h"

namespace wudel {

namespace {

// The scripts print one line on bad input; an uncaught Python error starts with a traceback
// header, whose last line is the one that says what went wrong.
std::string reasonLine(const std::string& err) {
  std::vector<std::string> lines;
  std::istringstream in(err);
  for (std::string l; std::getline(in, l);)
    if (l.find_first_not_of(" \t\r") != std::string::npos) lines.push_back(l);
  if (lines.empty()) return "(nothing on stderr)";
  if (lines.front().rfind("Traceback", 0) == 0) return lines.back();
  return lines.front();
}

}  // namespace

void runPlotScript(const std::string& script, const std::vector<std::string>& args, const std::string& logDir) {
  const std::string path = sourceDir() + "/scripts/" + script;
  if (::access(kPlotPython, X_OK) != 0)
    throw Error(script + ": " + kPlotPython + " not found (Debian python3 and python3-matplotlib; scripts/setup.sh)");
  makeDirs(logDir);
  const std::string outLog = logDir + "/" + script + ".out", errLog = logDir + "/" + script + ".err";
  std::vector<std::string> argv = {kPlotPython, path};
  argv.insert(argv.end(), args.begin(), args.end());
  std::vector<char*> cargs;
  for (auto& a : argv) cargs.push_back(const_cast<char*>(a.c_str()));
  cargs.push_back(nullptr);

  pid_t pid = ::fork();
  if (pid < 0) throw Error("cannot start " + script + ": " + std::strerror(errno));
  if (pid == 0) {
    int out = ::open(outLog.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    int err = ::open(errLog.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    int nul = ::open("/dev/null", O_RDONLY);
    if (out < 0 || err < 0 || nul < 0) _exit(126);
    ::dup2(out, 1);
    ::dup2(err, 2);
    ::dup2(nul, 0);
    ::execv(kPlotPython, cargs.data());
    _exit(127);
  }
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0)
    if (errno != EINTR) throw Error(script + ": lost the child process: " + std::strerror(errno));
  if (WIFEXITED(status) && WEXITSTATUS(status) == 0) return;
  if (WIFEXITED(status) && WEXITSTATUS(status) == 126) throw Error(script + ": cannot write its logs under " + logDir);
  std::string err;
  try {
    err = readFile(errLog);
  } catch (const Error&) {
  }
  std::string how = WIFEXITED(status) ? "exit " + std::to_string(WEXITSTATUS(status))
                                      : "signal " + std::to_string(WIFSIGNALED(status) ? WTERMSIG(status) : 0);
  throw Error("scripts/" + script + " failed (" + how + "): " + reasonLine(err));
}

}  // namespace wudel
