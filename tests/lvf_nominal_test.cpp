// The gate that holds the Monte Carlo's nominal sample to the written NLDM tables (LvfNominal.h).
#include <gtest/gtest.h>

#include <cmath>

#include "wudel/config/Spec.h"
#include "wudel/util/Error.h"
#include "wudel/verify/LvfNominal.h"

using namespace wudel;
using namespace wudel::independent;

namespace {

// A made-up inv_1 library (TEST FIXTURE, not a measurement): 2 x 2 tables, values in s.
LibraryCell library() {
  LibraryCell lib;
  lib.name = "sky130_fd_sc_hd__inv_1";
  TimingGroup g;
  g.relatedPin = "A";
  g.pin = "Y";
  g.sense = "negative_unate";
  auto t = [](double base) {
    Table2 x;
    x.index1 = {1e-11, 1e-9};
    x.index2 = {1e-15, 1e-13};
    x.values = {{base, 2 * base}, {1.5 * base, 3 * base}};
    return x;
  };
  g.cellRise = t(20e-12);
  g.cellFall = t(10e-12);
  g.riseTransition = t(30e-12);
  g.fallTransition = t(15e-12);
  lib.timing.push_back(g);
  return lib;
}

// mc/nominal.csv with every point of library() at its table value times (1 + err) for the point
// `off` (-1: none) and the table value elsewhere.
std::string nominalCsv(double err, int off) {
  std::string csv = "corner,cell,related_pin,pin,timing_sense,when,slew_ns,load_pf,quantity,nldm_window_ns,samples_window_ns\n";
  auto lib = library();
  int k = 0;
  for (auto [q, t] : {std::pair<const char*, Table2*>{"cell_rise", &lib.timing[0].cellRise}, {"cell_fall", &lib.timing[0].cellFall},
                      {"rise_transition", &lib.timing[0].riseTransition}, {"fall_transition", &lib.timing[0].fallTransition}})
    for (size_t i = 0; i < 2; ++i)
      for (size_t j = 0; j < 2; ++j, ++k) {
        double v = t->values[i][j] / 1e-9 * (k == off ? 1 + err : 1);
        char b[300];
        std::snprintf(b, sizeof b, "c,sky130_fd_sc_hd__inv_1,A,Y,negative_unate,\"\",%.9g,%.9g,%s,%.12g,%.12g\n",
                      t->index1[i] / 1e-9, t->index2[j] / 1e-12, q, v, v);
        csv += b;
      }
  return csv;
}

SummaryRow worst(const std::string& csv, std::string* detail = nullptr) {
  auto rows = judgeLvfNominal(parseLvfNominal(csv, "t"), library(), "c", "inv_1", detail);
  for (auto& r : rows)
    if (r.name == "lvf_nominal_c_inv_1_worst_abs_rel_error") return r;
  ADD_FAILURE() << "no worst row";
  return {};
}

}  // namespace

// A transition (point 10: rise_transition [0][1]) just inside and just past the spec's 0.5 %, either
// sign; a delay's error is of the larger of the delay and its edge's transition (point 0,
// cell_rise [0][0]: 20 ps beside 30 ps of rise_transition).
TEST(LvfNominal, JustPastHalfAPercentEitherSign) {
  const double b = spec().bounds.lvfNominal;
  EXPECT_EQ(b, 0.005);
  EXPECT_TRUE(worst(nominalCsv(0, -1)).pass);
  EXPECT_LT(worst(nominalCsv(0, -1)).figure, 1e-12);
  for (double sign : {1.0, -1.0}) {
    EXPECT_TRUE(worst(nominalCsv(sign * 0.999 * b, 10)).pass) << sign;
    EXPECT_FALSE(worst(nominalCsv(sign * 1.001 * b, 10)).pass) << sign;
    // cell_rise 20 ps off by e x 20 ps is e x 20/30 of the transition's scale
    EXPECT_TRUE(worst(nominalCsv(sign * 1.4 * b, 0)).pass) << sign;
    EXPECT_FALSE(worst(nominalCsv(sign * 1.6 * b, 0)).pass) << sign;
  }
}

// Of 16 points, one 1 % off: the row fails with its figure, and the detail names that point.
TEST(LvfNominal, OnePointOfManyFailsAndIsNamed) {
  std::string detail;
  auto r = worst(nominalCsv(0.01, 13), &detail);  // fall_transition [0][1]
  EXPECT_FALSE(r.pass);
  EXPECT_NEAR(r.figure, 0.01, 1e-9);
  int failing = 0;
  size_t at = 0;
  while ((at = detail.find('\n', at)) != std::string::npos) {
    size_t next = detail.find('\n', at + 1);
    if (next == std::string::npos) break;
    std::string line = detail.substr(at + 1, next - at - 1);
    double err = std::stod(line.substr(line.rfind(',') + 1));
    if (std::fabs(err) > spec().bounds.lvfNominal) {
      ++failing;
      EXPECT_NE(line.find("fall_transition,0.01,0.1,"), std::string::npos) << line;
    }
    at = next;
  }
  EXPECT_EQ(failing, 1) << detail;
}

// A garbled or empty list cannot be judged: an error, which verify turns into a failing row; a
// point with no table in the library is a failing count, not a pass.
TEST(LvfNominal, GarbledOrMissingInputFails) {
  EXPECT_THROW(parseLvfNominal("", "t"), Error);
  EXPECT_THROW(parseLvfNominal("corner,cell\n", "t"), Error);
  std::string csv = nominalCsv(0, -1);
  EXPECT_THROW(parseLvfNominal(csv.substr(0, csv.find('\n') + 1), "t"), Error) << "a header and no point";
  std::string bad = csv;
  bad.replace(bad.rfind(',') + 1, 1, "x");
  EXPECT_THROW(parseLvfNominal(bad, "t"), Error);
  auto lib = library();
  lib.timing[0].sense = "positive_unate";
  auto rows = judgeLvfNominal(parseLvfNominal(csv, "t"), lib, "c", "inv_1", nullptr);
  bool failed = false;
  for (auto& r : rows) failed = failed || (!r.pass && r.name.find("without_table") != std::string::npos);
  EXPECT_TRUE(failed);
  bool noPoints = false;
  for (auto& r : judgeLvfNominal(parseLvfNominal(csv, "t"), library(), "other_corner", "inv_1", nullptr))
    noPoints = noPoints || (!r.pass && r.name == "lvf_nominal_other_corner_inv_1_no_points");
  EXPECT_TRUE(noPoints);
}
