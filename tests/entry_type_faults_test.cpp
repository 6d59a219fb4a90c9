// Faults planted per Liberty entry type into copies of written libraries (the CI run's, kept under
// tests/cases/independent/ and samples/; their output max_capacitance, max_transition and
// cell_footprint set by the limits' rule from the CI run at c5232f9, char/limits.csv), each shown failing the independent check's row for that
// entry type (IndependentRig.h: the runs are the clean library's own values). The mutations
// named after a cell are the ones a random draw once planted and no gate saw.
#include <random>

#include "IndependentRig.h"
#include "wudel/verify/independent/Lvf.h"

using namespace wudel;
using namespace wudel::test;

namespace {

std::string lib(const std::string& cell, const std::string& corner) {
  if (cell == "inv_1" && corner == "tt_025C_0v35") return std::string(WUDEL_SOURCE_DIR) + "/samples/sky130_fd_sc_hd__inv_1__tt_025C_0v35.lib";
  return casePath("independent/sky130_fd_sc_hd__" + cell + "__" + corner + ".lib");
}

std::string full(const std::string& cell) { return "sky130_fd_sc_hd__" + cell; }

class EntryTypeFaults : public ::testing::Test {
protected:
  std::string dir = freshDir("entry-faults");
  // The judgement of `text` (a planted copy of `cell`'s library at `corner`) against the clean one.
  Judgement plant(const std::string& cell, const std::string& corner, const std::string& name, const std::string& text) {
    auto m = measuredAs(lib(cell, corner), full(cell), dir + "/" + name + "-truth");
    auto clean = judge(lib(cell, corner), full(cell), m, dir + "/" + name + "-clean");
    for (auto& r : clean.rows) EXPECT_TRUE(r.pass) << "clean " << cell << " " << corner << ": " << r.name << " " << r.figure;
    return judge(planted(dir, name, text), full(cell), m, dir + "/" + name);
  }
  std::string text(const std::string& cell, const std::string& corner) { return readFile(lib(cell, corner)); }
};

// The offset of the timing group of `related` pin `pin`'s first timing () group after it.
size_t timingOf(const std::string& text, const std::string& related) {
  size_t at = text.find("related_pin : \"" + related + "\";\n                timing_sense");
  EXPECT_NE(at, std::string::npos) << related;
  return text.rfind("timing ()", at);
}

size_t powerOf(const std::string& text, const std::string& related) {
  size_t at = text.find("internal_power () {");
  while (at != std::string::npos) {
    auto [b, e] = groupSpan(text, "internal_power () {", at);
    if (text.substr(b, e - b).find("related_pin : \"" + related + "\"") != std::string::npos) return b;
    at = text.find("internal_power () {", e);
  }
  ADD_FAILURE() << "no internal_power of " << related;
  return 0;
}

std::string flipSense(const std::string& text, const std::string& related) {
  size_t g = timingOf(text, related);
  std::string t = text;
  size_t s = t.find("negative_unate", g);
  return t.replace(s, std::string("negative_unate").size(), "positive_unate");
}

}  // namespace

TEST_F(EntryTypeFaults, Nand2SenseFlipAt1v80Caught) {
  auto j = plant("nand2_1", "tt_025C_1v80", "n2sense18", flipSense(text("nand2_1", "tt_025C_1v80"), "B"));
  EXPECT_FALSE(passes(j, "timing_groups_without_sensitising_vector"));
  EXPECT_FALSE(passes(j, "timing_sense_differences"));
}

TEST_F(EntryTypeFaults, Nand2SenseFlipAt0v35Caught) {
  auto j = plant("nand2_1", "tt_025C_0v35", "n2sense035", flipSense(text("nand2_1", "tt_025C_0v35"), "B"));
  EXPECT_FALSE(passes(j, "timing_groups_without_sensitising_vector"));
  EXPECT_FALSE(passes(j, "timing_sense_differences"));
}

TEST_F(EntryTypeFaults, Nand2RiseTransitionTransposedCaught) {
  const std::string t = text("nand2_1", "tt_025C_1v80");
  auto transposed = editValues(t, "rise_transition (", [](std::vector<std::vector<double>> r) {
    auto out = r;
    for (size_t i = 0; i < r.size(); ++i)
      for (size_t k = 0; k < r.size(); ++k) out[i][k] = r[k][i];
    return out;
  }, timingOf(t, "A"));
  auto j = plant("nand2_1", "tt_025C_1v80", "n2transpose", transposed);
  EXPECT_FALSE(passes(j, "rise_transition_worst_abs_rel_error"));
}

TEST_F(EntryTypeFaults, Buf8PinCapacitanceTimes1000Caught) {
  std::string t = text("buf_8", "tt_025C_0v35");
  auto pin = readLibraryCell(lib("buf_8", "tt_025C_0v35"), full("buf_8")).pin("A");
  for (auto [name, v] : {std::pair<const char*, double>{"capacitance", pin->capacitance}, {"rise_capacitance", pin->riseCapacitance},
                         {"fall_capacitance", pin->fallCapacitance}})
    t = setAttribute(t, name, 1000 * v / 1e-12);
  auto j = plant("buf_8", "tt_025C_0v35", "b8cap", t);
  for (auto e : {"capacitance", "rise_capacitance", "fall_capacitance"}) EXPECT_FALSE(passes(j, std::string(e) + "_worst_abs_rel_error")) << e;
}

TEST_F(EntryTypeFaults, Buf8MaxCapacitanceAtSmallestLoadCaught) {
  auto j = plant("buf_8", "tt_025C_0v35", "b8maxcap", setAttribute(text("buf_8", "tt_025C_0v35"), "max_capacitance", 0.0005));
  EXPECT_FALSE(passes(j, "max_capacitance_worst_abs_rel_error"));
}

TEST_F(EntryTypeFaults, Nand2LeakageStateTimes10Caught) {
  const std::string t = text("nand2_1", "tt_025C_1v80");
  auto [b, e] = groupSpan(t, "leakage_power () {");
  std::string g = t.substr(b, e - b);
  std::smatch m;
  ASSERT_TRUE(std::regex_search(g, m, std::regex("value : ([-0-9.e+]+);")));
  std::string planted = t;
  planted.replace(b, e - b, replaceAll(g, m[0], "value : " + std::to_string(10 * std::stod(m[1])) + ";"));
  auto j = plant("nand2_1", "tt_025C_1v80", "n2leak", planted);
  EXPECT_FALSE(passes(j, "leakage_power_worst_abs_rel_error"));
}

TEST_F(EntryTypeFaults, Nand3CapacitanceSwappedAndDoubledCaught) {
  std::string t = text("nand3_2", "tt_025C_0v35");
  auto pin = readLibraryCell(lib("nand3_2", "tt_025C_0v35"), full("nand3_2")).pin("B");
  auto [b, e] = groupSpan(t, "pin (\"B\")");
  std::string g = t.substr(b, e - b);
  g = setAttribute(g, "rise_capacitance", 2 * pin->fallCapacitance / 1e-12);
  g = setAttribute(g, "fall_capacitance", 2 * pin->riseCapacitance / 1e-12);
  t.replace(b, e - b, g);
  auto j = plant("nand3_2", "tt_025C_0v35", "n3cap", t);
  EXPECT_FALSE(passes(j, "rise_capacitance_worst_abs_rel_error"));
  EXPECT_FALSE(passes(j, "fall_capacitance_worst_abs_rel_error"));
}

TEST_F(EntryTypeFaults, Nand2PowerSwappedCaught) {
  const std::string t = text("nand2_1", "tt_025C_0v35");
  auto [b, e] = groupSpan(t, "internal_power () {", powerOf(t, "A"));
  std::string planted = t;
  planted.replace(b, e - b, swapWords(t.substr(b, e - b), "rise_power (", "fall_power ("));
  auto j = plant("nand2_1", "tt_025C_0v35", "n2power", planted);
  EXPECT_FALSE(passes(j, "rise_power_worst_abs_rel_error"));
  EXPECT_FALSE(passes(j, "fall_power_worst_abs_rel_error"));
}

TEST_F(EntryTypeFaults, Inv1FallPowerSignFlipCaught) {
  auto j = plant("inv_1", "tt_025C_1v80", "i1sign", scaleGroup(text("inv_1", "tt_025C_1v80"), "fall_power (", -1));
  EXPECT_FALSE(passes(j, "internal_power_wrong_sign"));
  EXPECT_FALSE(passes(j, "fall_power_worst_abs_rel_error"));
}

// Every entry type, a factor of 2, on nand2_1 at 1.80 V (its B arc, its B pin, its first state);
// LVF on made-up samples (its library is not kept: the Monte Carlo's groups go to mc/lvf_lib only).
TEST_F(EntryTypeFaults, FactorOfTwoCaughtOnEveryEntryType) {
  const std::string t = text("nand2_1", "tt_025C_1v80");
  const size_t b = timingOf(t, "B");
  auto pin = readLibraryCell(lib("nand2_1", "tt_025C_1v80"), full("nand2_1")).pin("B");
  auto pinEdit = [&](const char* name, double v) {
    std::string out = t;
    auto [pb, pe] = groupSpan(out, "pin (\"B\")");
    out.replace(pb, pe - pb, setAttribute(out.substr(pb, pe - pb), name, 2 * v / 1e-12));
    return out;
  };
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"cell_rise", scaleGroup(t, "cell_rise (", 2, b)},
      {"cell_fall", scaleGroup(t, "cell_fall (", 2, b)},
      {"rise_transition", scaleGroup(t, "rise_transition (", 2, b)},
      {"fall_transition", scaleGroup(t, "fall_transition (", 2, b)},
      {"rise_power", scaleGroup(t, "rise_power (", 2, powerOf(t, "B"))},
      {"fall_power", scaleGroup(t, "fall_power (", 2, powerOf(t, "B"))},
      {"capacitance", pinEdit("capacitance", pin->capacitance)},
      {"rise_capacitance", pinEdit("rise_capacitance", pin->riseCapacitance)},
      {"fall_capacitance", pinEdit("fall_capacitance", pin->fallCapacitance)},
      {"cell_leakage_power", setAttribute(t, "cell_leakage_power", 2 * readLibraryCell(lib("nand2_1", "tt_025C_1v80"), full("nand2_1")).cellLeakage / 1e-9)},
  };
  for (auto& [entry, planted] : cases) {
    auto j = plant("nand2_1", "tt_025C_1v80", "x2_" + entry, planted);
    EXPECT_FALSE(passes(j, entry + "_worst_abs_rel_error")) << entry;
  }
  // The limits one at a time: both doubled together nearly keep the transition at the limit at
  // the limit (the output transition is close to proportional to the load there).
  auto cap = plant("nand2_1", "tt_025C_1v80", "x2_max_capacitance", setAttribute(t, "max_capacitance", 2 * 0.1120135));
  EXPECT_FALSE(passes(cap, "max_capacitance_worst_abs_rel_error"));
  auto slew = plant("nand2_1", "tt_025C_1v80", "x2_max_transition", setAttribute(t, "max_transition", 2 * 1.5));
  EXPECT_FALSE(passes(slew, "max_transition_rule_differences"));
  // LVF: 400 lognormal draws, the library written from the statistics of 100 other draws of the same
  // distribution, one statistic doubled (the skewness's sign flipped: a factor 2 on a skewness of 1.8
  // lies inside what 100 samples resolve).
  const double z = 1.6448536269514722;
  auto draws = [](int n, unsigned seed) {
    std::mt19937_64 rng(seed);
    std::lognormal_distribution<double> d(std::log(1e-10), 0.5);
    std::vector<double> x(static_cast<size_t>(n));
    for (auto& v : x) v = d(rng);
    return x;
  };
  LvfSamples s;
  s.samples["x"] = draws(400, 11);
  s.nominal = 1e-10;
  s.nominalMeasured = true;
  auto truth = lvfStatistics(draws(100, 12), s.nominal, z);
  for (auto& [stat, v] : truth) {
    std::vector<LvfTable> tables;
    for (auto& [st, value] : truth) {
      LvfTable lt{st, "cell_rise", {}};
      lt.table.index1 = {1e-11, 1e-9};
      lt.table.index2 = {1e-15, 1e-13};
      double w = st != stat ? value : st == "ocv_skewness" ? -value : 2 * value;
      lt.table.values = {{w, w}, {w, w}};
      tables.push_back(lt);
    }
    auto j = judgeLvf("c", "x", tables, {{1e-10, 1e-14, false}}, {{{"cell_rise", s}}}, 100, z);
    int found = 0;
    for (auto& r : j.rows)
      if (r.name == "independent_lvf_c_x_" + stat + "_outside_ci") {
        EXPECT_FALSE(r.pass) << stat;
        ++found;
      }
    EXPECT_EQ(found, 1) << stat;
  }
}
