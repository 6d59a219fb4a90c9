#pragma once
#include <string>

namespace wudel {

struct ProcessOutcome {
  int exitCode = -1;        // -1 when killed
  bool cancelled = false;
  double cpuSeconds = 0;    // user + system of the ngspice process
  double wallSeconds = 0;
  std::string output;       // stdout and stderr together
};

// Runs `ngspice -b deck.sp` in workDir (which must hold the deck and .spiceinit) with
// OMP_NUM_THREADS=1 and jemalloc preloaded where installed, in its own process group so that Ctrl-C reaches WUDEL, which ends it.
// Throws wudel::Error when ngspice cannot be started (e.g. not on PATH).
// Which allocator the ngspice processes use: the preloaded library's path, or "" for glibc's.
const std::string& ngspiceAllocator();

// No clock ends it: a deck bounds itself by count (ngspice's iteration limits, `stop after`).
ProcessOutcome runNgspice(const std::string& workDir, const std::string& deckFile);

// Asks every running ngspice to stop (SIGINT handler and tests use it).
void cancelAllNgspice();
bool ngspiceCancelled();
void resetNgspiceCancel();

// `ngspice -v`, first line with a version; throws wudel::Error when ngspice is missing.
const std::string& ngspiceVersion();

}  // namespace wudel
