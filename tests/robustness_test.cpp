// Robustness of the CLI itself (issue 9 part 3): the built `wudel` binary runs as a subprocess,
// is killed mid-run, shares a cache with a second run, and meets a missing simulator, a missing
// kit and an output folder it cannot write.
#include <gtest/gtest.h>
#include <signal.h>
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
#include "wudel/util/Files.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

const std::string kConfig = test::casePath("configs/robust_inv.yaml");

std::string tempRoot(const std::string& tag) {
  auto d = fs::temp_directory_path() / ("wudel-robust-" + tag + "-" + std::to_string(::getpid()));
  fs::remove_all(d);
  fs::create_directories(d);
  return d.string();
}

// Starts `wudel args...` with stdout/stderr in files; env entries override the environment.
pid_t spawn(const std::vector<std::string>& args, const std::string& logStem,
            const std::map<std::string, std::string>& env = {}) {
  pid_t pid = ::fork();
  if (pid == 0) {
    for (auto& [k, v] : env) ::setenv(k.c_str(), v.c_str(), 1);
    ::setenv("WUDEL_PROGRESS", "0", 1);
    if (!std::freopen((logStem + ".out").c_str(), "w", stdout)) _exit(120);
    if (!std::freopen((logStem + ".err").c_str(), "w", stderr)) _exit(120);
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
             const std::map<std::string, std::string>& env = {}) {
  return waitExit(spawn(args, logStem, env));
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
  pid_t refPid = spawn({"char", "--config", kConfig, "--out", ref}, root + "/ref");
  pid_t pid = spawn({"char", "--config", kConfig, "--out", killed}, root + "/killed");
  // Kill once two decks are in the cache and more are still to run (the job has four).
  auto t0 = std::chrono::steady_clock::now();
  while (cacheEntries(killed + "/cache").size() < 2) {
    ASSERT_LT(std::chrono::steady_clock::now() - t0, std::chrono::seconds(120)) << "no cache entry appeared";
    ASSERT_EQ(::waitpid(pid, nullptr, WNOHANG), 0) << "wudel ended before it could be killed";
    std::this_thread::sleep_for(std::chrono::milliseconds(50));
  }
  ASSERT_EQ(::kill(pid, SIGKILL), 0);
  EXPECT_EQ(waitExit(pid), -SIGKILL);
  size_t before = cacheEntries(killed + "/cache").size();
  EXPECT_LT(before, 4u) << "killed too late to be mid-run";
  EXPECT_FALSE(fs::exists(killed + "/lib/tt_025C_1v80.lib"));
  // The ngspice it had started must not outlive it.
  std::this_thread::sleep_for(std::chrono::milliseconds(500));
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
  std::string empty = root + "/empty", partial = root + "/partial";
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

// A full disk mid-run: a 16 KiB tmpfs takes the first decks' cache entries, then fills up.
TEST(Robustness, OutputDiskFullMidRun) {
  std::string root = tempRoot("full");
  std::string mnt = root + "/mnt";
  fs::create_directories(mnt);
  if (std::system(("mount -t tmpfs -o size=16k tmpfs " + mnt + " 2>/dev/null").c_str()) != 0) {
    fs::remove_all(root);
    GTEST_SKIP() << "cannot mount a tmpfs here (needs root); the unwritable --out test still runs";
  }
  int rc = runWudel({"char", "--config", kConfig, "--out", mnt + "/out"}, root + "/run");
  EXPECT_NE(rc, 0);
  auto msg = messageLines(root + "/run");
  ASSERT_EQ(msg.size(), 1u) << readFile(root + "/run.err");
  EXPECT_NE(msg[0].find("No space left on device"), std::string::npos) << msg[0];
  EXPECT_EQ(lines(readFile(root + "/run.err")).back(), msg[0]) << "the reason is the last word";
  // What it did write is whole: cache entries parse, no work folder is left half written.
  for (auto& p : cacheEntries(mnt + "/out/cache")) EXPECT_TRUE(ResultCache::deserialise(readFile(p)).has_value()) << p;
  if (fs::exists(mnt + "/out/work"))
    for (auto& e : fs::directory_iterator(mnt + "/out/work")) ADD_FAILURE() << "left behind: " << e.path();
  EXPECT_EQ(processesUnder(mnt), 0);
  std::system(("umount " + mnt).c_str());
  fs::remove_all(root);
}
