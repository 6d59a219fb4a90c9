#pragma once
#include <atomic>
#include <condition_variable>
#include <map>
#include <mutex>
#include <set>
#include <tuple>
#include <string>
#include <utility>
#include <vector>

#include "wudel/spice/DeckTemplate.h"
#include "wudel/spice/MeasureLog.h"
#include "wudel/spice/ResultCache.h"
#include "wudel/spice/RetryPolicy.h"

namespace wudel {

class Kit;

// One ngspice deck: a template, its values, and what it must report. A deck holds many points
// (a .control loop with alter) because loading the model library costs seconds per process.
struct DeckJob {
  std::string label;                     // for progress and flagged reasons
  DeckTemplate deck;
  DeckVars vars;                         // {{OPTIONS}} and {{MAXSTEP_DIVISOR}} are filled by the engine
  int points = 1;
  std::vector<std::string> measures;     // quantities each point must report
  // When set (one list per point), point i must report pointMeasures[i] instead: a deck that holds
  // measurements of different kinds, e.g. a stop-time search beside the grid points it serves.
  std::vector<std::vector<std::string>> pointMeasures = {};
  // Each analysis of the deck stops after this many time (or sweep) points: its `stop after
  // {{MAX_TIMEPOINTS}}` line. When one was cut there, every flagged point of the deck names the
  // limit. Nothing here is bounded by seconds: a slower machine gets the same result.
  long maxTimePoints = kMaxTimePoints;
  int maxAttempts = 3;                   // rungs of retryLadder() to climb
  // A short deck that takes an ngspice slot only once every other deck of the runAll batches in
  // flight has started: run beside a phase of long decks, it fills the gaps their tail leaves
  // instead of delaying their start.
  bool filler = false;
  // Among decks waiting for a slot in all runAll batches in flight, a higher priority starts first
  // (then the earlier batch, then the order within it). char: an NLDM deck's grid points, so that
  // the longest deck starts first whichever batch it is in; the floor decks 1, since every NLDM
  // deck waits on them and the fo4 decks (0) only on part.
  long priority = 0;
  // The cell netlist ({{CELL_NETLIST}}) with each cell's parallel fingers merged into one device
  // (kit/ParallelDevices.h): the same circuit at a fraction of the model evaluations. The
  // characterisation's decks ask for it; every check (verify's decks) reads the netlist as written,
  // so that a wrong merge would show as a table its check disagrees with. A deck of a mismatch
  // section gets the netlist as written whatever it asks.
  bool mergeParallelFingers = false;
};

struct DeckResult {
  std::string key;
  std::vector<PointResult> points;
  bool fromCache = false;
  bool cancelled = false;
  int ngspiceCalls = 0;
  double cpuSeconds = 0;
  double wallSeconds = 0;
};

struct EngineStats {
  std::atomic<long> ngspiceCalls{0}, cacheHits{0}, decks{0}, flaggedPoints{0};
  std::atomic<long> cpuMillis{0};
  std::atomic<long> pointsSimulated{0};   // points of every ngspice call, retries included
};

// The deck runner: cache lookup, ngspice with retries, per-point flags, cache store.
class Engine {
public:
  // A waiting deck's place in the queue for a slot (see unstarted_).
  using Priority = std::tuple<long, long, long, long>;

  Engine(const Kit& kit, std::string cacheDir, std::string workDir, int workers);

  DeckResult run(const DeckJob& job);
  // Runs all jobs on the pool with a progress line; results in job order. Throws wudel::Error
  // ("interrupted") when cancelled; finished decks are in the cache by then. Independent phases may
  // call runAll from two threads at once: at most `workers` ngspice processes run in all.
  std::vector<DeckResult> runAll(const std::vector<DeckJob>& jobs, const std::string& progressLabel);

  // The expanded text at retry rung 0 and the cache key it gets.
  std::string expand(const DeckJob& job, int attempt) const;
  std::string cacheKey(const std::string& deckText) const;

  // Called before a batch of long decks is handed to the pool from another thread than its
  // fillers, so that fillers arriving first do not take the slots before that batch is counted.
  // Held fillers are let go when a runAll with other decks begins (its unstarted decks then hold
  // them), at the end of any runAll, or by releaseFillers.
  void holdFillers();
  void releaseFillers();

  const EngineStats& stats() const { return stats_; }
  // ngspice processes running now, decks (fillers too) waiting for a slot, and decks of runAll
  // batches not started yet: the states a test waits on to order two batches, instead of a head
  // start in milliseconds.
  int busySlots() const;
  int decksWaiting() const;
  int decksUnstarted() const;
  int workers() const { return workers_; }
  const ResultCache& cache() const { return cache_; }
  // calls.csv beside the work folder (OUT/calls.csv for the CLI): one row per ngspice process
  // (label, retry rung, points, CPU and wall seconds, start in Unix seconds), so that bench/run.sh can say which decks the
  // CPU went to. Not in the work folder, which holds only the decks running now.
  std::string callLogPath() const;

private:
  std::vector<PointResult> simulate(const DeckJob& job, const std::string& text, int attempt,
                                    DeckResult& result, const std::string& key);
  // The netlist a nominal deck reads: the one given with its parallel fingers merged
  // (kit/ParallelDevices.h), written once per source into OUT/netlists/.
  std::string mergedNetlist(const std::string& source) const;
  mutable std::mutex mergedMutex_;
  mutable std::map<std::string, std::string> merged_;  // source path -> merged path
  std::string spinitText_;
  std::string workDir_;
  ResultCache cache_;
  int workers_;
  EngineStats stats_;
  std::mutex callLogMutex_;
  // ngspice slots shared by every runAll in flight.
  mutable std::mutex slotMutex_;
  std::condition_variable slotFreed_;
  int freeSlots_;
  int waiting_ = 0;
  long pendingOthers_ = 0;  // decks of runAll batches, not fillers, that have not started yet
  // Decks (not fillers) that have not taken a slot yet, served smallest first: (-DeckJob::priority,
  // runAll batch in start order, index in its batch, ticket). A freed slot goes to the smallest
  // even while that deck's thread is still busy with the deck before it, so decks start by
  // priority, then batch, then the order the caller gave.
  std::set<Priority> unstarted_;
  long nextBatch_ = 0, nextTicket_ = 0;
  void leaveQueue(const Priority& p);
  bool fillersHeld_ = false;
  void othersStarted(long n);
  void markStarted();
};

}  // namespace wudel
