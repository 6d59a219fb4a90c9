#include "wudel/verify/ToolProcess.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <filesystem>
#include <cstring>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

ToolRun runTool(const std::vector<std::string>& argv, const std::string& workDirIn,
                const std::map<std::string, std::string>& env) {
  if (argv.empty()) throw Error("runTool: no command");
  makeDirs(workDirIn);
  // The child changes into the folder, so every path it is given must not be relative to ours.
  const std::string workDir = std::filesystem::absolute(workDirIn).string();
  std::string logPath = workDir + "/" + argv[0] + ".log";
  std::vector<char*> args;
  for (auto& a : argv) args.push_back(const_cast<char*>(a.c_str()));
  args.push_back(nullptr);
  pid_t pid = ::fork();
  if (pid < 0) throw Error("cannot start " + argv[0] + ": " + std::strerror(errno));
  if (pid == 0) {
    ::setpgid(0, 0);
    if (::chdir(workDir.c_str()) != 0) _exit(126);
    int fd = ::open(logPath.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (fd < 0) _exit(126);
    ::dup2(fd, 1);
    ::dup2(fd, 2);
    int nul = ::open("/dev/null", O_RDONLY);
    if (nul >= 0) ::dup2(nul, 0);
    for (auto& [k, v] : env) ::setenv(k.c_str(), v.c_str(), 1);
    ::execvp(args[0], args.data());
    _exit(127);
  }
  ::setpgid(pid, pid);
  ToolRun run;
  int status = 0;
  while (::waitpid(pid, &status, 0) < 0 && errno == EINTR) {
  }
  run.exitCode = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  if (run.exitCode == 127) throw Error(argv[0] + " could not be started (not on PATH?)");
  if (run.exitCode == 126) throw Error(argv[0] + ": cannot use work folder " + workDir);
  try {
    run.output = readFile(logPath);
  } catch (const Error&) {
  }
  return run;
}

}  // namespace wudel
