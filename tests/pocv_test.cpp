#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <random>

#include "TestPaths.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/DeckTemplate.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/PocvCheck.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {
std::string tempDir(const std::string& tag) { return test::freshDir("pocv-" + tag); }
bool haveSta() { return std::system("command -v sta >/dev/null 2>&1") == 0; }

// The fixture library with the same LVF moments at every index point, written beside the test.
std::string chainLibrary(const std::string& dir, double shift, double stdDev, double skew) {
  auto t = DeckTemplate::fromText(readFile(test::casePath("pocv/inv_chain.lib.in")), "lib");
  auto f = [](double v) { return std::to_string(v); };
  std::string path = dir + "/chain.lib";
  writeFileAtomic(path, t.render({{"SHIFT", f(shift)}, {"STD", f(stdDev)}, {"SKEW", f(skew)}}));
  return path;
}
}  // namespace

// SPICE quantiles by type 7 on 1..100 (shuffled), STA's numbers given: every expected figure is
// computed from 1..100: mean (n+1)/2, sd sqrt(n(n+1)/12), type-7 position h = 99p (beside each).
TEST(PocvCompare, KnownSampleAgainstGivenStaPath) {
  std::vector<double> x;
  for (int i = 1; i <= 100; ++i) x.push_back(i);
  std::shuffle(x.begin(), x.end(), std::mt19937(7));
  StaPocvPath sta;
  sta.stages = 5;
  sta.nominalNs = 44;
  sta.meanNs = 55.55;
  sta.sigmaNs = 25;
  sta.z = {1.6448536269514722, 3.0};
  sta.quantileNs = {104.555, 120};
  auto f = comparePocv(x, 40, sta);
  ASSERT_EQ(f.size(), 5u);
  EXPECT_EQ(f[0].quantity, "nominal");
  EXPECT_NEAR(f[0].relError(), 0.10, 1e-12);
  EXPECT_EQ(f[1].quantity, "mean");
  EXPECT_NEAR(f[1].spiceNs, 50.5, 1e-12);
  EXPECT_NEAR(f[1].relError(), 0.10, 1e-12);
  EXPECT_EQ(f[2].quantity, "sigma");
  EXPECT_NEAR(f[2].spiceNs, std::sqrt(100.0 * 101 / 12), 1e-9);  // sample sd of 1..n: sqrt(n(n+1)/12)
  // p = Phi(1.6449) = 0.95: h = 99 * 0.95 = 94.05 -> 95.05; STA 104.555 is +10 %.
  EXPECT_NEAR(f[3].p, 0.95, 1e-9);
  EXPECT_NEAR(f[3].spiceNs, 95.05, 1e-6);
  EXPECT_NEAR(f[3].relError(), 0.10, 1e-6);
  ASSERT_TRUE(f[3].spiceCi.lo && f[3].spiceCi.hi);
  EXPECT_LT(*f[3].spiceCi.lo, 95.05);
  EXPECT_GT(*f[3].spiceCi.hi, 95.05);
  // p = Phi(3) = 0.998650102: h = 99 p = 98.86636 -> 99.86636; 100 samples cannot bound it from above.
  EXPECT_NEAR(f[4].p, 0.998650102, 1e-8);
  EXPECT_NEAR(f[4].spiceNs, 1 + 99 * 0.998650102, 1e-6);
  EXPECT_FALSE(f[4].spiceCi.hi.has_value());
  EXPECT_THROW(comparePocv({1, 2}, 1, sta), Error);
}

TEST(PocvCompare, ParsesTheTclLinesAndRejectsAMissingQuantile) {
  std::vector<double> z = {1.5, 3};
  std::string out = "Warning: nothing\n@@ rise stages 5\n@@ rise nominal 10\n@@ rise mean 11\n@@ rise sigma 2\n"
                    "@@ rise quantile 1.5 14\n@@ rise quantile 3 17.5\n@@ fall stages 5\n@@ fall nominal 20\n"
                    "@@ fall mean 21\n@@ fall sigma 3\n@@ fall quantile 1.5 25.5\n@@ fall quantile 3 30\n"
                    "@@ path_type rise max\n@@ path_type fall max\n";
  auto t = parseStaPocv(out, z);
  EXPECT_EQ(t.rise.stages, 5);
  EXPECT_EQ(t.rise.meanNs, 11);
  EXPECT_EQ(t.fall.sigmaNs, 3);
  EXPECT_EQ(t.rise.quantileNs, (std::vector<double>{14, 17.5}));
  EXPECT_EQ(t.fall.quantileNs, (std::vector<double>{25.5, 30}));
  std::string missing = out.substr(0, out.find("@@ fall quantile 3"));
  EXPECT_THROW(parseStaPocv(missing, z), Error);
  // The same figures from an early (min) report, or from one that names no path type: no figure.
  std::string early = out;
  early.replace(early.find("@@ path_type fall max"), 21, "@@ path_type fall min");
  EXPECT_THROW(parseStaPocv(early, z), Error);
  EXPECT_THROW(parseStaPocv(out.substr(0, out.find("@@ path_type")), z), Error);
}

// LVF round trip through OpenSTA with sta/pocv_path.tcl: no warning, and the path's figures are
// the fixture's moments summed over its stages in closed form. Five stages of 1 ns each, mean shift 0.1, std_dev 0.2 per stage:
// nominal 5, mean 5.5, sigma 0.2 sqrt(5). With skewness 0 the arrival at z is mean + z sigma.
// With per-stage skewness g, the path's is g / sqrt(5) (third cumulants add), and OpenSTA 3.1's
// arrival matched the Cornish-Fisher term mean + sigma (z + (z^2 - 1) g_path / 6): this pins down
// what "the late quantile" of the statistical path check means.
TEST(PocvSta, ChainArrivalFromLvfMomentsInClosedForm) {
  // sta is a required tool (scripts/setup.sh checks it): missing, it fails the test, never skips it.
  ASSERT_TRUE(haveSta()) << "OpenSTA (sta) is not on PATH";
  for (double skew : {0.0, 0.5}) {
    std::string dir = tempDir("sta" + std::to_string(static_cast<int>(skew * 10)));
    std::string lib = chainLibrary(dir, 0.1, 0.2, skew);
    std::string cmd = "cd " + dir + " && WUDEL_LIB=" + lib + " WUDEL_SLEW=1 WUDEL_LOAD=0.005 WUDEL_QUANTILES='1 3' WUDEL_PATH_DELAY=max WUDEL_POCV_MODE=skew_normal sta -no_init -no_splash -exit " +
                      std::string(WUDEL_SOURCE_DIR) + "/sta/pocv_path.tcl > out.txt 2>&1";
    ASSERT_EQ(std::system(cmd.c_str()), 0);
    std::string out = readFile(dir + "/out.txt");
    EXPECT_EQ(out.find("Warning"), std::string::npos) << out;
    EXPECT_EQ(out.find("Error"), std::string::npos) << out;
    auto t = parseStaPocv(out, {1, 3});
    double sigma = 0.2 * std::sqrt(5.0), g = skew / std::sqrt(5.0);
    for (auto* p : {&t.rise, &t.fall}) {
      EXPECT_EQ(p->stages, 5);
      EXPECT_NEAR(p->nominalNs, 5.0, 1e-5);
      EXPECT_NEAR(p->meanNs, 5.5, 1e-5);
      EXPECT_NEAR(p->sigmaNs, sigma, 1e-5);
      for (size_t i = 0; i < 2; ++i) {
        double z = p->z[i];
        EXPECT_NEAR(p->quantileNs[i], 5.5 + sigma * (z + (z * z - 1) * g / 6), 2e-5) << "z " << z << " skew " << skew << "\n" << out;
      }
    }
  }
}

// The sample decks: local mismatch, one seed per deck, the five inv_1 of sta/inv_chain5.v.
TEST(PocvChain, OneDeckPerSeedWithMismatchAndFiveStages) {
  auto kit = test::kit();
  auto nl = CellNetlist::readFile(kit.cellNetlist());
  auto h = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  Corner c{"tt", 25, 0.35};
  auto jobs = pocvChainJobs(kit, nl, h, c, 1000, 0.01, 1e-4, {7, 8}, "tt_mm");
  ASSERT_EQ(jobs.size(), 2u);
  DeckVars v = jobs[1].vars;
  v["OPTIONS"] = "gmin=1e-15";
  v["MAXSTEP_DIVISOR"] = "1";
  v["MAX_TIMEPOINTS"] = std::to_string(kMaxTimePoints);
  std::string deck = jobs[1].deck.render(v);
  EXPECT_NE(deck.find(" tt_mm\n"), std::string::npos);
  EXPECT_NE(deck.find(".option seed=8\n"), std::string::npos);
  EXPECT_NE(deck.find("CY y 0 1e-14"), std::string::npos);
  size_t stages = 0;
  for (size_t p = deck.find("sky130_fd_sc_hd__inv_1\n"); p != std::string::npos; p = deck.find("sky130_fd_sc_hd__inv_1\n", p + 1)) ++stages;
  EXPECT_EQ(stages, 5u) << deck;
  EXPECT_NE(jobs[0].vars.at("SEED"), jobs[1].vars.at("SEED"));
}

// The chain deck runs as written: the nominal chain at 1.8 V settles and both delays are a few
// stages of inv_1 (tens to hundreds of ps, 5 fF at y).
TEST(PocvChain, NominalChainRunsAt1v8) {
  auto kit = test::kit();
  auto nl = CellNetlist::readFile(kit.cellNetlist());
  auto h = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  std::string dir = tempDir("run");
  Engine engine(kit, dir + "/cache", dir + "/work", 1);
  auto jobs = pocvChainJobs(kit, nl, h, {"tt", 25, 1.8}, 0.05, 0.005, 2e-9, {1}, "tt");
  auto r = engine.run(jobs[0]);
  ASSERT_TRUE(r.points.at(0).ok) << r.points.at(0).reason;
  for (const char* q : {"tpd_rise", "tpd_fall"}) {
    double d = r.points[0].values.at(q);
    EXPECT_GT(d, 50e-12) << q;
    EXPECT_LT(d, 500e-12) << q;
  }
}
