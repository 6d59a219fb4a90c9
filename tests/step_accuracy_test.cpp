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

#include "StepAccuracy.h"
#include "TestRig.h"
#include "wudel/char/CellArcs.h"
#include "wudel/char/DriverWaveform.h"
#include "wudel/char/IndexGrid.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/config/Config.h"
#include "wudel/config/Spec.h"

using namespace wudel;

namespace {

// The spec's step_accuracy bound (configs/spec.yaml), as every gate's.
const double kBound = spec().bounds.stepAccuracy;
constexpr int kReferenceDivisor = 200;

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

  test::StepAccuracy acc;
  for (size_t k = 0; k < n; ++k) compareStepAccuracy(req[k], got[k], ref[k], kBound, acc);
  for (auto& f : acc.failures) ADD_FAILURE() << f;
  const int compared = acc.compared;
  EXPECT_EQ(compared, static_cast<int>(n) * 9 * 6);
  for (auto& [kind, w] : acc.worst) std::printf("step accuracy %-22s worst %.3f %% (%s)\n", kind.c_str(), 100 * w.err, w.where.c_str());
  std::printf("step accuracy: %d values compared, %ld ngspice calls, %.0f s ngspice CPU\n", compared,
              r.engine.stats().ngspiceCalls.load(), r.engine.stats().cpuMillis.load() / 1000.0);
}

// The gate's comparison fails on a garbled input: a value 1 % off, a value missing from the tables
// or the reference, a table the reference lacks. Made-up 2 x 2 tables of one arc, no ngspice.
TEST(StepAccuracy, AGarbledOrMissingValueFailsTheComparison) {
  NldmRequest q{test::inv1Arc(), Corner{"tt", 25, 1.80}, {0.01, 0.1}, {0.001, 0.01}};
  const ArcTables ref = test::flatStepArc(q.arc);
  auto run = [&](const ArcTables& got, const ArcTables& r) {
    test::StepAccuracy acc;
    compareStepAccuracy(q, got, r, kBound, acc);
    return acc;
  };
  auto same = run(ref, ref);
  EXPECT_TRUE(same.failures.empty());
  EXPECT_EQ(same.compared, 6 * 4);

  ArcTables off = ref;
  off.tables["rise_transition"].values[1][0].value = 0.05 * 1.01;
  EXPECT_EQ(run(off, ref).failures.size(), 1u);
  ArcTables flagged = ref;
  flagged.power["fall_power"].values[0][1] = {std::nullopt, "no crossing"};
  EXPECT_EQ(run(flagged, ref).failures.size(), 1u);
  EXPECT_EQ(run(ref, flagged).failures.size(), 1u);
  ArcTables lacking = ref;
  lacking.tables.erase("cell_fall");
  EXPECT_EQ(run(ref, lacking).failures.size(), 4u) << "every point of a table the reference lacks";
  lacking = ref;
  lacking.tables.erase("rise_transition");
  EXPECT_EQ(run(ref, lacking).failures.size(), 8u) << "the delay's scale and the transition itself";
}
