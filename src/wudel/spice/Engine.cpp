#include "wudel/spice/Engine.h"

#include <cstdlib>
#include <unistd.h>

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <thread>

#include "wudel/engine/Progress.h"
#include "wudel/engine/ThreadPool.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/ParallelDevices.h"
#include "wudel/spice/ModelFiles.h"
#include "wudel/spice/NgspiceProcess.h"
#include "wudel/spice/LibrarySection.h"
#include "wudel/spice/RetryPolicy.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/Hash.h"

namespace fs = std::filesystem;

namespace wudel {

Engine::Engine(const Kit& kit, std::string cacheDir, std::string workDir, int workers)
    : workDir_(std::move(workDir)), cache_(std::move(cacheDir)), workers_(workers < 1 ? 1 : workers) {
  freeSlots_ = workers_;
  try {
    spinitText_ = readFile(kit.spinit());
  } catch (const Error&) {
    throw Error("kit: cannot read " + kit.spinit());
  }
}

std::string Engine::callLogPath() const {
  fs::path parent = fs::path(workDir_).parent_path();
  return (parent.empty() ? fs::path(".") : parent).string() + "/calls.csv";
}

namespace {

// A deck of a mismatch section (tt_mm, ..., mc) draws each finger's threshold on its own.
bool drawsMismatch(const DeckVars& vars) {
  for (const char* k : {"PROCESS", "SECTION"}) {
    auto it = vars.find(k);
    if (it != vars.end() && (it->second.find("_mm") != std::string::npos || it->second == "mc")) return true;
  }
  return false;
}

}  // namespace

std::string Engine::mergedNetlist(const std::string& source) const {
  std::lock_guard<std::mutex> lock(mergedMutex_);
  auto it = merged_.find(source);
  if (it != merged_.end()) return it->second;
  std::string text;
  try {
    text = readFile(source);
  } catch (const Error&) {
    throw Error("deck reads a cell netlist that cannot be read: " + source);
  }
  const ParallelMerge m = mergeParallelDevices(text);
  fs::path parent = fs::path(workDir_).parent_path();
  const fs::path dir = (parent.empty() ? fs::path(".") : parent) / "netlists";
  makeDirs(dir.string());
  // Named by its content: two runs (or a planted fault's copy of a run) write the same file name.
  const std::string path = fs::absolute(dir / (fs::path(source).stem().string() + ".parallel-merged." +
                                               sha256Hex(m.text).substr(0, 16) + ".spice")).lexically_normal().string();
  const std::string body = "* " + source + " with the parallel fingers of each cell merged into one device with m=N\n"
                        "* (src/wudel/kit/ParallelDevices.h): " + std::to_string(m.devicesBefore) + " transistors written as " +
                        std::to_string(m.devicesAfter) + ". Nominal decks read it; Monte Carlo decks read the source.\n" + m.text;
  // A run served from the cache writes nothing it already has (an earlier run's copy, same name, same text).
  bool have = false;
  if (fs::exists(path)) {
    try {
      have = readFile(path) == body;
    } catch (const Error&) {
    }
  }
  if (!have) writeFileAtomic(path, body);
  merged_[source] = path;
  return path;
}

std::string Engine::expand(const DeckJob& job, int attempt) const {
  const auto& rung = retryLadder().at(static_cast<size_t>(attempt));
  DeckVars vars = job.vars;
  if (auto it = vars.find("CELL_NETLIST"); job.mergeParallelFingers && it != vars.end() && !drawsMismatch(vars))
    it->second = mergedNetlist(it->second);
  vars["OPTIONS"] = rung.options;
  vars["MAXSTEP_DIVISOR"] = std::to_string(rung.maxstepDivisor);
  vars["MAX_TIMEPOINTS"] = std::to_string(job.maxTimePoints);
  // Every deck is bounded by count: a template without the limit could run for ever.
  if (job.deck.text().find("stop after {{MAX_TIMEPOINTS}}") == std::string::npos)
    throw Error("deck template " + job.deck.name() + " has no `stop after {{MAX_TIMEPOINTS}}` line");
  return inlineLibrarySections(job.deck.render(vars));
}

std::string Engine::cacheKey(const std::string& deckText) const {
  // Relative includes in a deck resolve against its work folder; decks here use absolute paths.
  // The key holds what a deck reads, not where it lies: each file it includes stands in the key as
  // its content's hash, so a run in another folder (a planted fault's copy, whose merged netlist
  // lies in its own OUT/netlists/) finds the decks it shares with the first.
  auto files = modelFilesRead(deckText, workDir_);
  std::string keyText = deckText;
  for (auto& f : files) {
    const std::string h = "sha256:" + modelFileHash(f);
    for (size_t at = keyText.find(f); at != std::string::npos; at = keyText.find(f, at + h.size()))
      keyText.replace(at, f.size(), h);
  }
  return sha256Hex(keyText + "\n--models " + modelFilesHash(files) + "\n--spinit " + sha256Hex(spinitText_) +
                   "\n--ngspice " + ngspiceVersion());
}

namespace {
// Set by runAll's worker around each job: (batch, index in the batch), the job's place in the queue
// for a slot.
thread_local const Engine::Priority* tBatchPlace = nullptr;
constexpr long kNoBatch = std::numeric_limits<long>::max();
}  // namespace

std::vector<PointResult> Engine::simulate(const DeckJob& job, const std::string& text, int attempt,
                                          DeckResult& result, const std::string& key) {
  std::string dir = workDir_ + "/" + key.substr(0, 16) + "-" + std::to_string(attempt) + "-" +
                    std::to_string(::getpid()) + "-" +
                    std::to_string(std::hash<std::thread::id>()(std::this_thread::get_id()) % 100000);
  ProcessOutcome po;
  double startedAt = 0;  // Unix seconds, for reading calls.csv as a timeline
  try {
    makeDirs(dir);
    // ngspice sets its OpenMP threads from num_threads (default 2), not OMP_NUM_THREADS: two
    // threads cost 15 % more CPU on an arc deck for 2 % less wall, and the pool owns the
    // parallelism. Same measured values either way, so the cache key keeps the kit's spinit only.
    writeFileAtomic(dir + "/.spiceinit", spinitText_ + "\nset num_threads=1\n");
    writeFileAtomic(dir + "/deck.sp", text);
    {
      std::unique_lock<std::mutex> lock(slotMutex_);
      ++waiting_;
      if (job.filler) {
        slotFreed_.wait(lock, [&] { return freeSlots_ > 0 && pendingOthers_ == 0 && !fillersHeld_; });
      } else {
        // Outside runAll (Engine::run called directly) a deck queues behind every batch; a retry
        // queues again at its batch place.
        Priority me = tBatchPlace ? *tBatchPlace : Priority{-job.priority, kNoBatch, 0, nextTicket_++};
        unstarted_.insert(me);
        slotFreed_.wait(lock, [&] { return freeSlots_ > 0 && *unstarted_.begin() == me; });
        unstarted_.erase(me);
      }
      --waiting_;
      --freeSlots_;
      // Stamped under the lock that hands out the slots, so that calls.csv's start times are in the
      // order the slots were given (a thread put aside between the two could stamp a later deck first).
      startedAt = std::chrono::duration<double>(std::chrono::system_clock::now().time_since_epoch()).count();
    }
    // The next deck in the queue may be waiting already for a slot that is still free.
    slotFreed_.notify_all();
    if (!job.filler) markStarted();
    struct Slot {
      Engine& e;
      ~Slot() {
        { std::lock_guard<std::mutex> lock(e.slotMutex_); ++e.freeSlots_; }
        e.slotFreed_.notify_all();
      }
    } slot{*this};
    po = runNgspice(dir, "deck.sp");
  } catch (const Error&) {
    // A full disk or a missing ngspice must not leave half a work folder behind.
    std::error_code ec;
    fs::remove_all(dir, ec);
    throw;
  }
  ++result.ngspiceCalls;
  ++stats_.ngspiceCalls;
  stats_.pointsSimulated += job.points;
  result.cpuSeconds += po.cpuSeconds;
  result.wallSeconds += po.wallSeconds;
  stats_.cpuMillis += static_cast<long>(po.cpuSeconds * 1000);
  {
    std::lock_guard<std::mutex> lock(callLogMutex_);
    std::error_code ec;
    bool fresh = !fs::exists(callLogPath(), ec);
    if (std::FILE* f = std::fopen(callLogPath().c_str(), "a")) {
      if (fresh) std::fputs("label,attempt,points,cpu_s,wall_s,start_unix_s\n", f);
      std::string label = job.label;
      for (char& c : label)
        if (c == ',') c = ';';
      std::fprintf(f, "%s,%d,%d,%.3f,%.3f,%.3f\n", label.c_str(), attempt, job.points, po.cpuSeconds, po.wallSeconds,
                   startedAt);
      std::fclose(f);
    }
  }
  auto points = job.pointMeasures.empty() ? parseMeasureLog(po.output, job.points, job.measures)
                                         : parseMeasureLog(po.output, job.pointMeasures);
  if (po.cancelled) result.cancelled = true;
  for (auto& p : points) {
    p.attempt = attempt;
    if (p.ok) continue;
    if (po.cancelled) p.reason = "cancelled";
    else if (po.exitCode != 0) p.reason = "ngspice exit " + std::to_string(po.exitCode) + "; " + p.reason;
  }
  bool anyFlag = false;
  for (auto& p : points) anyFlag |= !p.ok;
  std::error_code ec;
  if (anyFlag && !po.cancelled) {
    // Keep the log (text, small; never a waveform) of a failing deck for diagnosis.
    std::string stem = workDir_ + "/flagged/" + key.substr(0, 16) + "-" + std::to_string(attempt);
    fs::create_directories(workDir_ + "/flagged", ec);
    std::error_code e1, e2;
    fs::copy_file(dir + "/ngspice.log", stem + ".log", fs::copy_options::overwrite_existing, e1);
    fs::copy_file(dir + "/deck.sp", stem + ".sp", fs::copy_options::overwrite_existing, e2);
    if (e1 || e2) {
      // A full disk: no half-copied log, and no empty folder left behind.
      fs::remove(stem + ".log", ec);
      fs::remove(stem + ".sp", ec);
      if (fs::is_empty(workDir_ + "/flagged", ec)) fs::remove(workDir_ + "/flagged", ec);
    }
  }
  // WUDEL_KEEP_WORK=1 leaves each deck's folder (deck.sp, .spiceinit, ngspice.log), where the deck
  // runs alone with `ngspice -b`.
  if (!std::getenv("WUDEL_KEEP_WORK")) fs::remove_all(dir, ec);
  return points;
}

int Engine::busySlots() const {
  std::lock_guard<std::mutex> lock(slotMutex_);
  return workers_ - freeSlots_;
}

int Engine::decksWaiting() const {
  std::lock_guard<std::mutex> lock(slotMutex_);
  return waiting_;
}

int Engine::decksUnstarted() const {
  std::lock_guard<std::mutex> lock(slotMutex_);
  return static_cast<int>(unstarted_.size());
}

void Engine::holdFillers() {
  std::lock_guard<std::mutex> lock(slotMutex_);
  fillersHeld_ = true;
}

namespace {
// Set by runAll's worker around each job that is not a filler: the job marks it once it holds a
// slot (or was served from the cache), which takes it off the pending count.
thread_local bool* tOtherStarted = nullptr;
}  // namespace

void Engine::markStarted() {
  if (!tOtherStarted || *tOtherStarted) return;
  *tOtherStarted = true;
  othersStarted(1);
}

void Engine::othersStarted(long n) {
  {
    std::lock_guard<std::mutex> lock(slotMutex_);
    pendingOthers_ -= n;
    if (pendingOthers_ > 0) return;
    pendingOthers_ = 0;
  }
  slotFreed_.notify_all();
}

void Engine::leaveQueue(const Priority& p) {
  {
    std::lock_guard<std::mutex> lock(slotMutex_);
    if (!unstarted_.erase(p)) return;
  }
  slotFreed_.notify_all();
}

void Engine::releaseFillers() {
  {
    std::lock_guard<std::mutex> lock(slotMutex_);
    fillersHeld_ = false;
  }
  slotFreed_.notify_all();
}

DeckResult Engine::run(const DeckJob& job) {
  DeckResult result;
  std::string text0 = expand(job, 0);
  result.key = cacheKey(text0);
  ++stats_.decks;
  if (auto hit = cache_.get(result.key); hit && hit->size() == static_cast<size_t>(job.points)) {
    result.points = std::move(*hit);
    result.fromCache = true;
    ++stats_.cacheHits;
    if (!job.filler) markStarted();
  } else {
    int attempts = std::min<int>(job.maxAttempts, static_cast<int>(retryLadder().size()));
    for (int a = 0; a < attempts; ++a) {
      auto pts = simulate(job, a == 0 ? text0 : expand(job, a), a, result, result.key);
      if (result.cancelled) { result.points = pts; break; }
      if (a == 0) result.points = pts;
      else
        // A point measured on an earlier rung keeps that value; only flagged points take the retry's.
        for (size_t i = 0; i < pts.size(); ++i)
          if (!result.points[i].ok) {
            std::string prev = result.points[i].reason;
            result.points[i] = pts[i];
            if (!pts[i].ok) result.points[i].reason = pts[i].reason + " (after " + std::to_string(a + 1) + " tries; first: " + prev + ")";
          }
      bool allOk = true;
      for (auto& p : result.points) allOk &= p.ok;
      if (allOk) break;
    }
    if (!result.cancelled) cache_.put(result.key, result.points);
  }
  for (auto& p : result.points)
    if (!p.ok) ++stats_.flaggedPoints;
  return result;
}

std::vector<DeckResult> Engine::runAll(const std::vector<DeckJob>& jobs, const std::string& progressLabel) {
  std::vector<DeckResult> out(jobs.size());
  long others = 0, batch = 0;
  for (auto& j : jobs) others += j.filler ? 0 : 1;
  {
    std::lock_guard<std::mutex> lock(slotMutex_);
    batch = nextBatch_++;
    for (size_t i = 0; i < jobs.size(); ++i)
      if (!jobs[i].filler) unstarted_.insert(Priority{-jobs[i].priority, batch, static_cast<long>(i), 0});
    if (others > 0) {
      pendingOthers_ += others;
      fillersHeld_ = false;
    }
  }
  // Every job of the batch leaves the pending count once: when it takes its slot, or at the end
  // (cancelled, an error) when it never did.
  std::atomic<long> started{0};
  // Nor may they keep a place in the queue: after an error parallelFor hands out no more jobs.
  struct NeverStarted {
    Engine& e;
    long others, batch;
    std::atomic<long>& started;
    ~NeverStarted() {
      {
        std::lock_guard<std::mutex> lock(e.slotMutex_);
        for (auto it = e.unstarted_.begin(); it != e.unstarted_.end();)
          it = std::get<1>(*it) == batch ? e.unstarted_.erase(it) : std::next(it);
      }
      e.othersStarted(others - started);
    }
  } neverStarted{*this, others, batch, started};
  {
    Progress progress(progressLabel, jobs.size());
    parallelFor(jobs.size(), workers_, [&](size_t i) {
      bool mark = false;
      struct Mark {
        bool& mark;
        std::atomic<long>& started;
        Mark(bool& m, std::atomic<long>& s, bool other) : mark(m), started(s) { tOtherStarted = other ? &mark : nullptr; }
        ~Mark() {
          tOtherStarted = nullptr;
          if (mark) ++started;
        }
      } guard(mark, started, !jobs[i].filler);
      // Leaves the queue however the job ends: a cache hit, a cancel or an error never takes a slot.
      const Priority place{-jobs[i].priority, batch, static_cast<long>(i), 0};
      struct Place {
        Engine& e;
        const Priority* p;
        Place(Engine& engine, const Priority* at) : e(engine), p(at) { tBatchPlace = p; }
        ~Place() {
          tBatchPlace = nullptr;
          e.leaveQueue(*p);
        }
      } placeGuard(*this, &place);
      if (ngspiceCancelled()) return;
      out[i] = run(jobs[i]);
      bool flagged = false;
      for (auto& p : out[i].points) flagged |= !p.ok;
      progress.step(flagged);
    });
  }
  // A batch served from the cache never took a slot: held fillers must not wait for it.
  releaseFillers();
  if (ngspiceCancelled()) throw Error("interrupted; finished decks are kept in the cache");
  return out;
}

}  // namespace wudel
