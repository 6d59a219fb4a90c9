#include <gtest/gtest.h>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <thread>

#include "TestPaths.h"
#include "wudel/spice/DeckTemplate.h"
#include "wudel/spice/Engine.h"
#include "wudel/spice/MeasureLog.h"
#include "wudel/spice/ModelFiles.h"
#include "wudel/spice/ResultCache.h"
#include "wudel/spice/StepControl.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {
std::string tempDir(const std::string& tag) { return test::freshDir("test-" + tag); }
}  // namespace

TEST(DeckTemplate, RendersAndNamesMissingPlaceholder) {
  auto t = DeckTemplate::fromText("V1 a 0 {{VDD}}\n.temp {{TEMP}}\nX {{VDD}}\n", "t.sp");
  EXPECT_EQ(t.placeholders(), (std::vector<std::string>{"VDD", "TEMP"}));
  EXPECT_EQ(t.render({{"VDD", "1.8"}, {"TEMP", "25"}}), "V1 a 0 1.8\n.temp 25\nX 1.8\n");
  try {
    t.render({{"VDD", "1.8"}});
    FAIL();
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("{{TEMP}}"), std::string::npos);
  }
  EXPECT_THROW(DeckTemplate::fromText("a {{B", "bad.sp"), Error);
  EXPECT_THROW(DeckTemplate::load("no_such_template.sp"), Error);
}

TEST(MeasureLog, ParsesValuesAndFlagsFailedMeasures) {
  std::string log =
      "tphl = 3.8e-11 targ=...\n"
      "@@ 0 tphl 3.85679E-11\n"
      "@@ 0 tplh 6.75E-11\n"
      "Error: measure  tplh  trig(TRIG) : out of interval\n"
      " meas tran tplh ... failed!\n"
      "@@ 1 tphl 1.2E-10\n"
      "@@ 1 tplh \n"
      "@@ 2 tphl nan\n";
  auto pts = parseMeasureLog(log, 4, {"tphl", "tplh"});
  ASSERT_EQ(pts.size(), 4u);
  EXPECT_TRUE(pts[0].ok);
  EXPECT_DOUBLE_EQ(pts[0].values.at("tphl"), 3.85679e-11);
  EXPECT_FALSE(pts[1].ok);
  EXPECT_TRUE(pts[1].values.empty()) << "a flagged point carries no value";
  EXPECT_NE(pts[1].reason.find("tplh"), std::string::npos);
  EXPECT_NE(pts[1].reason.find("failed"), std::string::npos);
  EXPECT_FALSE(pts[2].ok);
  EXPECT_FALSE(pts[3].ok);
  EXPECT_NE(pts[3].reason.find("not reported"), std::string::npos);
}

TEST(ModelFiles, FollowsTheCombinedLibrarySection) {
  auto kit = test::kit();
  auto files = modelFilesRead(".lib " + kit.combinedLib() + " tt\n.include " + kit.cellNetlist() + "\n", "/tmp");
  bool fet = false, ttParams = false, ssParams = false;
  for (auto& f : files) {
    fet |= f.find("continuous/models_fet.spice") != std::string::npos;
    ttParams |= f.find("parameters_fet_tt.spice") != std::string::npos;
    ssParams |= f.find("parameters_fet_ss.spice") != std::string::npos;
  }
  EXPECT_TRUE(fet);
  EXPECT_TRUE(ttParams);
  EXPECT_FALSE(ssParams) << "only the tt section's files are read";
  EXPECT_EQ(files[0], kit.combinedLib());
  EXPECT_EQ(modelFilesHash(files).size(), 64u);
}

TEST(ResultCache, RoundTripsAndRejectsTruncatedEntries) {
  std::vector<PointResult> pts(2);
  pts[0].ok = true;
  pts[0].values = {{"tphl", 1.2345678901234e-11}};
  pts[1].ok = false;
  pts[1].reason = "timestep too small";
  pts[1].attempt = 2;
  std::string text = ResultCache::serialise(pts);
  auto back = ResultCache::deserialise(text);
  ASSERT_TRUE(back);
  EXPECT_DOUBLE_EQ(back->at(0).values.at("tphl"), 1.2345678901234e-11);
  EXPECT_FALSE(back->at(1).ok);
  EXPECT_EQ(back->at(1).reason, "timestep too small");
  EXPECT_EQ(back->at(1).attempt, 2);
  // Any cut of the entry is a miss, never a partial value.
  for (size_t cut = 0; cut < text.size(); ++cut) EXPECT_FALSE(ResultCache::deserialise(text.substr(0, cut))) << cut;

  std::string dir = tempDir("cache");
  ResultCache cache(dir);
  std::string key(64, 'a');
  EXPECT_FALSE(cache.get(key));
  cache.put(key, pts);
  ASSERT_TRUE(cache.get(key));
  // Atomic write: no temporary file is left behind beside the entry.
  size_t files = 0;
  for (auto& e : fs::recursive_directory_iterator(dir))
    if (e.is_regular_file()) ++files;
  EXPECT_EQ(files, 1u);
  // A corrupt entry reads as a miss.
  { std::ofstream(cache.pathFor(key)) << "wudel-cache 2\npoints 2\nok 0 0 tphl=1\n"; }
  EXPECT_FALSE(cache.get(key));
  fs::remove_all(dir);
}

TEST(ResultCache, ConcurrentWritersNeverLeaveAHalfEntry) {
  std::string dir = tempDir("cache-conc");
  ResultCache cache(dir);
  std::string key(64, 'b');
  std::vector<PointResult> pts(50);
  for (auto& p : pts) { p.ok = true; p.values = {{"d", 1.0}, {"s", 2.0}}; }
  std::atomic<bool> stop{false};
  std::atomic<int> bad{0};
  std::thread reader([&] {
    while (!stop) {
      auto r = cache.get(key);
      if (r && r->size() != 50) ++bad;
    }
  });
  std::vector<std::thread> writers;
  for (int w = 0; w < 4; ++w)
    writers.emplace_back([&] { for (int i = 0; i < 200; ++i) cache.put(key, pts); });
  for (auto& t : writers) t.join();
  stop = true;
  reader.join();
  EXPECT_EQ(bad, 0);
  ASSERT_TRUE(cache.get(key));
  fs::remove_all(dir);
}

namespace {
DeckJob invJob(const std::string& templ, const std::string& loads, int points) {
  auto kit = test::kit();
  DeckJob job;
  job.label = "inv_1 test";
  job.deck = DeckTemplate::fromText(readFile(test::casePath("decks/" + templ)), templ);
  job.vars = {{"COMBINED_LIB", kit.combinedLib()}, {"CELL_NETLIST", kit.cellNetlist()}, {"VDD", "1.8"}, {"LOADS", loads}};
  job.points = points;
  job.measures = {"tphl", "tplh"};
  return job;
}
}  // namespace

// A real ngspice run through the whole engine: render, run, parse, cache; then a hit.
TEST(Engine, InverterAt1v8MeasuresEveryLoadThenHitsTheCache) {
  auto kit = test::kit();
  std::string dir = tempDir("engine");
  Engine engine(kit, dir + "/cache", dir + "/work", 2);
  auto job = invJob("inv_loads.sp", "1f 5f 50f", 3);
  auto r = engine.run(job);
  ASSERT_EQ(r.points.size(), 3u);
  EXPECT_FALSE(r.fromCache);
  EXPECT_EQ(r.ngspiceCalls, 1);
  for (auto& p : r.points) {
    ASSERT_TRUE(p.ok) << p.reason;
    // inv_1 at tt, 25 C, 1.8 V: tens of ps at a few fF (the kit ships ~0.04 ns at 5 fF).
    EXPECT_GT(p.values.at("tphl"), 5e-12);
    EXPECT_LT(p.values.at("tphl"), 5e-10);
  }
  // Delay grows with load.
  EXPECT_LT(r.points[0].values.at("tphl"), r.points[1].values.at("tphl"));
  EXPECT_LT(r.points[1].values.at("tphl"), r.points[2].values.at("tphl"));
  EXPECT_LT(r.points[1].values.at("tphl"), r.points[1].values.at("tplh")) << "the hvt pull-up is the slower edge";

  auto again = engine.run(job);
  EXPECT_TRUE(again.fromCache);
  EXPECT_EQ(again.ngspiceCalls, 0);
  EXPECT_EQ(engine.stats().ngspiceCalls.load(), 1);
  for (size_t i = 0; i < 3; ++i)
    EXPECT_DOUBLE_EQ(again.points[i].values.at("tphl"), r.points[i].values.at("tphl"));
  // A different deck text is a different key.
  auto other = invJob("inv_loads.sp", "1f 5f 51f", 3);
  EXPECT_NE(engine.cacheKey(engine.expand(other, 0)), r.key);
  fs::remove_all(dir);
}

// A cache entry cut short, or with one digit changed on disk (it still parses as a number), is
// measured again and never read: the rerun calls ngspice and gives the first run's values.
TEST(Engine, ATruncatedOrAlteredCacheEntryIsMeasuredAgain) {
  auto kit = test::kit();
  std::string dir = tempDir("engine-damaged");
  Engine engine(kit, dir + "/cache", dir + "/work", 1);
  auto job = invJob("inv_loads.sp", "2f 20f", 2);
  auto first = engine.run(job);
  ASSERT_EQ(first.ngspiceCalls, 1);
  const std::string entry = engine.cache().pathFor(first.key);
  const std::string whole = readFile(entry);

  { std::ofstream(entry, std::ios::trunc) << whole.substr(0, whole.size() / 2); }
  auto afterCut = engine.run(job);
  EXPECT_FALSE(afterCut.fromCache);
  EXPECT_EQ(afterCut.ngspiceCalls, 1);
  for (size_t i = 0; i < 2; ++i) EXPECT_EQ(afterCut.points[i].values.at("tphl"), first.points[i].values.at("tphl"));

  std::string altered = readFile(entry);
  const size_t at = altered.find("tphl=") + 6;
  altered[at] = altered[at] == '1' ? '2' : '1';
  ASSERT_TRUE(altered != readFile(entry));
  { std::ofstream(entry, std::ios::trunc) << altered; }
  auto afterFlip = engine.run(job);
  EXPECT_FALSE(afterFlip.fromCache);
  EXPECT_EQ(afterFlip.ngspiceCalls, 1);
  for (size_t i = 0; i < 2; ++i) EXPECT_EQ(afterFlip.points[i].values.at("tphl"), first.points[i].values.at("tphl"));
  EXPECT_EQ(readFile(entry), whole) << "the entry written again differs from the first";
  fs::remove_all(dir);
}

TEST(Engine, FailingMeasureIsRetriedOnEveryRungThenFlagged) {
  auto kit = test::kit();
  std::string dir = tempDir("engine-fail");
  Engine engine(kit, dir + "/cache", dir + "/work", 1);
  auto job = invJob("inv_never.sp", "5f", 1);
  auto r = engine.run(job);
  ASSERT_EQ(r.points.size(), 1u);
  EXPECT_FALSE(r.points[0].ok);
  EXPECT_TRUE(r.points[0].values.empty());
  EXPECT_EQ(r.ngspiceCalls, 3) << "one call per rung of the retry ladder";
  EXPECT_EQ(r.points[0].attempt, 2);
  EXPECT_NE(r.points[0].reason.find("tphl"), std::string::npos) << r.points[0].reason;
  // The rungs really differ: gear and tighter reltol on retries.
  EXPECT_NE(engine.expand(job, 1).find("method=gear"), std::string::npos);
  EXPECT_EQ(engine.expand(job, 0).find("method=gear"), std::string::npos);
  // The flag is cached as a flag: a rerun neither simulates nor invents a value.
  auto again = engine.run(job);
  EXPECT_TRUE(again.fromCache);
  EXPECT_FALSE(again.points[0].ok);
  EXPECT_TRUE(fs::exists(dir + "/work/flagged"));
  fs::remove_all(dir);
}

namespace {
// A deck with no model library: an RC step, a few milliseconds of ngspice. `tag` makes each deck's
// text (and cache key) its own.
DeckJob rcJob(const std::string& tag, bool filler) {
  DeckJob job;
  job.label = tag;
  job.deck = DeckTemplate::fromText("* " + tag +
                                        "\n.option {{OPTIONS}}\nV1 a 0 PWL(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n"
                                        ".control\nstop after {{MAX_TIMEPOINTS}}\ntran 10p 5n 0 {{MAXSTEP_DIVISOR}}p\nmeas tran t50 when v(b)=0.5\n"
                                        "echo \"@@ 0 t50 $&t50\"\n.endc\n.end\n",
                                    "rc");
  job.points = 1;
  job.measures = {"t50"};
  job.filler = filler;
  return job;
}

// A deck of about half a second: a 1 GHz sine through an RC at a 1 ps step over 100 ns.
DeckJob slowJob(const std::string& tag) {
  DeckJob job = rcJob(tag, false);
  job.deck = DeckTemplate::fromText("* " + tag +
                                        "\n.option {{OPTIONS}}\nV1 a 0 SIN(0 1 1G)\nR1 a b 1k\nC1 b 0 1p\n"
                                        ".control\nstop after {{MAX_TIMEPOINTS}}\ntran 1p 100n 0 {{MAXSTEP_DIVISOR}}p\nmeas tran t50 max v(b)\n"
                                        "echo \"@@ 0 t50 $&t50\"\n.endc\n.end\n",
                                    "slow");
  return job;
}

// The call log's labels in the order their decks took a slot (start_unix_s, the last column). The
// log is written as decks finish, and two equal decks side by side on a loaded machine may finish
// in either order; which deck a freed slot went to is what the engine decides.
std::vector<std::string> startOrder(const std::string& callLog) {
  std::vector<std::pair<double, std::string>> calls;
  std::ifstream in(callLog);
  std::string line;
  std::getline(in, line);
  while (std::getline(in, line))
    calls.emplace_back(std::stod(line.substr(line.rfind(',') + 1)), line.substr(0, line.find(',')));
  std::stable_sort(calls.begin(), calls.end(),
                   [](const auto& a, const auto& b) { return a.first < b.first; });
  std::vector<std::string> labels;
  for (auto& c : calls) labels.push_back(c.second);
  return labels;
}
// Waits until the engine is in the state `ready` names (a batch queued, slots taken), or until
// `done`: an order between batches set by a state, never by a head start in milliseconds, so that
// a slow machine orders them the same.
void waitFor(const Engine& engine, const std::function<bool(const Engine&)>& ready, const std::atomic<bool>& done) {
  while (!ready(engine) && !done) std::this_thread::sleep_for(std::chrono::milliseconds(1));
}

// Runs `early` from another thread and, once `ready` holds, `late` from this one (two batches in
// flight on one engine); every deck must measure. Returns the call log's labels, in starting order.
std::vector<std::string> runBesideEachOther(Engine& engine, const std::vector<DeckJob>& early,
                                            const std::vector<DeckJob>& late,
                                            const std::function<bool(const Engine&)>& ready) {
  std::vector<DeckResult> a, b;
  std::atomic<bool> done{false};
  std::thread first([&] {
    a = engine.runAll(early, "early");
    done = true;
  });
  waitFor(engine, ready, done);
  EXPECT_FALSE(done) << "the early batch ended before the state the test waits for";
  b = engine.runAll(late, "late");
  first.join();
  for (auto* batch : {&a, &b})
    for (auto& r : *batch) EXPECT_TRUE(r.points[0].ok) << r.points[0].reason;
  return startOrder(engine.callLogPath());
}

}  // namespace

// Fillers handed to the pool first (pin-cap decks beside the NLDM decks in char) still wait for
// every other deck of a batch in flight to start, and the batches share `workers` slots.
TEST(Engine, HeldFillersStartAfterEveryOtherDeckOfTheBatchInFlight) {
  auto kit = test::kit();
  std::string dir = tempDir("engine-filler");
  Engine engine(kit, dir + "/cache", dir + "/work", 1);
  std::vector<DeckJob> long_, fill;
  for (int i = 0; i < 3; ++i) long_.push_back(rcJob("long" + std::to_string(i), false));
  for (int i = 0; i < 2; ++i) fill.push_back(rcJob("fill" + std::to_string(i), true));
  engine.holdFillers();
  // The fillers are queued first: one waits (held) for the slot.
  auto order = runBesideEachOther(engine, fill, long_, [](const Engine& e) { return e.decksWaiting() >= 1; });
  ASSERT_EQ(order.size(), 5u);
  // One worker: the three others run one after the other, then the two fillers.
  for (size_t i = 0; i < 3; ++i) EXPECT_EQ(order[i].rfind("long", 0), 0u) << i << " " << order[i];
  for (size_t i = 3; i < 5; ++i) EXPECT_EQ(order[i].rfind("fill", 0), 0u) << i << " " << order[i];

  // Without a hold and with no other batch, fillers run at once (nothing waits for a slot).
  Engine alone(kit, dir + "/cache2", dir + "/work2", 1);
  auto f = alone.runAll({rcJob("solo", true)}, "solo");
  EXPECT_TRUE(f[0].points[0].ok);
  fs::remove_all(dir);
}

// Two batches on the shared slots: when a slot frees, the earlier batch's next deck takes it, in its
// batch order (char hands the NLDM decks over longest first), not whichever waiting thread wakes.
TEST(Engine, SlotsGoToTheEarlierBatchInItsOrder) {
  auto kit = test::kit();
  std::string dir = tempDir("engine-order");
  Engine engine(kit, dir + "/cache", dir + "/work", 2);
  std::vector<DeckJob> first, second;
  for (int i = 0; i < 4; ++i) first.push_back(slowJob("first" + std::to_string(i)));
  for (int i = 0; i < 4; ++i) second.push_back(slowJob("second" + std::to_string(i)));
  auto order = runBesideEachOther(engine, first, second, [](const Engine& e) { return e.busySlots() == 2; });
  ASSERT_EQ(order.size(), 8u);
  // The earlier batch takes every freed slot, its decks in batch order, before the later batch starts.
  for (size_t i = 0; i < 4; ++i) EXPECT_EQ(order[i].rfind("first", 0), 0u) << i << " " << order[i];
  for (size_t i = 4; i < 8; ++i) EXPECT_EQ(order[i].rfind("second", 0), 0u) << i << " " << order[i];

  // Two free slots and two batches of one deck: the later batch's deck reaches the queue first
  // (the earlier one's deck is 30 MB of comments to expand, hash and write) and waits for it to
  // start; then both run at once, the second must not sleep through the first one's start.
  Engine pair(kit, dir + "/cache2", dir + "/work2", 2);
  DeckJob big = slowJob("pair0");
  big.deck = DeckTemplate::fromText(std::string(30'000'000, '*').replace(0, 1, "* padding") + "\n" + big.deck.text(), "big");
  std::vector<DeckJob> earlierBatch{big};
  DeckResult bigResult;
  std::atomic<bool> earlierDone{false};
  std::thread earlier([&] {
    bigResult = pair.runAll(earlierBatch, "earlier")[0];
    earlierDone = true;
  });
  // Registered first (at once), ready last (about 0.4 s to expand, hash and write the deck here).
  waitFor(pair, [](const Engine& e) { return e.decksUnstarted() == 1; }, earlierDone);
  auto later = pair.runAll({slowJob("pair1")}, "later")[0];
  earlier.join();
  ASSERT_TRUE(bigResult.points[0].ok && later.points[0].ok);
  // calls.csv: label, attempt, points, cpu, wall, start.
  std::map<std::string, std::pair<double, double>> span;  // label -> (start, end)
  std::ifstream in(pair.callLogPath());
  std::string line;
  std::getline(in, line);
  while (std::getline(in, line)) {
    std::vector<std::string> f;
    std::stringstream ls(line);
    for (std::string x; std::getline(ls, x, ',');) f.push_back(x);
    ASSERT_EQ(f.size(), 6u) << line;
    span[f[0]] = {std::stod(f[5]), std::stod(f[5]) + std::stod(f[4])};
  }
  ASSERT_TRUE(span.count("pair0") && span.count("pair1"));
  EXPECT_LT(span["pair1"].first, span["pair0"].second)
      << "the later batch's deck waited for the earlier one to end with a slot free";
  fs::remove_all(dir);
}


// A deck of higher priority (char: an NLDM deck's grid points) takes the next free slot before the
// unstarted decks of a batch that began earlier.
TEST(Engine, AHigherPriorityDeckOvertakesAnEarlierBatch) {
  auto kit = test::kit();
  std::string dir = tempDir("engine-priority");
  Engine engine(kit, dir + "/cache", dir + "/work", 1);
  std::vector<DeckJob> early;
  for (int i = 0; i < 3; ++i) early.push_back(slowJob("early" + std::to_string(i)));
  DeckJob urgent = slowJob("urgent");
  urgent.priority = 5;
  auto order = runBesideEachOther(engine, early, {urgent}, [](const Engine& e) { return e.busySlots() == 1; });
  ASSERT_EQ(order, (std::vector<std::string>{"early0", "urgent", "early1", "early2"}));
  fs::remove_all(dir);
}

// abstol follows a cell's widest input (the kit's netlist): inv_1 and the one-finger gates keep
// inv_1's, mux2i_4's S (five nfets of 0.65 um and five pfets of 1.00 um) five times it; a cell whose
// widest input were taken for its narrowest would keep 1 and fail this.
TEST(StepControl, AbstolFollowsTheCellsWidestInput) {
  auto nl = CellNetlist::readFile(test::kit().cellNetlist());
  EXPECT_DOUBLE_EQ(stepControlCurrentScale(nl.cell("sky130_fd_sc_hd__inv_1")), 1.0);
  EXPECT_DOUBLE_EQ(stepControlCurrentScale(nl.cell("sky130_fd_sc_hd__nand2_1")), 1.0);
  EXPECT_NEAR(stepControlCurrentScale(nl.cell("sky130_fd_sc_hd__mux2i_4")), 5.0, 1e-12);
  auto abstol = [](const std::string& options) {
    auto at = options.find("abstol=");
    return at == std::string::npos ? 0.0 : std::stod(options.substr(at + 7));
  };
  EXPECT_NEAR(abstol(stepControlOptions(0.25)), 1e-17, 1e-30);
  EXPECT_NEAR(abstol(stepControlOptions(0.25, 5.0)), 5e-17, 1e-30);
  for (const char* c : {"inv_1", "nand2_1", "nand3_2", "a21oi_2", "xor2_1", "buf_8", "nor4_1", "o2bb2ai_1", "mux2i_4", "fa_1", "maj3_1"})
    std::printf("step control scale %s: %.3f\n", c, stepControlCurrentScale(nl.cell(std::string("sky130_fd_sc_hd__") + c)));
}
