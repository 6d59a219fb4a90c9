// The independent check's judgement against planted faults: a copy of a written library with one
// fault planted (a factor of 2, a rise/fall swap, a swapped sense, a min written for a max) must
// fail the entry type's row, and the clean library must pass it. The "runs" here are the clean
// library's own values (OpenSTA's report_dcalc for timing), so that the clean judgement has no
// error at all and every failure below is the planted fault's.
#include <gtest/gtest.h>

#include <cmath>
#include <random>
#include <regex>

#include "IndependentRig.h"
#include "TestPaths.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/independent/StaLookup.h"
#include "wudel/verify/independent/Judge.h"
#include "wudel/verify/independent/Lvf.h"
#include "wudel/verify/independent/Tolerances.h"

using namespace wudel;
using namespace wudel::independent;

namespace {

const std::string kCell = "sky130_fd_sc_hd__inv_1";

std::string lib035() { return std::string(WUDEL_SOURCE_DIR) + "/samples/sky130_fd_sc_hd__inv_1__tt_025C_0v35.lib"; }
std::string lib180() { return test::casePath("independent/sky130_fd_sc_hd__inv_1__tt_025C_1v80.lib"); }

CellMeasurement measuredAs(const std::string& truthPath, const std::string& dir, double extraVectorScale = 0) {
  return test::measuredAs(truthPath, kCell, dir, extraVectorScale);
}

Judgement judge(const std::string& libPath, const CellMeasurement& m, const std::string& dir) {
  return test::judge(libPath, kCell, m, dir);
}

const SummaryRow* row(const Judgement& j, const std::string& suffix) { return test::findRow(j, suffix); }
using test::passes;
using test::planted;
using test::replaceAll;
using test::scaleGroup;
using test::setAttribute;
using test::swapWords;

class Independent : public ::testing::Test {
protected:
  std::string dir = test::freshDir("independent");
};

}  // namespace

TEST_F(Independent, CleanLibraryPassesEveryEntryAtBothCorners) {
  for (auto path : {lib035(), lib180()}) {
    auto j = judge(path, measuredAs(path, dir), dir + "/clean");
    for (auto& r : j.rows) EXPECT_TRUE(r.pass) << path << " " << r.name << " " << r.figure;
    for (auto e : {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power", "rise_capacitance",
                   "fall_capacitance", "capacitance", "leakage_power", "cell_leakage_power", "max_capacitance"})
      EXPECT_NE(row(j, std::string(e) + "_worst_abs_rel_error"), nullptr) << e;
    for (auto e : {"function_differences", "timing_sense_differences", "limits_not_written", "max_transition_rule_differences",
                   "internal_power_when_differences"})
      EXPECT_NE(row(j, e), nullptr) << e;
  }
}

TEST_F(Independent, FactorOfTwoFailsEachEntryType) {
  const std::string text = readFile(lib035());
  auto m = measuredAs(lib035(), dir);
  struct Case {
    std::string name, text, row;
  };
  std::vector<Case> cases = {
      {"cell_rise_x2", scaleGroup(text, "cell_rise (", 2), "cell_rise_worst_abs_rel_error"},
      {"cell_fall_x2", scaleGroup(text, "cell_fall (", 2), "cell_fall_worst_abs_rel_error"},
      {"rise_transition_x2", scaleGroup(text, "rise_transition (", 2), "rise_transition_worst_abs_rel_error"},
      {"fall_transition_x2", scaleGroup(text, "fall_transition (", 2), "fall_transition_worst_abs_rel_error"},
      {"rise_power_x2", scaleGroup(text, "rise_power (", 2), "rise_power_worst_abs_rel_error"},
      {"fall_power_x2", scaleGroup(text, "fall_power (", 2), "fall_power_worst_abs_rel_error"},
      {"rise_cap_x2", setAttribute(text, "rise_capacitance", 2 * 0.00113702), "rise_capacitance_worst_abs_rel_error"},
      {"fall_cap_x2", setAttribute(text, "fall_capacitance", 2 * 0.00114824), "fall_capacitance_worst_abs_rel_error"},
      {"cap_x2", setAttribute(text, "capacitance", 2 * 0.00114263), "capacitance_worst_abs_rel_error"},
      {"leak_x2", std::regex_replace(text, std::regex("value : 1.00891e-05;"), "value : 2.01782e-05;"), "leakage_power_worst_abs_rel_error"},
      {"cell_leak_x2", setAttribute(text, "cell_leakage_power", 2 * 7.014915e-06), "cell_leakage_power_worst_abs_rel_error"},
      {"max_capacitance_x2", setAttribute(text, "max_capacitance", 2 * 0.05507048), "max_capacitance_worst_abs_rel_error"},
      {"max_capacitance_half", setAttribute(text, "max_capacitance", 0.5 * 0.05507048), "max_capacitance_worst_abs_rel_error"},
      {"max_transition_x2", setAttribute(text, "max_transition", 2 * 846716.8558), "max_transition_rule_differences"},
  };
  for (auto& c : cases) {
    auto j = judge(planted(dir, c.name, c.text), m, dir + "/" + c.name);
    EXPECT_FALSE(passes(j, c.row)) << c.name;
  }
}

TEST_F(Independent, RiseFallSwapFailsEachEntryType) {
  // Timing and power at 0.35 V (cell_rise is twice cell_fall there); pin capacitance at 1.80 V, where
  // inv_1's rise and fall capacitances differ by 15 % (at 0.35 V by 1 %, a swap no one would see).
  const std::string t035 = readFile(lib035()), t180 = readFile(lib180());
  auto m035 = measuredAs(lib035(), dir), m180 = measuredAs(lib180(), dir);
  auto delays = judge(planted(dir, "swap_delay", swapWords(t035, "cell_rise (", "cell_fall (")), m035, dir + "/sd");
  EXPECT_FALSE(passes(delays, "cell_rise_worst_abs_rel_error"));
  EXPECT_FALSE(passes(delays, "cell_fall_worst_abs_rel_error"));
  auto slews = judge(planted(dir, "swap_slew", swapWords(t035, "rise_transition (", "fall_transition (")), m035, dir + "/ss");
  EXPECT_FALSE(passes(slews, "rise_transition_worst_abs_rel_error"));
  EXPECT_FALSE(passes(slews, "fall_transition_worst_abs_rel_error"));
  auto power = judge(planted(dir, "swap_power", swapWords(t035, "rise_power (", "fall_power (")), m035, dir + "/sp");
  EXPECT_FALSE(passes(power, "rise_power_worst_abs_rel_error"));
  EXPECT_FALSE(passes(power, "fall_power_worst_abs_rel_error"));
  auto caps = judge(planted(dir, "swap_cap", swapWords(t180, "rise_capacitance :", "fall_capacitance :")), m180, dir + "/sc");
  EXPECT_FALSE(passes(caps, "rise_capacitance_worst_abs_rel_error"));
  EXPECT_FALSE(passes(caps, "fall_capacitance_worst_abs_rel_error"));
  // Leakage's "rise/fall" is its two states: the values of !A and A exchanged.
  auto leak = judge(planted(dir, "swap_leak", swapWords(t035, "when : \"!A\"", "when : \"A\"")), m035, dir + "/sl");
  EXPECT_FALSE(passes(leak, "leakage_power_worst_abs_rel_error"));
}

TEST_F(Independent, SwappedSenseFailsTimingAndPowerSign) {
  const std::string text = readFile(lib035());
  auto m = measuredAs(lib035(), dir);
  auto j = judge(planted(dir, "sense", std::regex_replace(text, std::regex("negative_unate"), "positive_unate")), m, dir + "/sense");
  EXPECT_FALSE(passes(j, "timing_groups_without_sensitising_vector"));
  EXPECT_FALSE(passes(j, "arcs_missing_from_library"));
  EXPECT_FALSE(passes(j, "timing_sense_differences"));
  // The function itself written wrong: the DC truth table disagrees in both states.
  auto f = judge(planted(dir, "function", replaceAll(text, "function : \"(!A)\"", "function : \"(A)\"")), m, dir + "/function");
  EXPECT_FALSE(passes(f, "function_differences"));
  // Internal power's sense is its sign: fall_power written with the sign of rise_power.
  auto s = judge(planted(dir, "sign", scaleGroup(text, "fall_power (", -1)), m, dir + "/sign");
  EXPECT_FALSE(passes(s, "internal_power_wrong_sign"));
  EXPECT_FALSE(passes(s, "fall_power_worst_abs_rel_error"));
}

TEST_F(Independent, MinWrittenForMaxFails) {
  // Timing: a second sensitising vector 30 % slower; a group without `when` must hold the slower.
  const std::string text = readFile(lib035());
  auto m = measuredAs(lib035(), dir, 1.3);
  auto min = judge(lib035(), m, dir + "/min");
  for (auto e : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
    EXPECT_FALSE(passes(min, std::string(e) + "_worst_abs_rel_error")) << e;
  std::string maxText = text;
  for (auto g : {"cell_rise (", "cell_fall (", "rise_transition (", "fall_transition ("}) maxText = scaleGroup(maxText, g, 1.3);
  auto max = judge(planted(dir, "max", maxText), m, dir + "/max");
  for (auto e : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
    EXPECT_TRUE(passes(max, std::string(e) + "_worst_abs_rel_error")) << e;
  // Leakage: cell_leakage_power written as the smaller state's instead of the mean over states.
  auto leak = judge(planted(dir, "minleak", setAttribute(text, "cell_leakage_power", 3.94073e-06)), measuredAs(lib035(), dir), dir + "/ml");
  EXPECT_FALSE(passes(leak, "cell_leakage_power_worst_abs_rel_error"));
  // Limits: max_capacitance written as the faster edge's load (the falling output reaches
  // max_transition at 0.5289 pF, the rising at 0.05507: char/limits.csv of the CI run at c5232f9)
  // instead of the least of the two, and as the smallest load index; max_transition as the smallest
  // slew index.
  auto faster = judge(planted(dir, "maxcapfall", setAttribute(text, "max_capacitance", 0.52894859)), measuredAs(lib035(), dir), dir + "/mxf");
  EXPECT_FALSE(passes(faster, "max_capacitance_worst_abs_rel_error"));
  EXPECT_TRUE(passes(faster, "max_transition_rule_differences"));
  auto caplim = judge(planted(dir, "maxcap", setAttribute(text, "max_capacitance", 0.0005)), measuredAs(lib035(), dir), dir + "/mxc");
  EXPECT_FALSE(passes(caplim, "max_capacitance_worst_abs_rel_error"));
  EXPECT_TRUE(passes(caplim, "max_transition_rule_differences"));
  auto slewlim = judge(planted(dir, "maxtran", setAttribute(text, "max_transition", 5644.779038)), measuredAs(lib035(), dir), dir + "/mxt");
  EXPECT_FALSE(passes(slewlim, "max_transition_rule_differences"));
  // Capacitance: the smaller of rise and fall written for their mean (1.80 V).
  auto cap = judge(planted(dir, "mincap", setAttribute(readFile(lib180()), "capacitance", 0.00162919)), measuredAs(lib180(), dir), dir + "/mc");
  EXPECT_FALSE(passes(cap, "capacitance_worst_abs_rel_error"));
}

TEST_F(Independent, UnmeasuredRunsFailRatherThanPass) {
  auto m = measuredAs(lib035(), dir);
  m.arcRuns[0].measured = false;
  m.caps[0].measured = false;
  m.leaks[0].measured = false;
  auto j = judge(lib035(), m, dir + "/u");
  EXPECT_FALSE(passes(j, "timing_runs_not_measured"));
  EXPECT_FALSE(passes(j, "pin_capacitance_not_measured"));
  EXPECT_FALSE(passes(j, "leakage_not_measured"));
  m.arcRuns.clear();
  auto none = judge(lib035(), m, dir + "/none");
  EXPECT_FALSE(passes(none, "cell_rise_not_judged"));
}

TEST_F(Independent, DeclaredEdgeHasTheSlewItIsAskedFor) {
  auto lib = readLibraryCell(lib035(), kCell);
  const auto& w = lib.waveforms.at(lib.riseWaveform);
  const double slew = 0.5 * (w.slews[3] + w.slews[4]);
  auto e = declaredEdge(w, slew, lib);
  auto at = [&](double s) {
    for (size_t k = 1; k < e.size(); ++k)
      if (e[k].second >= s) return e[k - 1].first + (s - e[k - 1].second) / (e[k].second - e[k - 1].second) * (e[k].first - e[k - 1].first);
    return std::nan("");
  };
  EXPECT_NEAR((at(0.8) - at(0.2)) / slew, 1.0, 1e-9);
  EXPECT_EQ(e.front().first, 0.0);
  EXPECT_EQ(e.back().second, 1.0);
}

// `wudel all --out out-ci` hands the lookup paths relative to the folder wudel runs in, while OpenSTA
// runs inside the lookup's own work folder: every path must still hold there.
TEST_F(Independent, StaLookupTakesPathsRelativeToTheRunsFolder) {
  auto lib = readLibraryCell(lib035(), kCell);
  const std::string dir = test::freshDir("independent-relative");
  std::filesystem::create_directories(dir + "/out/lib");
  std::filesystem::copy_file(lib035(), dir + "/out/lib/c.lib");
  const auto here = std::filesystem::current_path();
  std::filesystem::current_path(dir);
  std::vector<StaValue> got;
  std::string error;
  try {
    got = staLookup("out/lib/c.lib", lib, {}, "out/work/sta");
  } catch (const wudel::Error& e) {
    error = e.what();
  }
  std::filesystem::current_path(here);
  EXPECT_EQ(error, "");
  EXPECT_TRUE(got.empty());
  EXPECT_EQ(readFile(dir + "/out/work/sta/sta.log").find("cannot read"), std::string::npos);
}

// The decks themselves, on inv_1 at 0.35 V against the committed sample library: every run is
// measured and every entry type is judged within its bound, max_capacitance by the runs at the
// written limits (the sample's from the CI run at c5232f9) (the library's load unit is inv_1's own
// capacitance, so this cell needs no other).
TEST_F(Independent, Inv1DecksMeetTheSampleLibrary) {
  Kit k = test::kit();
  auto nl = CellNetlist::readFile(k.cellNetlist());
  auto lib = readLibraryCell(lib035(), kCell);
  CellMeasurement m;
  m.corner = "c";
  m.cell = "x";
  m.arcs = arcsFromFunctions(lib);
  auto d = cellDecks(k, nl.cell(kCell), nl.cell(kCell), lib, m.arcs, {lib.pin("A")->riseCapacitance, lib.pin("A")->fallCapacitance}, "tt");
  Engine engine(k, dir + "/cache", dir + "/work", 2);
  auto r = engine.runAll({d.arcs, d.statics}, "independent inv_1");
  m.arcRuns = d.arcRuns;
  m.caps = d.capRuns;
  m.leaks = d.leakRuns;
  readArcResults(r[0], m.arcRuns, lib.slewDerate);
  ASSERT_FALSE(d.limitRuns.empty());
  m.limitRuns = d.limitRuns;
  readArcResults(r[0], m.limitRuns, lib.slewDerate, d.arcRuns.size());
  readStaticsResults(r[1], m.leaks, m.caps, lib.vdd);
  m.sta = staLookup(lib035(), lib, m.arcRuns, dir + "/sta");
  auto j = judgeCell(lib, m);
  std::printf("%s", j.csv.c_str());
  for (auto& row : j.rows) EXPECT_TRUE(row.pass) << row.name << " " << row.figure << " against " << row.bound;
}

// The LVF judgement on made-up samples: 400 draws of a skewed (lognormal) delay, the "library"
// written from their own statistics. The clean one lies inside every interval; each planted fault
// (a factor of 2, early and late swapped, the skewness's sign flipped, the early sigma written for
// the late one) puts its statistic outside.
namespace {

constexpr double kZ = 1.6448536269514722;  // the spec's sta.pocv_checked_quantile_z

std::vector<double> lognormalDraws(int n, double s, unsigned seed) {
  std::mt19937_64 rng(seed);
  std::lognormal_distribution<double> d(std::log(1e-10), s);
  std::vector<double> x(static_cast<size_t>(n));
  for (auto& v : x) v = d(rng);
  return x;
}

// A run of 400 made-up lognormal delays at one point, and a library whose values are the same
// statistics of 100 other draws of the same distribution: a correct library, with the sampling
// error 100 samples have.
struct LvfCase {
  std::vector<LvfRun> runs{{1e-10, 1e-15, true}};
  std::vector<std::map<std::string, LvfSamples>> samples;
  std::map<std::string, double> library;
  explicit LvfCase(double shape = 0.25, unsigned librarySeed = 6) {
    LvfSamples s;
    s.samples["x"] = lognormalDraws(400, shape, 5);
    s.nominal = 1e-10;  // the lognormal's median: the nominal of a chip with no mismatch
    s.nominalMeasured = true;
    samples.push_back({{"cell_fall", s}});
    library = lvfStatistics(lognormalDraws(100, shape, librarySeed), s.nominal, kZ);
  }
  static std::vector<LvfTable> tables(const std::map<std::string, double>& v) {
    std::vector<LvfTable> out;
    for (auto& [stat, value] : v) {
      LvfTable t{stat, "cell_fall", {}};
      t.table.index1 = {0.5e-10, 2e-10};
      t.table.index2 = {0.5e-15, 2e-15};
      t.table.values = {{value, value}, {value, value}};
      out.push_back(t);
    }
    return out;
  }
  LvfJudgement judge(const std::map<std::string, double>& v) const { return judgeLvf("c", "inv_1", tables(v), runs, samples, 100, kZ); }
  bool passes(const std::map<std::string, double>& v, const std::string& stat) const {
    for (auto& r : judge(v).rows)
      if (r.name == "independent_lvf_c_inv_1_" + stat + "_outside_ci") return r.pass;
    ADD_FAILURE() << "no row for " << stat;
    return false;
  }
  // The interval the check puts around the run's value of `stat` (from its CSV line).
  std::pair<double, double> interval(const std::string& stat) const {
    std::smatch m;
    std::string csv = judge(library).csv;
    std::regex line("c,inv_1," + stat + ",cell_fall,[^,]*,[^,]*,[^,]*,[^,]*,([^,]*),([^,]*),");
    if (!std::regex_search(csv, m, line)) {
      ADD_FAILURE() << "no line for " << stat << "\n" << csv;
      return {0, 0};
    }
    return {std::stod(m[1]), std::stod(m[2])};
  }
};

}  // namespace

// A correct library from 100 samples passes at every statistic, at every one of 36 points (the
// real check's family: k = 3.2), for two shapes and three seeds. At one point (k = 1.96) a factor 2
// or 1/2 on a sigma or the standard deviation, a mean shift half a standard deviation off, early and
// late swapped, the skewness's sign flipped and the early sigma written for the late one each fail.
// A factor 2 on a mean shift of a tenth of a sigma does not, and need not: 100 samples know the
// mean to a tenth of a sigma.
TEST(IndependentLvf, CorrectLibraryPassesAndEachPlantedFaultFails) {
  for (double shape : {0.25, 0.5})
    for (unsigned seed : {6u, 7u, 8u}) {
      LvfCase c(shape, seed);
      std::vector<LvfRun> runs;
      std::vector<std::map<std::string, LvfSamples>> samples;
      for (int k = 0; k < 18; ++k)
        for (bool rises : {true, false}) {
          runs.push_back({1e-10, 1e-15, rises});
          samples.push_back(c.samples[0]);
        }
      for (auto& r : judgeLvf("c", "inv_1", LvfCase::tables(c.library), runs, samples, 100, kZ).rows)
        EXPECT_TRUE(r.pass) << r.name << " shape " << shape << " seed " << seed;
    }
  LvfCase c(0.25);
  for (auto stat : {"ocv_sigma_early", "ocv_sigma_late", "ocv_std_dev"}) {
    auto twice = c.library;
    twice[stat] *= 2;
    EXPECT_FALSE(c.passes(twice, stat)) << "factor 2 on " << stat;
    auto half = c.library;
    half[stat] /= 2;
    EXPECT_FALSE(c.passes(half, stat)) << "factor 1/2 on " << stat;
  }
  auto shifted = c.library;
  shifted["ocv_mean_shift"] += 0.5 * c.library["ocv_std_dev"];
  EXPECT_FALSE(c.passes(shifted, "ocv_mean_shift"));
  LvfCase s(0.5);
  ASSERT_GT(s.library["ocv_sigma_late"], 1.5 * s.library["ocv_sigma_early"]) << "the made-up delay is not skewed enough to tell early from late";
  auto swapped = s.library;
  std::swap(swapped["ocv_sigma_early"], swapped["ocv_sigma_late"]);
  EXPECT_FALSE(s.passes(swapped, "ocv_sigma_early"));
  EXPECT_FALSE(s.passes(swapped, "ocv_sigma_late"));
  auto sign = s.library;
  sign["ocv_skewness"] *= -1;
  EXPECT_FALSE(s.passes(sign, "ocv_skewness"));
  auto minForMax = s.library;
  minForMax["ocv_sigma_late"] = minForMax["ocv_sigma_early"];
  EXPECT_FALSE(s.passes(minForMax, "ocv_sigma_late"));
}

// Just inside and just past the interval, on either side, for every statistic.
TEST(IndependentLvf, JustPastTheJointIntervalOnEitherSide) {
  LvfCase c;
  for (auto stat : {"ocv_sigma_early", "ocv_sigma_late", "ocv_std_dev", "ocv_mean_shift", "ocv_skewness"}) {
    auto [lo, hi] = c.interval(stat);
    ASSERT_LT(lo, hi) << stat;
    const double w = hi - lo;
    for (auto [value, pass] : {std::pair<double, bool>{hi - 1e-3 * w, true}, {hi + 1e-3 * w, false},
                               {lo + 1e-3 * w, true}, {lo - 1e-3 * w, false}}) {
      auto v = c.library;
      v[stat] = value;
      EXPECT_EQ(c.passes(v, stat), pass) << stat << " at " << value << " in [" << lo << ", " << hi << "]";
    }
  }
}

// The interval is the run's value +- k sqrt(se_run^2 + se_library^2), k = Phi^-1(1 - 0.025 / items):
// without the library's own spread, correct 100-sample libraries fall outside the 400-sample run's
// own 95 % interval far more often than 5 % (of 100 libraries here, standard deviation, shape
// 0.25: 16 outside it), and outside the joint one at about 5 %.
TEST(IndependentLvf, TheLibrarysOwnSpreadBelongsInTheInterval) {
  EXPECT_NEAR(lvfFamilyK(1), 1.959964, 1e-5);
  EXPECT_NEAR(lvfFamilyK(36), 3.197, 1e-3);
  LvfCase c;
  const auto& x = c.samples[0].at("cell_fall").samples.at("x");
  auto sp = lvfSpread(x, 1e-10, kZ, 100);
  int runOnly = 0, joint = 0;
  for (unsigned seed = 100; seed < 200; ++seed) {
    auto lib = lvfStatistics(lognormalDraws(100, 0.25, seed), 1e-10, kZ);
    const double d = std::fabs(lib.at("ocv_std_dev") - sp.value.at("ocv_std_dev"));
    runOnly += d > 1.959964 * sp.seRun.at("ocv_std_dev");
    joint += d > 1.959964 * std::hypot(sp.seRun.at("ocv_std_dev"), sp.seLibrary.at("ocv_std_dev"));
  }
  EXPECT_GT(runOnly, 10) << "outside the run's own interval, of 100 correct libraries";
  EXPECT_LT(joint, 10) << "outside the joint interval, of 100 correct libraries";
  EXPECT_GT(runOnly, 2 * joint);
}

// Of 36 points, exactly one library value off by a factor 2: the row fails with a count of one,
// and the CSV names that point.
TEST(IndependentLvf, OnePointOfManyFailsAndIsNamed) {
  LvfCase base(0.5);
  std::vector<LvfRun> runs;
  std::vector<std::map<std::string, LvfSamples>> samples;
  const std::vector<double> slews = {1e-11, 1e-10, 1e-9}, loads = {1e-15, 1e-14, 1e-13};
  for (double sl : slews)
    for (double ld : loads)
      for (bool rises : {true, false}) {
        runs.push_back({sl, ld, rises});
        samples.push_back(base.samples[0]);
      }
  std::vector<LvfTable> tables;
  for (auto& [stat, value] : base.library) {
    LvfTable t{stat, "cell_fall", {}};
    t.table.index1 = slews;
    t.table.index2 = loads;
    t.table.values.assign(3, std::vector<double>(3, value));
    if (stat == "ocv_sigma_late") t.table.values[1][2] *= 2;
    tables.push_back(t);
  }
  auto j = judgeLvf("c", "inv_1", tables, runs, samples, 100, kZ);
  for (auto& r : j.rows) {
    if (r.name == "independent_lvf_c_inv_1_ocv_sigma_late_outside_ci") {
      EXPECT_FALSE(r.pass);
      EXPECT_EQ(r.figure, 2) << "the point at both input edges";
    } else {
      EXPECT_TRUE(r.pass) << r.name;
    }
  }
  std::regex off("c,inv_1,ocv_sigma_late,cell_fall,1e-10,1e-13,[^\n]*false");
  EXPECT_TRUE(std::regex_search(j.csv, off)) << j.csv;
}

TEST(IndependentLvf, UnmeasuredSamplesFail) {
  LvfCase c;
  c.samples[0]["cell_fall"].flagged = 1;
  auto j = judgeLvf("c", "inv_1", LvfCase::tables(c.library), c.runs, c.samples, 100, kZ);
  bool failed = false;
  for (auto& r : j.rows) failed = failed || (r.name == "independent_lvf_c_inv_1_points_not_measured" && !r.pass);
  EXPECT_TRUE(failed);
  // Samples with no spread on one side of the median cannot be judged: a failing count, not a pass.
  LvfCase flat;
  flat.samples[0]["cell_fall"].samples["x"].assign(400, 1e-10);
  auto k = judgeLvf("c", "inv_1", LvfCase::tables(flat.library), flat.runs, flat.samples, 100, kZ);
  failed = false;
  for (auto& r : k.rows) failed = failed || (r.name == "independent_lvf_c_inv_1_points_not_measured" && !r.pass);
  EXPECT_TRUE(failed);
}
