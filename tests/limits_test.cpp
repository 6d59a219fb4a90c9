// Truth by count: every deck is bounded by counts (time points, doublings), never by a clock, so a
// slower or busier machine gets the same results; and every time a deck writes keeps its digits.
#include <gtest/gtest.h>
#include <unistd.h>

#include <atomic>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <optional>
#include <thread>

#include "TestPaths.h"
#include "wudel/char/ArcCircuit.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/char/SlewRamp.h"
#include "wudel/char/StopTime.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/DeckTemplate.h"
#include "wudel/spice/Engine.h"
#include "wudel/spice/MeasureLog.h"
#include "wudel/spice/NgspiceProcess.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

std::string tempDir(const std::string& tag) { return test::freshDir("limits-" + tag); }

// Every core spinning while it lives: the machine a slow CI host is.
class BusyCores {
public:
  BusyCores() {
    unsigned n = std::max(1u, std::thread::hardware_concurrency());
    for (unsigned i = 0; i < n; ++i)
      threads_.emplace_back([this] {
        volatile unsigned long x = 0;
        while (!stop_.load(std::memory_order_relaxed)) x = x + 1;
      });
  }
  ~BusyCores() {
    stop_ = true;
    for (auto& t : threads_) t.join();
  }

private:
  std::atomic<bool> stop_{false};
  std::vector<std::thread> threads_;
};

DeckJob invLoads(const Kit& kit) {
  DeckJob job;
  job.label = "inv_1 limit";
  job.deck = DeckTemplate::fromText(readFile(test::casePath("decks/inv_loads.sp")), "inv_loads.sp");
  job.vars = {{"COMBINED_LIB", kit.combinedLib()}, {"CELL_NETLIST", kit.cellNetlist()}, {"VDD", "1.8"}, {"LOADS", "1f 5f"}};
  job.points = 2;
  job.measures = {"tphl", "tplh"};
  return job;
}

// A rendered deck run alone with `ngspice -b` in its own folder, as a library engineer runs it: the
// log is kept.
ProcessOutcome runAlone(const Kit& kit, const std::string& dir, const std::string& deckText) {
  writeFileAtomic(dir + "/.spiceinit", readFile(kit.spinit()) + "\nset num_threads=1\n");
  writeFileAtomic(dir + "/deck.sp", deckText);
  return runNgspice(dir, "deck.sp");
}

}  // namespace

TEST(DeckNumber, ReadsBackWholeAndStaysShortWhereTheValueIsShort) {
  EXPECT_EQ(deckNumber(0.01518242), "0.01518242");
  EXPECT_EQ(deckNumber(1.8), "1.8");
  EXPECT_EQ(deckNumber(2e-15), "2e-15");
  EXPECT_EQ(deckNumber(0.1 + 0.2), "0.30000000000000004") << "a sum needs all 17 digits to read back";
  for (double td : {5e-5, 5e-3, 1.23456789e-3, 0.1}) {
    double t1 = td + 1e-12;
    EXPECT_EQ(std::strtod(deckNumber(t1).c_str(), nullptr), t1) << td;
    EXPECT_NE(deckNumber(td), deckNumber(t1)) << "a 1 ps edge after " << td << " s must stay a later breakpoint";
  }
}

// ngspice says "condition met: stop after N" on stderr, which the engine appends after stdout's
// "@@" lines: every flagged point of that deck names the limit first, a measured point stays
// measured, and a deck that reached no limit names none.
TEST(MeasureLog, ACutAnalysisNamesItsLimitOnTheDecksFlaggedPoints) {
  std::string out =
      "@@ 0 d 1e-9\n"
      "Error: measure  d  trig : out of interval\n"
      " meas tran d trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1 failed!\n"
      "@@ 1 d\n"
      "@@ 2 d 2e-9\n";
  std::string err =
      "\n* ngspice stderr:\n"
      "1 : condition met: stop  after 50\n"
      "doAnalyses: pause requested\n"
      "tran simulation interrupted\n";
  auto p = parseMeasureLog(out + err, 3, {"d"});
  ASSERT_EQ(p.size(), 3u);
  EXPECT_TRUE(p[0].ok);
  EXPECT_TRUE(p[2].ok);
  ASSERT_FALSE(p[1].ok);
  EXPECT_EQ(p[1].reason.rfind("time-point limit max_timepoints=50 reached", 0), 0u) << p[1].reason;
  EXPECT_NE(p[1].reason.find("measure d failed: meas tran d"), std::string::npos) << "the measure's own reason follows: " << p[1].reason;
  auto uncut = parseMeasureLog(out, 3, {"d"});
  ASSERT_FALSE(uncut[1].ok);
  EXPECT_EQ(uncut[1].reason.find("max_timepoints"), std::string::npos) << uncut[1].reason;
}

TEST(Engine, ADeckWithoutItsTimePointLimitIsRefused) {
  auto kit = test::kit();
  std::string dir = tempDir("nolimit");
  Engine engine(kit, dir + "/cache", dir + "/work", 1);
  DeckJob job = invLoads(kit);
  std::string text = job.deck.text();
  text.erase(text.find("stop after {{MAX_TIMEPOINTS}}"), std::string("stop after {{MAX_TIMEPOINTS}}").size());
  job.deck = DeckTemplate::fromText(text, "unbounded.sp");
  try {
    engine.run(job);
    ADD_FAILURE() << "an unbounded deck ran";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("unbounded.sp"), std::string::npos) << e.what();
    EXPECT_NE(std::string(e.what()).find("stop after"), std::string::npos) << e.what();
  }
  EXPECT_EQ(engine.stats().ngspiceCalls.load(), 0);
  fs::remove_all(dir);
}

// Every deck template the engine runs bounds its analyses (arc_block.inc and the other .inc
// blocks go inside arc_nldm.sp and mc_sample.sp, which carry the line).
TEST(Templates, EveryDeckBoundsItsAnalysesByCount) {
  int decks = 0;
  for (auto& e : fs::directory_iterator(templatesDir())) {
    if (e.path().extension() != ".sp") continue;
    std::string text = readFile(e.path().string());
    if (text.find("\n.control\n") == std::string::npos) continue;
    ++decks;
    EXPECT_NE(text.find("\n.control\n* Bounded by count"), std::string::npos) << e.path();
    EXPECT_NE(text.find("\nstop after {{MAX_TIMEPOINTS}}\n"), std::string::npos) << e.path();
  }
  EXPECT_GE(decks, 12);
}

// The inverter deck needs thousands of time points (4 ns at a 4 ps maxstep): at a limit of 100 its
// analyses are cut, every rung of the retry ladder flags both points with the limit's name, and
// the same happens with every core of the machine busy. Under the default limit it measures, and
// the busy machine measures the very same numbers.
TEST(Engine, ADeckPastItsTimePointLimitIsFlaggedByNameTheSameOnABusyMachine) {
  auto kit = test::kit();
  auto runOnce = [&](const std::string& tag, long limit, bool busy) {
    std::string dir = tempDir(tag);
    Engine engine(kit, dir + "/cache", dir + "/work", 1);
    DeckJob job = invLoads(kit);
    job.maxTimePoints = limit;
    DeckResult r;
    if (busy) {
      BusyCores load;
      r = engine.run(job);
    } else {
      r = engine.run(job);
    }
    fs::remove_all(dir);
    return r;
  };
  auto cut = runOnce("cut", 100, false);
  auto cutBusy = runOnce("cutbusy", 100, true);
  for (auto* r : {&cut, &cutBusy}) {
    ASSERT_EQ(r->points.size(), 2u);
    EXPECT_EQ(r->ngspiceCalls, 3) << "every rung of the ladder is tried";
    for (auto& p : r->points) {
      EXPECT_FALSE(p.ok);
      EXPECT_TRUE(p.values.empty());
      EXPECT_EQ(p.reason.rfind("time-point limit max_timepoints=100 reached", 0), 0u) << p.reason;
    }
  }
  for (size_t i = 0; i < 2; ++i) EXPECT_EQ(cut.points[i].reason, cutBusy.points[i].reason);

  auto whole = runOnce("whole", kMaxTimePoints, false);
  auto wholeBusy = runOnce("wholebusy", kMaxTimePoints, true);
  for (size_t i = 0; i < 2; ++i) {
    ASSERT_TRUE(whole.points[i].ok) << whole.points[i].reason;
    ASSERT_TRUE(wholeBusy.points[i].ok) << wholeBusy.points[i].reason;
    EXPECT_EQ(whole.points[i].values, wholeBusy.points[i].values) << "the busy machine measured other numbers";
  }
}

// A loop's count limit is named too: the fo4 deck's window doubles at most MAX_DOUBLINGS times; at
// 0.25 V two doublings from 200 ps settle nothing, and the point says which limit it ran into.
TEST(Limits, Fo4NotSettledWithinItsDoublingsNamesTheLimit) {
  auto kit = test::kit();
  std::string dir = tempDir("doublings");
  Engine engine(kit, dir + "/cache", dir + "/work", 1);
  DeckJob j{"fo4 doublings", DeckTemplate::load("inv_fo4.sp"),
            {{"COMBINED_LIB", kit.combinedLib()},
             {"PROCESS", "tt"},
             {"CELL_NETLIST", kit.cellNetlist()},
             {"TEMP", "25"},
             {"VDDS", "0.25"},
             {"SETTLE_FRACTION", "0.01"},
             {"T0", "200p"},
             {"MAX_DOUBLINGS", "2"}},
            1,
            {"tplh", "tphl"}};
  j.maxAttempts = 1;
  auto r = engine.run(j);
  ASSERT_EQ(r.points.size(), 1u);
  EXPECT_FALSE(r.points[0].ok);
  EXPECT_NE(r.points[0].reason.find("within 2 doublings (max_doublings)"), std::string::npos) << r.points[0].reason;
  fs::remove_all(dir);
}

// inv_1 at 0.25 V (a 34 us delay into 2 fF) in a 5 ms half window with 1 ps input edges: the
// breakpoints td = 50 us and td + 1 ps (and th, th + 1 ps) were one breakpoint each when written
// with 6 digits ("non-increasing PWL time points", and the fo4 deck at 0.25 V failed). Run alone
// with `ngspice -b`, the deck must draw no such warning, measure every quantity, and give the numbers of the window
// the stop-time search finds for itself within 1 %: a window's length only sets where the point's
// own fine run starts and ends.
TEST(Nldm, AFiveMillisecondWindowKeepsItsPicosecondEdges) {
  auto kit = test::kit();
  auto header = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  auto netlist = CellNetlist::readFile(kit.cellNetlist());
  std::string dir = tempDir("digits");
  Engine engine(kit, dir + "/cache", dir + "/work", 1);
  Arc a;
  a.cell = "sky130_fd_sc_hd__inv_1";
  a.relatedPin = "A";
  a.pin = "Y";
  a.timingSense = "negative_unate";
  Corner c{"tt", 25, 0.25};
  double slew = 1e-3 / fullSwingRamp(1.0, header, true);  // a 1 ps full-swing ramp
  std::vector<PointResult> at;
  for (std::optional<double> half : {std::optional<double>(5e-3), std::optional<double>()}) {
    DeckJob j = nldmDeck(kit, netlist, header, {{a, c, {slew}, {0.002}}}, "digits", half);
    std::string run = dir + "/run" + std::to_string(at.size());
    fs::create_directories(run);
    auto po = runAlone(kit, run, engine.expand(j, 0));
    EXPECT_EQ(po.output.find("non-increasing"), std::string::npos) << run;
    auto points = parseMeasureLog(po.output, j.pointMeasures);
    ASSERT_GE(points.size(), 1u);
    ASSERT_TRUE(points[0].ok) << run << ": " << points[0].reason;
    if (!half) {
      ASSERT_TRUE(points.back().ok) << points.back().reason;
      EXPECT_LT(points.back().values.at("tstop"), 5e-3) << "the search settles in a shorter window";
    }
    at.push_back(points[0]);
  }
  for (const char* q : {"d1", "s1", "d2", "s2"}) {
    double given = at[0].values.at(q), searched = at[1].values.at(q);
    EXPECT_GT(given, 0) << q;
    EXPECT_NEAR(given / searched, 1.0, 0.01) << q << ": " << given << " s in 5 ms, " << searched << " s searched";
  }
  fs::remove_all(dir);
}
