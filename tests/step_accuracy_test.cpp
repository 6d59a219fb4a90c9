// The NLDM tables' time steps (ngspice's truncation-error control, spice/StepControl.h) against a
// reference run at a much finer, fixed step: each edge's run repeated at a maxstep of 1/200 of its
// own output transition (NldmRequest::referenceStepDivisor).
// Sample: every cell of the CI set (its first arc), driver edges into receiving gates as `char`
// measures them, at the CI set's corners, 1.80 V and 0.35 V, on the CI grid's rows and columns 0, 6
// and 12 (index_scaling: delay, as configured). (At the main job's lowest VDD, 0.25 V, the energy of
// slow inputs is not yet within the bound: UNMET.md.)
// Bound (issue "The main job end to end"): 0.5 % of each value. A delay is a difference of two
// crossing times, each located on its own edge: where the input's edge is slow its delay can be
// a small part of the output's transition or change sign (inv_1 at 1.80 V, 1.5 ns input: -0.035 ps),
// and no step gives such a value a relative error of its own, so a delay's 0.5 % is of the larger
// of the delay and the point's output transition. An internal energy's 0.5 % is of the larger of
// the energy and the load's 1/2 C VDD^2 (a fall_power can be near zero). Transitions: of
// themselves. The worst strict |error| / |value| of every kind is printed beside it.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <string>
#include <vector>

#include "TestRig.h"
#include "wudel/char/CellArcs.h"
#include "wudel/char/DriverWaveform.h"
#include "wudel/char/IndexGrid.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/config/Config.h"

using namespace wudel;

namespace {

constexpr double kBound = 0.005;
constexpr int kReferenceDivisor = 200;

struct Worst {
  double err = 0;
  std::string where;
};

}  // namespace

TEST(StepAccuracy, TablesWithinHalfAPercentOfAFixedStepOfOneTwoHundredthOfTheEdge) {
  test::Rig r("step-accuracy", 8);
  const std::vector<std::string> cells = {"inv_1", "nand2_1", "nand3_2", "xor2_1", "a21oi_2", "buf_8", "nor4_1"};
  Config cfg = parseConfig(
      "cells: [inv_1]\nprocesses: [tt]\nvdd: [1.80, 0.35]\ntemperatures: [25]\n"
      "slews: [0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, "
      "0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5]\n"
      "loads: [0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, "
      "0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843]\n"
      "index_scaling: {mode: delay, reference_vdd: 1.80}\n",
      "step-accuracy");
  auto grids = cornerGrids(r.engine, r.kit, cfg);
  std::vector<NldmRequest> req;
  for (double vdd : cfg.vdd) {
    Corner c{"tt", 25, vdd};
    const CornerGrid& g = grids.at(c.name());
    ASSERT_TRUE(g.flag.empty()) << g.flag;
    const std::vector<double> slews = {g.slews[0], g.slews[6], g.slews[12]};
    const std::vector<double> loads = {g.loads[0], g.loads[6], g.loads[12]};
    for (auto& cell : cells) {
      auto arcs = cellArcs(r.netlist.cell("sky130_fd_sc_hd__" + cell)).arcs;
      ASSERT_FALSE(arcs.empty()) << cell;
      req.push_back({arcs.front(), c, slews, loads});
    }
  }
  const size_t n = req.size();
  attachDriverEdges(r.engine, r.kit, r.header, req, n);
  attachReceiverLoads(r.engine, r.kit, r.netlist, r.header, req, n, receiverUnitJobs(req, n));
  std::vector<NldmRequest> reference = req;
  for (auto& q : reference) q.referenceStepDivisor = kReferenceDivisor;
  auto got = characteriseNldm(r.engine, r.kit, r.netlist, r.header, req, "tables");
  auto ref = characteriseNldm(r.engine, r.kit, r.netlist, r.header, reference, "reference");

  std::map<std::string, Worst> worst;  // per corner and quantity kind
  int compared = 0;
  for (size_t k = 0; k < n; ++k) {
    const NldmRequest& q = req[k];
    const double vdd = q.corner.vdd;
    // The same point's output transition in the reference (the delay's floor), by the delay table.
    auto transitionOf = [&](const std::string& delayTable, size_t i, size_t j) {
      const char* t = delayTable == "cell_rise" ? "rise_transition" : "fall_transition";
      return *ref[k].tables.at(t).values[i][j].value;
    };
    auto check = [&](const std::string& table, const NldmTable& a, const NldmTable& b, bool energy) {
      for (size_t i = 0; i < a.values.size(); ++i)
        for (size_t j = 0; j < a.values[i].size(); ++j) {
          const auto &x = a.values[i][j], &y = b.values[i][j];
          const std::string at = q.arc.cell.substr(17) + " " + table + " [" + std::to_string(i) + "][" +
                                 std::to_string(j) + "] " + q.corner.name();
          ASSERT_TRUE(x.value && y.value) << at << ": " << x.flag << " / " << y.flag;
          double scale = std::fabs(*y.value);
          if (energy) scale = std::max(scale, 0.5 * q.loads[j] * vdd * vdd);  // pJ = pF x V^2
          if (table.rfind("cell_", 0) == 0) scale = std::max(scale, transitionOf(table, i, j));
          const double diff = std::fabs(*x.value - *y.value), e = diff / scale;
          EXPECT_LE(e, kBound) << at << ": table " << *x.value << ", reference " << *y.value;
          const std::string kind = energy ? "energy" : table.rfind("cell_", 0) == 0 ? "delay" : "transition";
          Worst& w = worst[q.corner.name() + " " + kind];
          if (e >= w.err) w = {e, at};
          Worst& strict = worst[q.corner.name() + " " + kind + " strict"];
          if (*y.value != 0 && diff / std::fabs(*y.value) >= strict.err) strict = {diff / std::fabs(*y.value), at};
          ++compared;
        }
    };
    for (auto& [name, t] : got[k].tables) check(name, t, ref[k].tables.at(name), false);
    for (auto& [name, t] : got[k].power) check(name, t, ref[k].power.at(name), true);
  }
  EXPECT_EQ(compared, static_cast<int>(n) * 9 * 6);
  for (auto& [kind, w] : worst) std::printf("step accuracy %-22s worst %.3f %% (%s)\n", kind.c_str(), 100 * w.err, w.where.c_str());
  std::printf("step accuracy: %d values compared, %ld ngspice calls, %.0f s ngspice CPU\n", compared,
              r.engine.stats().ngspiceCalls.load(), r.engine.stats().cpuMillis.load() / 1000.0);
}
