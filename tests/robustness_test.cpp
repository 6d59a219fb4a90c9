// Robustness of the CLI itself: the built `wudel` binary runs as a subprocess,
// is killed mid-run, shares a cache with a second run, and meets a missing simulator, a missing
// kit, an output folder it cannot create and a disk that fills mid-run.
#include <gtest/gtest.h>
#include <signal.h>
#include <sys/prctl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <thread>

#include "TestPaths.h"
#include "wudel/spice/ResultCache.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

const std::string kConfig = test::casePath("configs/robust_inv.yaml");

std::string tempRoot(const std::string& tag) { return test::freshDir("robust-" + tag); }

// Starts `wudel args...` with stdout/stderr in files; env entries override the environment.
// fileSizeLimit > 0: no file wudel (or the ngspice it starts) writes may grow beyond that many
// bytes, and a write past it fails with EFBIG ("File too large") instead of raising SIGXFSZ.
pid_t spawn(const std::vector<std::string>& args, const std::string& logStem,
            const std::map<std::string, std::string>& env = {}, rlim_t fileSizeLimit = 0) {
  pid_t pid = ::fork();
  if (pid == 0) {
    for (auto& [k, v] : env) ::setenv(k.c_str(), v.c_str(), 1);
    ::setenv("WUDEL_PROGRESS", "0", 1);
    if (!std::freopen((logStem + ".out").c_str(), "w", stdout)) _exit(120);
    if (!std::freopen((logStem + ".err").c_str(), "w", stderr)) _exit(120);
    if (fileSizeLimit > 0) {
      struct rlimit lim {fileSizeLimit, fileSizeLimit};
      if (::signal(SIGXFSZ, SIG_IGN) == SIG_ERR || ::setrlimit(RLIMIT_FSIZE, &lim) != 0) _exit(122);
    }
    std::vector<char*> argv{const_cast<char*>(WUDEL_BINARY)};
    for (auto& a : args) argv.push_back(const_cast<char*>(a.c_str()));
    argv.push_back(nullptr);
    ::execv(WUDEL_BINARY, argv.data());
    _exit(121);
  }
  return pid;
}

int waitExit(pid_t pid) {
  int status = 0;
  ::waitpid(pid, &status, 0);
  return WIFEXITED(status) ? WEXITSTATUS(status) : -WTERMSIG(status);
}

int runWudel(const std::vector<std::string>& args, const std::string& logStem,
             const std::map<std::string, std::string>& env = {}, rlim_t fileSizeLimit = 0) {
  return waitExit(spawn(args, logStem, env, fileSizeLimit));
}

std::vector<std::string> lines(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  for (std::string l; std::getline(in, l);) out.push_back(l);
  return out;
}

// stderr lines other than the progress lines ("[label] n/m decks ...").
std::vector<std::string> messageLines(const std::string& logStem) {
  std::vector<std::string> out;
  for (auto& l : lines(readFile(logStem + ".err")))
    if (l.empty() || l[0] != '[') out.push_back(l);
  return out;
}

std::vector<std::string> cacheEntries(const std::string& dir) {
  std::vector<std::string> out;
  if (!fs::exists(dir)) return out;
  for (auto& e : fs::recursive_directory_iterator(dir))
    if (e.is_regular_file() && e.path().extension() == ".txt") out.push_back(e.path().string());
  return out;
}

// Every entry a reader can find (KEY.txt) must parse whole: a half entry would be a lost value.
void expectCacheWhole(const std::string& dir) {
  auto entries = cacheEntries(dir);
  EXPECT_FALSE(entries.empty()) << dir;
  for (auto& p : entries) EXPECT_TRUE(ResultCache::deserialise(readFile(p)).has_value()) << "corrupt cache entry " << p;
}

// The outputs a rerun must reproduce byte for byte.
std::map<std::string, std::string> outputs(const std::string& out) {
  std::map<std::string, std::string> m;
  for (auto sub : {"lib", "char"}) {
    if (!fs::exists(out + "/" + sub)) continue;
    for (auto& e : fs::recursive_directory_iterator(out + "/" + sub))
      if (e.is_regular_file()) m[fs::relative(e.path(), out).string()] = readFile(e.path().string());
  }
  return m;
}

void expectSameOutputs(const std::string& a, const std::string& b) {
  auto ma = outputs(a), mb = outputs(b);
  EXPECT_TRUE(ma.count("char/tables.csv"));
  EXPECT_TRUE(ma.count("lib/tt_025C_1v80.lib"));
  EXPECT_TRUE(ma.count("lib/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib"));
  ASSERT_EQ(ma.size(), mb.size());
  for (auto& [name, text] : ma) {
    ASSERT_TRUE(mb.count(name)) << name;
    EXPECT_TRUE(text == mb[name]) << name << " differs between " << a << " and " << b;
  }
}

// Processes (an orphaned ngspice) whose working folder lies under dir.
int processesUnder(const std::string& dir) {
  int n = 0;
  for (auto& e : fs::directory_iterator("/proc")) {
    std::error_code ec;
    auto cwd = fs::read_symlink(e.path() / "cwd", ec);
    if (!ec && cwd.string().rfind(dir, 0) == 0) ++n;
  }
  return n;
}

// While one lives, processes orphaned below this one (an ngspice whose wudel died) are handed to
// this process rather than to init, so that the test can wait for each to end and read how.
struct AdoptOrphans {
  AdoptOrphans() { EXPECT_EQ(::prctl(PR_SET_CHILD_SUBREAPER, 1), 0); }
  ~AdoptOrphans() { ::prctl(PR_SET_CHILD_SUBREAPER, 0); }
};

// Waits for every child of this process but `except` (the adopted orphans: a dead child hands its
// own over before its exit status can be read) and returns their wait statuses.
std::vector<int> reapAdopted(pid_t except) {
  std::vector<int> statuses;
  for (auto& e : fs::directory_iterator("/proc")) {
    pid_t pid = static_cast<pid_t>(std::strtol(e.path().filename().c_str(), nullptr, 10));
    if (pid <= 0 || pid == except) continue;
    std::string stat;
    try {
      stat = readFile(e.path().string() + "/stat");
    } catch (const Error&) {
      continue;  // ended meanwhile
    }
    // "pid (comm) state ppid ...": comm may hold spaces, so read after its closing parenthesis.
    std::istringstream in(stat.substr(stat.rfind(')') + 1));
    std::string state;
    pid_t ppid = 0;
    if (!(in >> state >> ppid) || ppid != ::getpid()) continue;
    int status = 0;
    if (::waitpid(pid, &status, 0) == pid) statuses.push_back(status);
  }
  return statuses;
}

long statCount(const std::string& logStem, const std::string& what) {
  for (auto& l : lines(readFile(logStem + ".err"))) {
    auto p = l.find(" " + what);
    if (l.rfind("wudel char: ", 0) == 0 && p != std::string::npos) {
      auto b = l.rfind(", ", p);
      return std::strtol(l.c_str() + b + 2, nullptr, 10);
    }
  }
  return -1;
}

std::string configWithCache(const std::string& root, const std::string& cacheDir) {
  std::string text = readFile(kConfig) + "cache_dir: " + cacheDir + "\n";
  std::string path = root + "/shared_cache.yaml";
  writeFileAtomic(path, text);
  return path;
}

}  // namespace

TEST(Robustness, SigkillMidRunThenRerunMatchesUninterrupted) {
  std::string root = tempRoot("kill");
  std::string ref = root + "/ref", killed = root + "/killed";
  AdoptOrphans adopt;
  pid_t refPid = spawn({"char", "--config", kConfig, "--out", ref}, root + "/ref");
  pid_t pid = spawn({"char", "--config", kConfig, "--out", killed}, root + "/killed");
  // Kill once two decks are in the cache and more are still to run (the job has four). The loop
  // ends either way: wudel ends by itself if it never writes a second entry.
  while (cacheEntries(killed + "/cache").size() < 2) {
    ASSERT_EQ(::waitpid(pid, nullptr, WNOHANG), 0) << "wudel ended before it could be killed";
    std::this_thread::sleep_for(std::chrono::milliseconds(50));
  }
  ASSERT_EQ(::kill(pid, SIGKILL), 0);
  EXPECT_EQ(waitExit(pid), -SIGKILL);
  size_t before = cacheEntries(killed + "/cache").size();
  EXPECT_LT(before, 4u) << "killed too late to be mid-run";
  EXPECT_FALSE(fs::exists(killed + "/lib/tt_025C_1v80.lib"));
  // The ngspice it had started must not outlive it: each was killed with it (SIGKILL on its
  // parent's death, or its own exit 126 when forked just before), not left to finish its deck.
  for (int st : reapAdopted(refPid))
    EXPECT_TRUE((WIFSIGNALED(st) && WTERMSIG(st) == SIGKILL) || (WIFEXITED(st) && WEXITSTATUS(st) == 126))
        << "an ngspice outlived the killed wudel and ended with status " << st;
  EXPECT_EQ(processesUnder(fs::canonical(killed).string()), 0) << "orphaned ngspice still running";
  expectCacheWhole(killed + "/cache");

  ASSERT_EQ(runWudel({"char", "--config", kConfig, "--out", killed}, root + "/rerun"), 0)
      << readFile(root + "/rerun.err");
  EXPECT_GE(statCount(root + "/rerun", "cache hits"), static_cast<long>(before)) << "the rerun did not resume";
  ASSERT_EQ(waitExit(refPid), 0) << readFile(root + "/ref.err");
  expectSameOutputs(ref, killed);
  expectCacheWhole(killed + "/cache");
  EXPECT_EQ(cacheEntries(killed + "/cache").size(), cacheEntries(ref + "/cache").size());
  fs::remove_all(root);
}

TEST(Robustness, TwoRunsSharingOneCache) {
  std::string root = tempRoot("shared");
  std::string cfg = configWithCache(root, root + "/cache");
  pid_t a = spawn({"char", "--config", cfg, "--out", root + "/a"}, root + "/a");
  pid_t b = spawn({"char", "--config", cfg, "--out", root + "/b"}, root + "/b");
  ASSERT_EQ(waitExit(a), 0) << readFile(root + "/a.err");
  ASSERT_EQ(waitExit(b), 0) << readFile(root + "/b.err");
  expectSameOutputs(root + "/a", root + "/b");
  expectCacheWhole(root + "/cache");
  EXPECT_FALSE(fs::exists(root + "/a/cache")) << "cache_dir was not used";
  // A third run finds every deck in the shared cache.
  ASSERT_EQ(runWudel({"char", "--config", cfg, "--out", root + "/c"}, root + "/c"), 0);
  EXPECT_EQ(statCount(root + "/c", "ngspice calls"), 0);
  expectSameOutputs(root + "/a", root + "/c");
  fs::remove_all(root);
}

TEST(Robustness, NgspiceMissingFromPath) {
  std::string root = tempRoot("nospice");
  fs::create_directories(root + "/bin");  // a PATH with no ngspice; wudel needs nothing else on it
  int rc = runWudel({"char", "--config", kConfig, "--out", root + "/out"}, root + "/run", {{"PATH", root + "/bin"}});
  EXPECT_NE(rc, 0);
  auto msg = lines(readFile(root + "/run.err"));
  ASSERT_EQ(msg.size(), 1u) << readFile(root + "/run.err");
  EXPECT_NE(msg[0].find("ngspice is not on PATH"), std::string::npos) << msg[0];
  EXPECT_FALSE(fs::exists(root + "/out"));
  fs::remove_all(root);
}

TEST(Robustness, KitMissingOrIncomplete) {
  std::string root = tempRoot("kit");
  // An empty kit root, and one whose models are there but whose cell netlist is missing.
  std::string empty = root + "/nokit", partial = root + "/partial";
  fs::create_directories(empty);
  std::string real = defaultPdkRoot() + "/sky130A";
  fs::create_directories(partial + "/sky130A/libs.tech");
  fs::create_symlink(real + "/libs.tech/combined", partial + "/sky130A/libs.tech/combined");
  for (auto& [kitRoot, missing] : {std::pair{empty, std::string("sky130.lib.spice")},
                                   std::pair{partial, std::string("sky130_fd_sc_hd.spice")}}) {
    std::string cfg = root + "/kit.yaml";
    writeFileAtomic(cfg, readFile(kConfig) + "pdk_root: " + kitRoot + "\n");
    int rc = runWudel({"char", "--config", cfg, "--out", root + "/out"}, root + "/run");
    EXPECT_NE(rc, 0);
    auto msg = lines(readFile(root + "/run.err"));
    ASSERT_EQ(msg.size(), 1u) << readFile(root + "/run.err");
    EXPECT_NE(msg[0].find("kit: missing file"), std::string::npos) << msg[0];
    EXPECT_NE(msg[0].find(missing), std::string::npos) << msg[0];
    EXPECT_FALSE(fs::exists(root + "/out"));
  }
  fs::remove_all(root);
}

// Tests run as root here, where a chmod 0555 folder still takes writes: an --out below a regular
// file is a folder that cannot be created whoever runs the test.
TEST(Robustness, OutputFolderCannotBeCreated) {
  std::string root = tempRoot("noout");
  writeFileAtomic(root + "/file.txt", "x\n");
  int rc = runWudel({"char", "--config", kConfig, "--out", root + "/file.txt/sub"}, root + "/run");
  EXPECT_NE(rc, 0);
  auto msg = lines(readFile(root + "/run.err"));
  ASSERT_EQ(msg.size(), 1u) << readFile(root + "/run.err");
  EXPECT_NE(msg[0].find("cannot create folder"), std::string::npos) << msg[0];
  EXPECT_NE(msg[0].find("file.txt/sub"), std::string::npos) << msg[0];
  EXPECT_EQ(readFile(root + "/file.txt"), "x\n");
  EXPECT_EQ(std::distance(fs::directory_iterator(root), fs::directory_iterator()), 3) << "file.txt, run.out, run.err only";
  fs::remove_all(root);
}

namespace {

// What a run that failed on a write leaves in `out`: nothing partial. No temporary file (a
// half-written file under its own name is ruled out by writeFileAtomic's rename, a leftover
// temporary is what a failed write would leave), every cache entry a reader finds parses, no
// deck folder under work/, and no process of its own still running or handed to this one.
void expectNothingPartial(const std::string& out) {
  for (auto& e : fs::recursive_directory_iterator(out))
    EXPECT_EQ(e.path().filename().string().find(".tmp."), std::string::npos) << "left behind: " << e.path();
  for (auto& p : cacheEntries(out + "/cache"))
    EXPECT_TRUE(ResultCache::deserialise(readFile(p)).has_value()) << "corrupt cache entry " << p;
  if (fs::exists(out + "/work"))
    for (auto& e : fs::directory_iterator(out + "/work")) ADD_FAILURE() << "left behind: " << e.path();
  EXPECT_EQ(processesUnder(fs::canonical(out).string()), 0);
  EXPECT_TRUE(reapAdopted(0).empty()) << "wudel ended with a process of its own still running";
}

// The one message line of a run that failed on a write: it names the file and the reason, and is
// the last line on stderr. Returns the file it names.
std::string writeFailure(const std::string& logStem) {
  auto msg = messageLines(logStem);
  EXPECT_EQ(msg.size(), 1u) << readFile(logStem + ".err");
  if (msg.empty()) return "";
  EXPECT_EQ(lines(readFile(logStem + ".err")).back(), msg[0]) << "the reason is the last word";
  const std::string head = "wudel char: cannot write ", tail = ": File too large";
  EXPECT_EQ(msg[0].rfind(head, 0), 0u) << msg[0];
  EXPECT_TRUE(msg[0].size() > head.size() + tail.size() &&
              msg[0].compare(msg[0].size() - tail.size(), tail.size(), tail) == 0)
      << msg[0];
  if (msg[0].size() <= head.size() + tail.size()) return "";
  return msg[0].substr(head.size(), msg[0].size() - head.size() - tail.size());
}

}  // namespace

// A full disk mid-run, without mounting one: the file size limit (RLIMIT_FSIZE) makes every write
// past kFull bytes fail with EFBIG in wudel and in the ngspice it starts. Measured on this job
// (bytes): the floor deck writes deck.sp 3.2-3.4 k, ngspice.log 5.5 k and a cache entry of 4.2 k,
// all under the limit; the cell library with its parallel fingers merged, which the NLDM decks read
// (out/netlists/, 786 k), is over it, as is each NLDM deck's deck.sp (10.5-18.4 k) and log
// (31-131 k), so a cold run fails after one deck has run and been cached. No limit lets every log and cache entry
// (17.5 k) through but not the outputs (tables.csv 12.7 k, each Liberty 6.9 k): a rerun served
// from the cache, which writes no deck, fails on char/tables.csv, written before the Liberty files.
TEST(Robustness, OutputDiskFullMidRun) {
  constexpr rlim_t kFull = 8192;
  std::string root = tempRoot("full");
  std::string out = root + "/out";
  AdoptOrphans adopt;

  // Cold: the floor deck runs and is cached, the merged netlist the next deck reads cannot be written.
  EXPECT_NE(runWudel({"char", "--config", kConfig, "--out", out}, root + "/cold", {}, kFull), 0);
  std::string failed = writeFailure(root + "/cold");
  EXPECT_EQ(failed.rfind(out + "/netlists/", 0), 0u) << failed;
  EXPECT_NE(failed.find(".parallel-merged."), std::string::npos) << failed;
  EXPECT_FALSE(fs::exists(failed));
  EXPECT_EQ(cacheEntries(out + "/cache").size(), 1u) << "the floor deck was to be cached whole before the fault";
  EXPECT_FALSE(fs::exists(out + "/char/tables.csv"));
  EXPECT_FALSE(fs::exists(out + "/lib"));
  expectNothingPartial(out);

  // With room again the run resumes from the entry the fault left, and completes.
  ASSERT_EQ(runWudel({"char", "--config", kConfig, "--out", out}, root + "/whole"), 0) << readFile(root + "/whole.err");
  EXPECT_GE(statCount(root + "/whole", "cache hits"), 1);
  auto whole = outputs(out);
  ASSERT_TRUE(whole.count("char/tables.csv"));
  ASSERT_GT(whole["char/tables.csv"].size(), kFull) << "the rerun below would not fail on tables.csv";

  // Warm: every deck from the cache, the fault hits an output; the whole files stay as they were.
  EXPECT_NE(runWudel({"char", "--config", kConfig, "--out", out}, root + "/warm", {}, kFull), 0);
  EXPECT_EQ(writeFailure(root + "/warm"), out + "/char/tables.csv");
  auto after = outputs(out);
  EXPECT_EQ(after.size(), whole.size());
  for (auto& [name, text] : whole) EXPECT_TRUE(after[name] == text) << name << " changed by the failed run";
  expectNothingPartial(out);
  fs::remove_all(root);
}
