#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <cstdio>
#include <cstdlib>
#include <random>

#include "TestPaths.h"
#include "wudel/char/OutputLimits.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/mc/Lvf.h"
#include "wudel/mc/McArcs.h"
#include "wudel/mc/LvfLiberty.h"
#include "wudel/mc/McPlan.h"
#include "wudel/char/CellArcs.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/liberty/LibertyWriter.h"
#include "wudel/verify/ToolChecks.h"
#include <cstring>
#include "wudel/spice/DeckTemplate.h"
#include "wudel/util/Files.h"
#include "wudel/mc/McRun.h"
#include "wudel/char/ReceiverLoad.h"
#include "wudel/mc/Statistics.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/HarrellDavis.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {
std::vector<double> lognormalSample(int n, double mu, double s, unsigned seed) {
  std::mt19937_64 rng(seed);
  std::lognormal_distribution<double> d(mu, s);
  std::vector<double> x(static_cast<size_t>(n));
  for (auto& v : x) v = d(rng);
  return x;
}
std::string tempDir(const std::string& tag) { return test::freshDir("mc-" + tag); }
const CellNetlist& netlist() {
  static CellNetlist n = CellNetlist::readFile(test::kit().cellNetlist());
  return n;
}
LibertyHeader header() { return readLibertyHeader(test::kit().shippedLiberty("tt_025C_1v80")); }
}  // namespace

// Type 7 on 1..5: h = 4p, x[floor h] + (h - floor h)(x[floor h + 1] - x[floor h]); p = 0.1 gives 1.4.
TEST(McStatistics, QuantileType7MatchesItsInterpolationFormula) {
  std::vector<double> x = {1, 2, 3, 4, 5};
  EXPECT_DOUBLE_EQ(quantile(x, 0.5), 3);
  EXPECT_DOUBLE_EQ(quantile(x, 0.1), 1.4);
  EXPECT_DOUBLE_EQ(quantile(x, 1.0), 5);
  EXPECT_DOUBLE_EQ(quantile(x, 0.0), 1);
}

TEST(McStatistics, LognormalQuantilesAndSkewness) {
  // Lognormal(0, 0.5): median 1, q99 = exp(0.5 z99), skewness (e^s2 + 2) sqrt(e^s2 - 1) = 1.7502.
  auto x = lognormalSample(100000, 0.0, 0.5, 7);
  const double z = 1.6448536269514722;
  auto s = summarize(x, z);
  const auto& lv = reportedQuantileLevels();
  for (size_t i = 0; i < lv.size(); ++i) {
    double expect = std::exp(0.5 * normalQuantile(lv[i]));
    EXPECT_NEAR(s.quantiles[i] / expect, 1.0, 0.02) << "p=" << lv[i];
  }
  double s2 = 0.25;
  EXPECT_NEAR(s.m.mean, std::exp(s2 / 2), 0.005);
  EXPECT_NEAR(s.m.stdDev, std::sqrt((std::exp(s2) - 1) * std::exp(s2)), 0.005);
  EXPECT_NEAR(s.m.skewness, (std::exp(s2) + 2) * std::sqrt(std::exp(s2) - 1), 0.1);
  // The spreads at z from the median 1 are the lognormal's own: exp(0.5 z) - 1 late and
  // 1 - exp(-0.5 z) early, over z.
  EXPECT_GT(s.lvf.late, 1.5 * s.lvf.early);
  EXPECT_NEAR(s.lvf.late, (std::exp(0.5 * z) - 1) / z, 0.01);
  EXPECT_NEAR(s.lvf.early, (1 - std::exp(-0.5 * z)) / z, 0.005);
}

// The one-sided sigmas of a normal sample are its standard deviation on both sides. From 100
// samples they scatter less than the sigmas from the 1 % / 99 % quantiles (the extreme samples) and
// than a shifted lognormal through the 15.87 / 50 / 84.13 % quantiles extrapolated to z, measured
// here over 200 samples of 100: root-mean-square relative error of the early and late sigma; and
// the bootstrap interval of the late sigma holds the truth in about 95 % of them.
TEST(McStatistics, OneSidedSigmasOfNormalSamplesAndTheirIntervals) {
  const double z = 1.6448536269514722;
  auto big = lognormalSample(200000, 0, 1e-4, 3);  // nearly normal, sigma 1e-4 around 1
  for (auto& v : big) v = (v - 1) / 1e-4;
  std::sort(big.begin(), big.end());
  auto s = lvfSigmas(big, z);
  EXPECT_NEAR(s.early, 1, 0.01);
  EXPECT_NEAR(s.late, 1, 0.01);
  int covered = 0, trials = 200;
  double fitSq = 0, extremeSq = 0, lognormalSq = 0;
  std::mt19937_64 rng(17);
  std::normal_distribution<double> d(10, 1);
  for (int t = 0; t < trials; ++t) {
    std::vector<double> x(100);
    for (auto& v : x) v = d(rng);
    std::vector<double> sorted = x;
    std::sort(sorted.begin(), sorted.end());
    auto st = lvfStatistics(sorted, 10, z);
    fitSq += (st.early - 1) * (st.early - 1) + (st.late - 1) * (st.late - 1);
    const double q50 = quantile(sorted, 0.5), zx = 2.3263478740408408;
    const double e = (q50 - quantile(sorted, 0.01)) / zx, l = (quantile(sorted, 0.99) - q50) / zx;
    extremeSq += (e - 1) * (e - 1) + (l - 1) * (l - 1);
    const double u = quantile(sorted, 0.8413447460685429) - q50, dn = q50 - quantile(sorted, 0.15865525393145705);
    const double b = std::log(u / dn), a = u / std::expm1(b);
    const double fe = a * -std::expm1(-b * z) / z, fl = a * std::expm1(b * z) / z;
    lognormalSq += (fe - 1) * (fe - 1) + (fl - 1) * (fl - 1);
    if (t < 60) {
      auto iv = lvfBootstrap(x, 10, z, 400, 100 + t);
      covered += iv.lo.late <= 1 && 1 <= iv.hi.late;
    }
  }
  const double fitRms = std::sqrt(fitSq / (2 * trials)), extremeRms = std::sqrt(extremeSq / (2 * trials)),
               lognormalRms = std::sqrt(lognormalSq / (2 * trials));
  std::printf("one-sided sigma from 100 normal samples, rms relative error: Harrell-Davis at 5/95 %% %.3f, "
              "1 %%/99 %% quantiles %.3f, lognormal through 15.87/50/84.13 %% %.3f\n", fitRms, extremeRms, lognormalRms);
  EXPECT_LT(fitRms, extremeRms);
  EXPECT_LT(fitRms, lognormalRms);
  EXPECT_GE(covered, 51) << "of 60";
  // A left skew spreads early wider than late.
  std::vector<double> left;
  for (double v : lognormalSample(20000, 0, 0.5, 9)) left.push_back(-v);
  std::sort(left.begin(), left.end());
  auto ls = lvfSigmas(left, z);
  EXPECT_NEAR(ls.early, (std::exp(0.5 * z) - 1) / z, 0.02);
  EXPECT_NEAR(ls.late, (1 - std::exp(-0.5 * z)) / z, 0.01);
  // A sample with no spread on one side has no fit: an error, never a number.
  EXPECT_THROW(lvfSigmas({1, 1, 1, 1, 1}, z), Error);
}

TEST(McStatistics, NormalQuantileAndOrderStatisticIntervals) {
  EXPECT_NEAR(normalQuantile(0.99865), 3.0, 1e-3);
  EXPECT_NEAR(normalQuantile(0.01), -2.3263478740408408, 1e-8);
  // Coverage check: over 400 lognormal samples of n = 100 the 95 % interval for q95 holds the
  // true quantile close to 95 % of the time (at least 90 %), and the 0.135 % one has no lower end.
  double trueQ = std::exp(normalQuantile(0.95));
  int hit = 0, trials = 400;
  for (int t = 0; t < trials; ++t) {
    auto x = lognormalSample(100, 0, 1, 1000 + t);
    std::sort(x.begin(), x.end());
    auto iv = quantileInterval(x, 0.95);
    ASSERT_TRUE(iv.lo && iv.hi);
    hit += (*iv.lo <= trueQ && trueQ <= *iv.hi);
    if (t == 0) {
      auto tail = quantileInterval(x, 0.00135);
      EXPECT_FALSE(tail.lo.has_value());
      EXPECT_TRUE(tail.hi.has_value());
    }
  }
  EXPECT_GE(hit, static_cast<int>(0.90 * trials));
  auto x = lognormalSample(100, 0, 0.3, 5);
  auto sdIv = bootstrapStdDevInterval(x);
  auto again = bootstrapStdDevInterval(x);
  EXPECT_EQ(*sdIv.lo, *again.lo) << "the bootstrap seed is fixed";
  double sd = moments(x).stdDev;
  EXPECT_LT(*sdIv.lo, sd);
  EXPECT_GT(*sdIv.hi, sd);
}

TEST(McArcs, Nand3HasThreeNegativeUnateArcsWithOtherInputsHigh) {
  auto arcs = mcArcs(netlist().cell("sky130_fd_sc_hd__nand3_2"));
  ASSERT_EQ(arcs.size(), 3u);
  for (auto& a : arcs) {
    EXPECT_EQ(a.timingSense, "negative_unate");
    for (auto& [pin, level] : a.sideInputs) EXPECT_TRUE(level) << pin;
  }
}

// xor2's binate pins get the shipped library's two groups, told apart by timing_sense, each with
// a side state that makes the output follow (positive) or oppose (negative) the switching input.
TEST(McArcs, Xor2HasOnePositiveAndOneNegativeArcPerInput) {
  auto arcs = mcArcs(netlist().cell("sky130_fd_sc_hd__xor2_1"));
  ASSERT_EQ(arcs.size(), 4u);
  for (const char* pin : {"A", "B"}) {
    int pos = 0, neg = 0;
    for (auto& a : arcs)
      if (a.relatedPin == pin) {
        EXPECT_TRUE(a.when.empty());
        ASSERT_EQ(a.sideInputs.size(), 1u);
        bool other = a.sideInputs.begin()->second;
        if (a.timingSense == "positive_unate") {
          ++pos;
          EXPECT_FALSE(other) << "X = A ^ B follows A when B = 0";
          EXPECT_TRUE(a.outputRisesWithInput);
        } else if (a.timingSense == "negative_unate") {
          ++neg;
          EXPECT_TRUE(other);
          EXPECT_FALSE(a.outputRisesWithInput);
        }
      }
    EXPECT_EQ(pos, 1) << pin;
    EXPECT_EQ(neg, 1) << pin;
  }
}

// A real two-sample ngspice run: one deck per sample holds every point of every arc, and the
// same seed gives bit-identical numbers while another seed gives other numbers.
TEST(McDeck, OneDeckPerSampleAndSeedReproducesSample) {
  auto kit = test::kit();
  auto h = header();
  const auto& cell = netlist().cell("sky130_fd_sc_hd__nand3_2");
  std::string dir = tempDir("seed");
  McGrid grid{{0.5, 100}, {0.005}};
  Corner corner{"tt", 25.0, 0.6};
  auto arcs = mcArcs(cell);
  Engine engine(kit, dir + "/cache", dir + "/work", 2);
  auto run = runMcCell(engine, kit, netlist(), h, cell, corner, arcs, grid, 2, 41);
  ASSERT_EQ(run.samples.size(), 2u);
  EXPECT_EQ(run.seeds, (std::vector<long>{41, 42}));
  EXPECT_EQ(engine.stats().ngspiceCalls.load(), 4 + static_cast<long>(run.outliers.size() ? 1 : 0))
      << "two nominal decks (the NLDM deck's own window, then the samples') + one per sample";
  for (auto& s : run.samples) {
    ASSERT_EQ(s.size(), 3u * 2u) << "3 arcs x 2 grid points in the one deck";
    for (auto& p : s) ASSERT_TRUE(p.ok) << p.reason;
  }
  EXPECT_NE(run.samples[0][0].values.at("cell_fall"), run.samples[1][0].values.at("cell_fall"));
  EXPECT_NE(run.samples[0][0].values.at("cell_fall"), run.nominal[0].values.at("cell_fall"));
  // Delay grows with the input slew in every sample.
  EXPECT_GT(run.samples[0][1].values.at("cell_fall"), run.samples[0][0].values.at("cell_fall"));

  // Rerun seed 41 without the cache: identical numbers.
  std::string dir2 = tempDir("seed2");
  Engine fresh(kit, dir2 + "/cache", dir2 + "/work", 1);
  auto again = runMcCell(fresh, kit, netlist(), h, cell, corner, arcs, grid, 1, 41);
  EXPECT_EQ(fresh.stats().cacheHits.load(), 0);
  ASSERT_EQ(again.samples.size(), 1u);
  for (size_t p = 0; p < again.samples[0].size(); ++p)
    for (auto& q : mcMeasures()) EXPECT_EQ(again.samples[0][p].values.at(q), run.samples[0][p].values.at(q)) << p << q;
}

// The receiving gates of the NLDM and Monte Carlo decks are nominal devices under tt_mm too: their
// wrapper's MC_MM_SWITCH=0 shadows the section's, so a sample's variation is the cell's alone. The
// DC output of a wrapped inv_1 at mid-rail is the same for two seeds and equal to section tt's,
// where a bare inv_1 beside it differs between the seeds.
TEST(McDeck, ReceiversStayNominalUnderMismatch) {
  auto kit = test::kit();
  const auto& inv = netlist().cell("sky130_fd_sc_hd__inv_1");
  std::map<std::string, double> wrapped, bare;
  for (std::string section : {"tt", "tt_mm 1", "tt_mm 2"}) {
    std::string sec = section.substr(0, section.find(' ')), seed = section.find(' ') == std::string::npos ? "1" : section.substr(section.find(' ') + 1);
    std::string deck = "* receivers under mismatch\n.lib " + kit.combinedLib() + " " + sec + "\n.include " + kit.cellNetlist() +
                       "\n.option seed=" + seed + "\n" + nominalReceiverSubckt(inv) + "\nVDD vpwr 0 0.35\nVIN a 0 0.17\n" +
                       "Xw a yw vpwr 0 " + nominalReceiverSubcktName() + "\nXb a 0 0 vpwr vpwr yb sky130_fd_sc_hd__inv_1\n" +
                       ".control\nop\nlet w = v(yw)\nlet b = v(yb)\necho \"@@ w $&w\"\necho \"@@ b $&b\"\n.endc\n.end\n";
    std::string dir = tempDir("rcv-" + sec + seed);
    writeFileAtomic(dir + "/deck.sp", deck);
    std::string cmd = "cd " + dir + " && OMP_NUM_THREADS=1 ngspice -b deck.sp > log.txt 2>&1";
    ASSERT_EQ(std::system(cmd.c_str()), 0) << readFile(dir + "/log.txt");
    std::string log = readFile(dir + "/log.txt");
    for (auto [tag, into] : {std::pair<const char*, std::map<std::string, double>*>{"w", &wrapped}, {"b", &bare}}) {
      auto at = log.find(std::string("@@ ") + tag + " ");
      ASSERT_NE(at, std::string::npos) << log;
      (*into)[section] = std::stod(log.substr(at + 5));
    }
  }
  EXPECT_EQ(wrapped["tt_mm 1"], wrapped["tt"]);
  EXPECT_EQ(wrapped["tt_mm 2"], wrapped["tt"]);
  EXPECT_NE(bare["tt_mm 1"], bare["tt_mm 2"]);
  EXPECT_NE(bare["tt_mm 1"], bare["tt"]);
}

// The LVF groups we write are read by OpenSTA 3.1 in skew_normal mode with no warning, and the
// moments we wrote come back in its report.
TEST(McLvf, RoundTripThroughOpenStaSkewNormal) {
  // sta is a required tool (scripts/setup.sh checks it): missing, it fails the test, never skips it.
  ASSERT_EQ(std::system("command -v sta >/dev/null 2>&1"), 0) << "OpenSTA (sta) is not on PATH";
  ArcLvf lvf;
  lvf.arc.relatedPin = "A";
  lvf.arc.pin = "Y";
  McGrid grid{{1, 2}, {0.001, 0.01}};
  auto x = lognormalSample(100, 0, 0.4, 3);
  auto s = summarize(x, 1.6448536269514722);
  for (std::string q : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    auto fill = [&](const std::string& g, double v) {
      NldmTable t;
      t.index1 = grid.slews;
      t.index2 = grid.loads;
      t.values.assign(2, std::vector<TablePoint>(2));
      for (auto& row : t.values)
        for (auto& p : row) p.value = v;
      lvf.tables[g] = t;
    };
    fill("ocv_sigma_" + q + "/early", s.lvf.early);
    fill("ocv_sigma_" + q + "/late", s.lvf.late);
    fill("ocv_mean_shift_" + q, s.m.mean - 1.0);
    fill("ocv_std_dev_" + q, s.m.stdDev);
    fill("ocv_skewness_" + q, s.m.skewness);
  }
  std::string groups = lvfLibertyGroups(lvf, "lvf_template", "        ");
  EXPECT_NE(groups.find("sigma_type : late"), std::string::npos);
  std::string lib = DeckTemplate::fromText(readFile(test::casePath("mc/lvf_roundtrip.lib.in")), "lib").render({{"LVF", groups}});
  std::string dir = tempDir("sta");
  writeFileAtomic(dir + "/t.lib", lib);
  writeFileAtomic(dir + "/t.tcl",
                  "read_liberty t.lib\nread_verilog " + test::casePath("mc/inv_pair.v") +
                      "\nlink_design top\nset_input_transition 1.5 [get_ports a]\nset_load 0.005 [get_ports y]\n"
                      "set sta_pocv_mode skew_normal\nputs \"mode [sta::pocv_mode]\"\n"
                      "report_checks -unconstrained -fields {variation} -digits 4 -rise_from [get_ports a]\nexit\n");
  std::string cmd = "cd " + dir + " && sta -no_init -no_splash t.tcl > out.txt 2>&1";
  ASSERT_EQ(std::system(cmd.c_str()), 0);
  std::string out = readFile(dir + "/out.txt");
  EXPECT_EQ(out.find("Warning"), std::string::npos) << out;
  EXPECT_EQ(out.find("Error"), std::string::npos) << out;
  EXPECT_NE(out.find("mode skew_normal"), std::string::npos) << out;
  char skew[32];
  std::snprintf(skew, sizeof skew, "%.4f", s.m.skewness);
  EXPECT_NE(out.find(std::string(skew) + "             skewness"), std::string::npos) << skew << "\n" << out;
}

// LVF groups go into the timing group char wrote for the same arc (xor2_1: two groups per input,
// told apart by timing_sense), a flagged point gives a comment and no number, a second run
// replaces rather than duplicates, and OpenSTA reads the per-cell and merged files with no warning.
// The NLDM and LVF numbers are TEST FIXTURES (made up, distinct per arc), not measurements.
TEST(McLvf, GroupsGoIntoTheMatchingTimingGroupAndOpenStaReadsThem) {
  const std::string cellName = "sky130_fd_sc_hd__xor2_1";
  const auto& cell = netlist().cell(cellName);
  CellArcs ca = cellArcs(cell);
  Corner corner{"tt", 25.0, 0.35};
  CornerGrid nldm{{0.1, 0.2, 0.4, 0.8, 1.6, 3.2, 6.4}, {0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032}, 1, ""};
  McGrid grid = mcGrid(nldm);
  ASSERT_EQ(grid.slews, (std::vector<double>{0.1, 0.8, 6.4}));
  ASSERT_EQ(grid.loads, (std::vector<double>{0.0005, 0.004, 0.032}));

  CellData d;
  d.cell = cellName;
  d.corner = corner;
  d.functions = ca.functions;
  d.area = 8.76;
  for (const char* p : {"A", "B"}) d.pinCaps.push_back({p, 0.002, 0.002, ""});
  std::vector<ArcLvf> lvf;
  for (size_t k = 0; k < ca.arcs.size(); ++k) {
    ArcTables at;
    at.arc = ca.arcs[k];
    for (const char* q : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
      NldmTable t;
      t.index1 = nldm.slews;
      t.index2 = nldm.loads;
      for (double s : nldm.slews) {
        std::vector<TablePoint> row;
        for (double l : nldm.loads) row.push_back({1 + 0.1 * s + 100 * l + 0.01 * double(k), ""});
        t.values.push_back(row);
      }
      at.tables[q] = t;
    }
    d.arcs.push_back(at);
    ArcLvf a;
    a.arc = ca.arcs[k];
    for (const char* g : {"ocv_sigma_cell_rise/early", "ocv_sigma_cell_rise/late", "ocv_std_dev_cell_fall"}) {
      NldmTable t;
      t.index1 = grid.slews;
      t.index2 = grid.loads;
      t.values.assign(3, std::vector<TablePoint>(3, TablePoint{0.1 + 0.01 * double(k), ""}));
      a.tables[g] = t;
    }
    if (k == 0) a.tables["ocv_std_dev_cell_fall"].values[1][2] = {std::nullopt, "3 of 100 samples flagged"};
    lvf.push_back(a);
  }
  // The output's max_capacitance as a search would leave it (made up; char/OutputLimits.h).
  PinLimit limit{"X", nldm.slews.back(), std::nullopt, "", {EdgeLimit{"A", "rise_transition", 0.02, {}, ""}}, ""};
  settlePinLimit(limit);
  d.limits = {limit};
  auto h = header();
  std::string out = tempDir("attach");
  writeCornerLibraries(out, h, corner, {d}, nullptr);
  std::string perCell = out + "/lib/tt_025C_0v35/" + cellName + ".lib", merged = out + "/lib/tt_025C_0v35.lib";
  std::vector<std::string> notes;
  for (int run = 0; run < 2; ++run) {
    ASSERT_TRUE(attachLvfToFile(perCell, cellName, lvf, &notes));
    ASSERT_TRUE(attachLvfToFile(merged, cellName, lvf, &notes));
  }
  EXPECT_TRUE(notes.empty()) << notes.front();

  std::string text = readFile(perCell);
  auto count = [&](const std::string& what) {
    size_t n = 0;
    for (size_t p = text.find(what); p != std::string::npos; p = text.find(what, p + 1)) ++n;
    return n;
  };
  EXPECT_EQ(count("lu_table_template (\"wudel_lvf_3_3\")"), 1u) << "the second run must not add another";
  EXPECT_EQ(count("ocv_sigma_cell_rise ("), 2 * ca.arcs.size());
  EXPECT_EQ(count("ocv_std_dev_cell_fall ("), ca.arcs.size() - 1) << "the flagged table is left out";
  EXPECT_NE(text.find("ocv_std_dev_cell_fall left out: slew 0.8 load 0.032: 3 of 100 samples flagged"), std::string::npos);

  auto lib = parseLibertyFile(perCell);
  const LibertyGroup* c = lib->child("cell", cellName);
  ASSERT_NE(c, nullptr);
  size_t checked = 0;
  for (auto* t : c->child("pin", "X")->children("timing"))
    for (size_t k = 0; k < ca.arcs.size(); ++k)
      if (t->value("related_pin") == ca.arcs[k].relatedPin && t->value("timing_sense") == ca.arcs[k].timingSense) {
        auto sig = t->children("ocv_sigma_cell_rise");
        ASSERT_EQ(sig.size(), 2u);
        EXPECT_EQ(parseLibertyList(sig[0]->find("index_1")->values[0]), grid.slews);
        char want[16];
        std::snprintf(want, sizeof want, "%g", 0.1 + 0.01 * double(k));
        EXPECT_EQ(sig[0]->find("values")->values[0].substr(0, std::strlen(want)), want) << "arc " << k;
        ++checked;
      }
  EXPECT_EQ(checked, ca.arcs.size());

  for (auto& path : {perCell, merged}) {
    auto r = staReadLiberty(path, out + "/sta" + std::to_string(path.size()));
    EXPECT_TRUE(r.clean()) << path << "\n" << r.output;
  }

  // Withheld at this corner: no ocv_ or sigma_type anywhere, the reason in each arc's timing group,
  // and a rerun without the list puts the groups back; withheld at another corner changes nothing;
  // one arc withheld ("lvf A->X") leaves the other arcs' groups in.
  const std::string with = readFile(perCell);
  auto countIn = [](const std::string& t, const std::string& what) {
    size_t n = 0;
    for (size_t p = t.find(what); p != std::string::npos; p = t.find(what, p + 1)) ++n;
    return n;
  };
  std::vector<Withheld> all = {{"*", "lvf", "*", "no independent check yet"}};
  std::string held = attachLvf(with, "t.lib", cellName, lvf, &notes, all, corner.name());
  EXPECT_EQ(countIn(held, "ocv_"), 0u);
  EXPECT_EQ(countIn(held, "sigma_type"), 0u);
  EXPECT_EQ(countIn(held, "/* LVF withheld: no independent check yet */"), ca.arcs.size());
  EXPECT_EQ(countIn(attachLvf(held, "t.lib", cellName, lvf, &notes), "ocv_sigma_cell_rise ("), 2 * ca.arcs.size());
  std::vector<Withheld> other = {{cellName, "lvf", "tt_025C_1v80", "another corner"}};
  EXPECT_EQ(countIn(attachLvf(with, "t.lib", cellName, lvf, &notes, other, corner.name()), "ocv_sigma_cell_rise ("),
            2 * ca.arcs.size());
  size_t arcsFromA = 0;
  for (auto& a : ca.arcs) arcsFromA += a.relatedPin == "A" ? 1 : 0;
  ASSERT_GT(arcsFromA, 0u);
  std::vector<Withheld> oneArc = {{cellName, "lvf A->X", "*", "one arc"}};
  std::string partly = attachLvf(with, "t.lib", cellName, lvf, &notes, oneArc, corner.name());
  EXPECT_EQ(countIn(partly, "/* LVF withheld: one arc */"), arcsFromA);
  EXPECT_EQ(countIn(partly, "ocv_sigma_cell_rise ("), 2 * (ca.arcs.size() - arcsFromA));
  writeFileAtomic(out + "/held.lib", held);
  auto r = staReadLiberty(out + "/held.lib", out + "/sta-held");
  EXPECT_TRUE(r.clean()) << r.output;
}

// The incomplete beta function at values from its closed forms, and Harrell-Davis on a sample whose
// quantiles are known: I_x(1, 1) = x, I_x(2, 1) = x^2, I_x(a, b) = 1 - I_{1-x}(b, a).
TEST(McStatistics, IncompleteBetaAndHarrellDavis) {
  EXPECT_NEAR(regularizedIncompleteBeta(0.3, 1, 1), 0.3, 1e-12);
  EXPECT_NEAR(regularizedIncompleteBeta(0.3, 2, 1), 0.09, 1e-12);
  EXPECT_NEAR(regularizedIncompleteBeta(0.7, 2.5, 40), 1 - regularizedIncompleteBeta(0.3, 40, 2.5), 1e-12);
  EXPECT_NEAR(regularizedIncompleteBeta(0.5, 50.5, 50.5), 0.5, 1e-12);
  std::vector<double> x;
  for (int i = 1; i <= 101; ++i) x.push_back(i);
  EXPECT_NEAR(harrellDavisQuantile(x, 0.5), 51, 1e-9) << "symmetric weights around the middle";
  auto n = lognormalSample(20000, 0, 1e-3, 4);
  for (auto& v : n) v = std::log(v) / 1e-3;  // standard normal
  std::sort(n.begin(), n.end());
  EXPECT_NEAR(harrellDavisQuantile(n, 0.95), 1.6448536, 0.03);
  EXPECT_THROW(harrellDavisQuantile(x, 1.0), Error);
}

// The fitted skewness of a lognormal sample is the distribution's, and from 100 samples of a
// lognormal with a heavy tail (shape 0.5, skewness 1.75) it scatters less than the sample's third
// moment: root-mean-square error over 200 samples of 100, both printed.
TEST(McStatistics, FittedSkewnessScattersLessThanTheThirdMoment) {
  const double z = 1.6448536269514722, truth = (std::exp(0.25) + 2) * std::sqrt(std::exp(0.25) - 1);
  auto big = lognormalSample(100000, 0, 0.5, 21);
  std::sort(big.begin(), big.end());
  EXPECT_NEAR(lvfStatistics(big, 1, z).skewness, truth, 0.05);
  double fitSq = 0, momentSq = 0;
  for (int t = 0; t < 200; ++t) {
    auto x = lognormalSample(100, 0, 0.5, 500 + t);
    std::sort(x.begin(), x.end());
    auto st = lvfStatistics(x, 1, z);
    fitSq += (st.skewness - truth) * (st.skewness - truth);
    double m = moments(x).skewness;
    momentSq += (m - truth) * (m - truth);
  }
  const double fitRms = std::sqrt(fitSq / 200), momentRms = std::sqrt(momentSq / 200);
  std::printf("skewness from 100 lognormal(0, 0.5) samples, rms error: fitted %.3f, third moment %.3f\n", fitRms, momentRms);
  EXPECT_LT(fitRms, momentRms);
  // Symmetric: zero; left skew: the mirror.
  EXPECT_EQ(lvfFittedSkewness(1, 1, z), 0);
  EXPECT_NEAR(lvfFittedSkewness(2, 1, z), -lvfFittedSkewness(1, 2, z), 1e-12);
}
