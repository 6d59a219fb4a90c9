#include "wudel/spice/NgspiceProcess.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/prctl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <chrono>
#include <cstdlib>
#include <cstring>
#include <mutex>
#include <set>
#include <thread>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

namespace {
std::atomic<bool> gCancel{false};

bool onPath(const std::string& exe) {
  const char* path = std::getenv("PATH");
  if (!path) return false;
  std::string p(path);
  size_t b = 0;
  while (b <= p.size()) {
    size_t e = p.find(':', b);
    if (e == std::string::npos) e = p.size();
    std::string dir = p.substr(b, e - b);
    if (dir.empty()) dir = ".";
    if (::access((dir + "/" + exe).c_str(), X_OK) == 0) return true;
    b = e + 1;
  }
  return false;
}

// ngspice spends about half of its model-library load in glibc's malloc/free (perf: _int_malloc,
// malloc_consolidate, calloc, free); with jemalloc preloaded the same load took 4.8 s instead of
// 8.8 s CPU and the simulation gives the same numbers. Used when Debian's libjemalloc2 is
// installed; WUDEL_NGSPICE_MALLOC=system keeps glibc's.
std::string jemallocPath() {
  const char* choice = std::getenv("WUDEL_NGSPICE_MALLOC");
  if (choice && std::string(choice) == "system") return "";
  for (const char* p : {"/usr/lib/x86_64-linux-gnu/libjemalloc.so.2", "/usr/lib/aarch64-linux-gnu/libjemalloc.so.2",
                        "/usr/lib64/libjemalloc.so.2", "/usr/lib/libjemalloc.so.2"})
    if (::access(p, R_OK) == 0) return p;
  return "";
}
}  // namespace

const std::string& ngspiceAllocator() {
  static const std::string path = jemallocPath();
  return path;
}

// Only sets a flag, so that a signal handler may call it: each runner polls the flag and ends
// its own ngspice within 20 ms.
void cancelAllNgspice() { gCancel = true; }
bool ngspiceCancelled() { return gCancel; }
void resetNgspiceCancel() { gCancel = false; }

ProcessOutcome runNgspice(const std::string& workDir, const std::string& deckFile) {
  if (!onPath("ngspice")) throw Error("ngspice is not on PATH");
  ProcessOutcome out;
  if (gCancel) { out.cancelled = true; return out; }
  std::string logPath = workDir + "/ngspice.log";
  auto t0 = std::chrono::steady_clock::now();
  pid_t parent = ::getpid();
  const std::string& preload = ngspiceAllocator();
  pid_t pid = ::fork();
  if (pid < 0) throw Error(std::string("cannot fork ngspice: ") + std::strerror(errno));
  if (pid == 0) {
    ::setpgid(0, 0);
    // ngspice sits in its own process group, so a SIGKILLed WUDEL would leave it running for
    // minutes; it dies with the thread that started it instead.
    ::prctl(PR_SET_PDEATHSIG, SIGKILL);
    if (::getppid() != parent) _exit(126);
    if (::chdir(workDir.c_str()) != 0) _exit(126);
    // stdout and stderr in separate files: ngspice's stdout to a file is block-buffered, so a
    // stderr note ("Starting dynamic gmin stepping") landed inside an "@@" line at a 4 KiB
    // boundary and lost that point's value. Its "meas ... failed!" lines are on stdout.
    int fd = ::open("ngspice.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
    int efd = ::open("ngspice.err", O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (fd < 0 || efd < 0) _exit(126);
    ::dup2(fd, 1);
    ::dup2(efd, 2);
    int nul = ::open("/dev/null", O_RDONLY);
    if (nul >= 0) ::dup2(nul, 0);
    ::setenv("OMP_NUM_THREADS", "1", 1);
    if (!preload.empty()) ::setenv("LD_PRELOAD", preload.c_str(), 1);
    ::execlp("ngspice", "ngspice", "-b", deckFile.c_str(), static_cast<char*>(nullptr));
    _exit(127);
  }
  ::setpgid(pid, pid);
  int status = 0;
  struct rusage ru {};
  while (true) {
    pid_t r = ::wait4(pid, &status, WNOHANG, &ru);
    if (r == pid) break;
    if (gCancel && !out.cancelled) { out.cancelled = true; ::kill(-pid, SIGKILL); }
    std::this_thread::sleep_for(std::chrono::milliseconds(20));
  }
  out.wallSeconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  out.cpuSeconds = ru.ru_utime.tv_sec + ru.ru_utime.tv_usec * 1e-6 + ru.ru_stime.tv_sec + ru.ru_stime.tv_usec * 1e-6;
  out.exitCode = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  if (out.exitCode == 127) throw Error("ngspice could not be started");
  try {
    out.output = readFile(logPath);
    std::string err = readFile(workDir + "/ngspice.err");
    if (!err.empty()) {
      // stderr after stdout: its errors still name a failure in the kept log, but no longer
      // attach to an "@@" line they did not precede.
      out.output += "\n* ngspice stderr:\n" + err;
      writeFileAtomic(logPath, out.output);
    }
  } catch (const Error&) {
  }
  return out;
}

const std::string& ngspiceVersion() {
  static std::once_flag once;
  static std::string version;
  std::call_once(once, [] {
    if (!onPath("ngspice")) return;
    FILE* p = ::popen("ngspice -v 2>&1", "r");
    if (!p) return;
    char buf[512];
    std::string all;
    while (std::fgets(buf, sizeof buf, p)) all += buf;
    ::pclose(p);
    auto pos = all.find("ngspice-");
    if (pos != std::string::npos) version = all.substr(pos, all.find('\n', pos) - pos);
  });
  if (version.empty()) throw Error("ngspice is not on PATH (or `ngspice -v` printed no version)");
  return version;
}

}  // namespace wudel
