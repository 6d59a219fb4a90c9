#include "wudel/util/Subprocess.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <cstring>
#include <thread>

#include "wudel/util/Error.h"

namespace wudel {

namespace {
bool onPath(const std::string& exe) {
  if (exe.find('/') != std::string::npos) return ::access(exe.c_str(), X_OK) == 0;
  const char* path = std::getenv("PATH");
  std::string p = path ? path : "";
  size_t b = 0;
  while (b <= p.size()) {
    size_t e = p.find(':', b);
    if (e == std::string::npos) e = p.size();
    std::string dir = p.substr(b, e - b);
    if (::access(((dir.empty() ? "." : dir) + "/" + exe).c_str(), X_OK) == 0) return true;
    b = e + 1;
  }
  return false;
}
}  // namespace

SubprocessResult runSubprocess(const std::vector<std::string>& argv,
                               const std::map<std::string, std::string>& env, double timeoutSeconds,
                               const std::string& workDir) {
  if (argv.empty()) throw Error("runSubprocess: empty command");
  if (!onPath(argv[0])) throw Error(argv[0] + " is not on PATH");
  int pipefd[2];
  if (::pipe(pipefd) != 0) throw Error(std::string("pipe: ") + std::strerror(errno));
  pid_t pid = ::fork();
  if (pid < 0) throw Error(std::string("fork: ") + std::strerror(errno));
  if (pid == 0) {
    ::setpgid(0, 0);
    ::close(pipefd[0]);
    ::dup2(pipefd[1], 1);
    ::dup2(pipefd[1], 2);
    int nul = ::open("/dev/null", O_RDONLY);
    if (nul >= 0) ::dup2(nul, 0);
    if (!workDir.empty() && ::chdir(workDir.c_str()) != 0) _exit(126);
    for (auto& kv : env) ::setenv(kv.first.c_str(), kv.second.c_str(), 1);
    std::vector<char*> args;
    for (auto& a : argv) args.push_back(const_cast<char*>(a.c_str()));
    args.push_back(nullptr);
    ::execvp(args[0], args.data());
    _exit(127);
  }
  ::close(pipefd[1]);
  ::fcntl(pipefd[0], F_SETFL, O_NONBLOCK);
  SubprocessResult r;
  auto t0 = std::chrono::steady_clock::now();
  char buf[65536];
  int status = 0;
  bool exited = false;
  while (true) {
    ssize_t n;
    while ((n = ::read(pipefd[0], buf, sizeof buf)) > 0) r.output.append(buf, static_cast<size_t>(n));
    if (exited && n <= 0) break;
    if (!exited && ::waitpid(pid, &status, WNOHANG) == pid) { exited = true; continue; }
    double el = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    if (!exited && timeoutSeconds > 0 && el > timeoutSeconds && !r.timedOut) {
      r.timedOut = true;
      ::kill(-pid, SIGKILL);
    }
    std::this_thread::sleep_for(std::chrono::milliseconds(5));
  }
  ::close(pipefd[0]);
  r.exitCode = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return r;
}

}  // namespace wudel
