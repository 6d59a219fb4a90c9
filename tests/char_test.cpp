#include <gtest/gtest.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <tuple>

#include "TestPaths.h"
#include "TestRig.h"
#include "wudel/char/ArcCircuit.h"
#include "wudel/char/CellArcs.h"
#include "wudel/char/IndexGrid.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/config/Config.h"
#include "wudel/char/PinCapacitance.h"
#include "wudel/util/Error.h"
#include "wudel/char/ShippedCompare.h"
#include "wudel/char/SlewRamp.h"
#include "wudel/char/StopTime.h"
#include "wudel/char/SubGrid.h"
#include "wudel/char/TableChecks.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/Engine.h"
#include "wudel/verify/Summary.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

const std::string kInv = "sky130_fd_sc_hd__inv_1";

std::string tempDir(const std::string& tag) { return test::freshDir("char-" + tag); }

Arc nand3Arc() {
  Arc a;
  a.cell = "sky130_fd_sc_hd__nand3_2";
  a.relatedPin = "A";
  a.pin = "Y";
  a.timingSense = "negative_unate";
  a.sideInputs = {{"B", true}, {"C", true}};
  return a;
}

struct Rig : test::Rig {
  explicit Rig(const std::string& tag) : test::Rig("char-" + tag) {}
};

void expectRisesWithLoad(const ArcTables& t) {
  for (auto& [name, table] : t.tables) {
    ASSERT_TRUE(table.complete()) << t.arc.cell << " " << name << ": " << table.values.back().back().flag
                                  << " stop " << t.stopTimeSeconds;
    EXPECT_TRUE(loadMonotonicityViolations(table, name).empty()) << name;
    for (auto& row : table.values)
      EXPECT_LT(*row.front().value, *row.back().value) << name << " must grow from the lightest to the heaviest load";
  }
}

}  // namespace

TEST(SlewRamp, FullSwingRampFollowsTheLibertySlewDefinition) {
  auto h = readLibertyHeader(test::kit().shippedLiberty("tt_025C_1v80"));
  // sky130: 20 % .. 80 %, derate 1: the table slew is 60 % of the full-swing ramp.
  EXPECT_NEAR(fullSwingRamp(0.06, h, true), 0.1, 1e-12);
  EXPECT_NEAR(fullSwingRamp(1.5, h, false), 2.5, 1e-12);
  LibertyHeader o = h;
  o.slewLowerPctRise = 10;
  o.slewUpperPctRise = 90;
  o.slewDerate = 0.5;
  // 0.08 ns x 0.5 / 0.8 = 0.05 ns; the falling edge keeps 20/80 %: 0.08 x 0.5 / 0.6.
  EXPECT_NEAR(fullSwingRamp(0.08, o, true), 0.05, 1e-12);
  EXPECT_NEAR(fullSwingRamp(0.08, o, false), 0.08 * 0.5 / 0.6, 1e-12);
  EXPECT_NEAR(tableTransition(0.3, o), 0.6, 1e-12);
}

TEST(TableChecks, FindsADelayThatFallsWithLoad) {
  NldmTable t;
  t.index1 = {0.01, 0.1};
  t.index2 = {0.001, 0.01, 0.1};
  t.values = {{{0.02, ""}, {0.05, ""}, {0.3, ""}}, {{0.04, ""}, {0.03, ""}, {std::nullopt, "flagged"}}};
  // The fall, and the pair with the flagged point, which cannot be judged.
  auto v = loadMonotonicityViolations(t, "cell_fall");
  ASSERT_EQ(v.size(), 2u);
  EXPECT_NE(v[0].find("cell_fall[1]: 0.04"), std::string::npos) << v[0];
  EXPECT_NE(v[1].find("not judged"), std::string::npos) << v[1];
  t.values[1][1].value = 0.06;
  t.values[1][2].value = 0.4;
  EXPECT_TRUE(loadMonotonicityViolations(t, "cell_fall").empty());
}

TEST(TableChecks, TransitionFallingWithLoadIsListedApartOnlyWhereTheInputRampSetsIt) {
  NldmTable t;
  t.index1 = {0.05, 1.0};  // ns
  t.index2 = {0.001, 0.01};
  // Row 0: slew 0.05 ns below a 0.2 ns transition that falls -> a real violation.
  // Row 1: slew 1.0 ns >= 2 x 0.45 ns -> ramp-dominated.
  t.values = {{{0.2, ""}, {0.19, ""}}, {{0.45, ""}, {0.44, ""}}};
  auto v = transitionLoadViolations(t, "fall_transition");
  ASSERT_EQ(v.other.size(), 1u);
  ASSERT_EQ(v.rampDominated.size(), 1u);
  EXPECT_NE(v.other[0].find("fall_transition[0]"), std::string::npos);
  EXPECT_NE(v.rampDominated[0].find("fall_transition[1]"), std::string::npos);
  // Just under the 2x ratio, row 1 counts as a violation again.
  t.values[1] = {{0.52, ""}, {0.51, ""}};
  v = transitionLoadViolations(t, "fall_transition");
  EXPECT_EQ(v.other.size(), 2u);
  EXPECT_TRUE(v.rampDominated.empty());
}

TEST(ArcCircuit, HoldsSideInputsAndThresholds) {
  Rig r("circuit");
  auto v = arcCircuitVars(r.kit, r.netlist.cell("sky130_fd_sc_hd__nand3_2"), nand3Arc(), Corner{"tt", 25, 0.4}, r.header);
  EXPECT_NE(v["SIDE_SOURCES"].find("Vn_b n_b 0 0.4"), std::string::npos) << v["SIDE_SOURCES"];
  EXPECT_NE(v["SIDE_SOURCES"].find("Vn_c n_c 0 0.4"), std::string::npos);
  EXPECT_EQ(v["E1"], "fall");
  EXPECT_EQ(v["E1_FROM_V"], "0.32");  // falling output: 80 % .. 20 % of 0.4 V
  EXPECT_EQ(v["E1_TO_V"], "0.08");
  EXPECT_EQ(v["IN_RISE_V"], "0.2");
}

TEST(Nldm, Inv1BothEdgesAt1v80And0v40RiseWithLoad) {
  Rig r("inv");
  std::vector<NldmRequest> req = {{test::inv1Arc(), Corner{"tt", 25, 1.8}, {0.02, 0.4}, {0.001, 0.05}},
                                  {test::inv1Arc(), Corner{"tt", 25, 0.4}, {2.0, 40.0}, {0.001, 0.05}}};
  auto t = characteriseNldm(r.engine, r.kit, r.netlist, r.header, req, "test");
  ASSERT_EQ(t.size(), 2u);
  for (auto& a : t) {
    ASSERT_EQ(a.tables.size(), 4u);
    expectRisesWithLoad(a);
    EXPECT_GT(a.stopTimeSeconds, 0);
  }
  // Delay rises with VDD falling: 0.40 V is far slower at the same load and smallest slew.
  EXPECT_GT(*t[1].tables["cell_fall"].values[0][0].value, 20 * *t[0].tables["cell_fall"].values[0][0].value);
  EXPECT_GT(t[1].stopTimeSeconds, 20 * t[0].stopTimeSeconds);
  // 1.8 V, 1 fF, 20 ps: tens of ps, as the shipped table says (0.02 .. 0.03 ns around there).
  double d = *t[0].tables["cell_rise"].values[0][0].value;
  EXPECT_GT(d, 0.01);
  EXPECT_LT(d, 0.06);
  // Internal energy (pJ) at 50 fF: the rise draws C VDD^2 from the supply, half of it lost in
  // the pull-up, so rise_power is +C VDD^2 / 2 plus the short-circuit and internal-node energy,
  // and fall_power is -C VDD^2 / 2 plus those; a full cycle costs a little more than nothing.
  for (auto& a : t) {
    double v = &a == &t[0] ? 1.8 : 0.4, half = 0.5 * 0.05 * v * v;
    ASSERT_EQ(a.power.size(), 2u);
    double rise = *a.power["rise_power"].values[0][1].value, fall = *a.power["fall_power"].values[0][1].value;
    EXPECT_NEAR(rise, half, 0.1 * half) << v;
    EXPECT_NEAR(fall, -half, 0.1 * half) << v;
    EXPECT_GT(rise + fall, 0) << v;
    EXPECT_LT(rise + fall, 0.1 * half) << v;
  }
}

TEST(StopTime, SettlesAndAShorterWindowIsCaught) {
  Rig r("settle");
  Arc a = nand3Arc();
  Corner c{"tt", 25, 0.4};
  auto circuit = arcCircuitVars(r.kit, r.netlist.cell(a.cell), a, c, r.header);
  auto res = r.engine.run(settleJob(circuit, "settle", 1e-9, 1e-9, 20e-15, c.vdd));
  StopTime st = parseSettle(res);
  ASSERT_TRUE(st.halfWindowS) << st.flag;
  EXPECT_GT(*st.halfWindowS, 1e-8) << "a 0.4 V edge into 20 fF takes far more than 10 ns";
  // The NLDM deck at that window reports the point settled; at a quarter of it, the same point is
  // flagged "not within 1 %" instead of being measured.
  // One point: the slew whose full-swing ramp is 1 ns, 20 fF.
  double slew = 1.0 / fullSwingRamp(1.0, r.header, true);
  auto job = [&](double half) {
    DeckJob j = nldmDeck(r.kit, r.netlist, r.header, {{a, c, {slew}, {0.02}}}, "nldm", half);
    j.maxAttempts = 1;
    return j;
  };
  auto full = r.engine.run(job(*st.halfWindowS));
  auto quarter = r.engine.run(job(*st.halfWindowS / 4));
  auto err = [&](const DeckResult& d) {
    auto& v = d.points.at(0).values;
    return std::max(std::fabs(v.at("y1") - v.at("vhi")), std::fabs(v.at("y2") - v.at("vlo")));
  };
  ASSERT_TRUE(full.points[0].ok) << full.points[0].reason;
  EXPECT_LE(err(full), kSettleFractionOfVdd * c.vdd);
  if (quarter.points[0].ok) {
    EXPECT_GT(err(quarter), kSettleFractionOfVdd * c.vdd);
  }
}

TEST(Shipped, Inv1At_tt_025C_1v80WithinBoundAndALoadUnitSlipFails) {
  Rig r("shipped");
  auto shipped = readShippedTables(r.kit.shippedLiberty("tt_025C_1v80"), kInv);
  ASSERT_EQ(shipped.size(), 4u);
  const ShippedTable* s = nullptr;
  for (auto& t : shipped)
    if (t.table == "cell_rise") s = &t;
  ASSERT_TRUE(s);
  ASSERT_EQ(s->index1.size(), 7u);
  auto t = characteriseNldm(r.engine, r.kit, r.netlist, r.header,
                            {{test::inv1Arc(), Corner{"tt", 25, 1.8}, s->index1, s->index2}}, "test");
  auto cmp = compareWithShipped(kInv, t, shipped);
  ASSERT_EQ(cmp.size(), 4u);
  for (auto& c : cmp) {
    EXPECT_TRUE(c.pass) << c.table << " median " << c.medianRelError;
    EXPECT_EQ(c.points, 49u);
    std::printf("inv_1 tt_025C_1v80 %s: median |rel err| %.2f %%\n", c.table.c_str(), 100 * c.medianRelError);
  }
  // Loads written in fF where pF is meant: the lookup runs at the shipped loads and must fail.
  auto faulty = t;
  for (auto& [name, table] : faulty[0].tables)
    for (auto& l : table.index2) l *= 1000;
  for (auto& c : compareWithShipped(kInv, faulty, shipped)) EXPECT_FALSE(c.pass) << c.table;
}

TEST(Summary, ReplacesRowsByName) {
  std::string dir = tempDir("summary");
  std::string p = dir + "/verify/summary.csv";
  upsertSummary(p, {{"a", 0.1, 0.25, true}, {"b", 3, 0, false}});
  upsertSummary(p, {{"a", 0.3, 0.25, false}});
  auto rows = readSummary(p);
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].name, "a");
  EXPECT_DOUBLE_EQ(rows[0].figure, 0.3);
  EXPECT_FALSE(rows[0].pass);
  EXPECT_EQ(rows[1].name, "b");
  fs::remove_all(dir);
}

TEST(SubGrid, ShippedIndexOnTheConfiguredGridIsReadFromItsTables) {
  // The kit writes 0.001335165 pF as 0.0013352: within the index tolerance; a midpoint is not.
  std::vector<double> grid = {0.0005, 0.0008170572, 0.001335165, 0.002181813};
  auto at = gridPositions(grid, {0.0005, 0.0013352});
  ASSERT_TRUE(at);
  EXPECT_EQ(*at, (std::vector<size_t>{0, 2}));
  EXPECT_FALSE(gridPositions(grid, {0.0005, 0.001}));
  ArcTables full;
  full.arc = test::inv1Arc();
  NldmTable t;
  t.index1 = {0.01, 0.02, 0.03};
  t.index2 = grid;
  for (int r = 0; r < 3; ++r) {
    t.values.emplace_back();
    for (int c = 0; c < 4; ++c) t.values.back().push_back(TablePoint{10.0 * r + c, ""});
  }
  t.values[2][2] = TablePoint{std::nullopt, "not settled"};
  full.tables["cell_rise"] = t;
  full.power["rise_power"] = t;
  auto sub = subTables(full, {0, 2}, *at);
  auto& s = sub.tables.at("cell_rise");
  EXPECT_EQ(s.index1, (std::vector<double>{0.01, 0.03}));
  EXPECT_EQ(s.index2, (std::vector<double>{0.0005, 0.001335165}));
  EXPECT_EQ(*s.values[0][1].value, 2.0);
  EXPECT_EQ(*s.values[1][0].value, 20.0);
  EXPECT_FALSE(s.values[1][1].value) << "a flagged point stays flagged";
  EXPECT_EQ(s.values[1][1].flag, "not settled");
  EXPECT_EQ(sub.power.at("rise_power").values[1][0].value, 20.0);
}

TEST(Nldm, ArcsSharingOneDeckMeasureAsTheyDoAlone) {
  // nand3_2's three arcs in one deck (one model load) against each arc in a deck of its own:
  // each block sets its own side inputs and window, so nothing of one arc may reach the next.
  Rig r("sharedeck");
  auto arcs = cellArcs(r.netlist.cell("sky130_fd_sc_hd__nand3_2")).arcs;
  ASSERT_EQ(arcs.size(), 3u);
  Corner c{"tt", 25, 1.8};
  std::vector<NldmRequest> together;
  for (auto& a : arcs) together.push_back({a, c, {0.02, 0.4}, {0.002, 0.03}});
  auto shared = characteriseNldm(r.engine, r.kit, r.netlist, r.header, together, "shared");
  EXPECT_EQ(r.engine.stats().ngspiceCalls, 1);
  ASSERT_EQ(shared.size(), 3u);
  for (size_t i = 0; i < arcs.size(); ++i) {
    auto alone = characteriseNldm(r.engine, r.kit, r.netlist, r.header, {together[i]}, "alone");
    ASSERT_EQ(alone.size(), 1u);
    EXPECT_EQ(alone[0].stopTimeSeconds, shared[i].stopTimeSeconds) << arcs[i].relatedPin;
    for (auto& [name, t] : shared[i].tables)
      for (size_t a = 0; a < 2; ++a)
        for (size_t b = 0; b < 2; ++b) {
          ASSERT_TRUE(t.values[a][b].value) << name << " " << t.values[a][b].flag;
          EXPECT_NEAR(*t.values[a][b].value, *alone[0].tables.at(name).values[a][b].value, 1e-6 * *t.values[a][b].value)
              << arcs[i].relatedPin << " " << name;
        }
  }
  // The arcs differ (the input nearest the output is the fastest), so a mixed-up slice would show.
  EXPECT_NE(*shared[0].tables.at("cell_fall").values[0][0].value, *shared[2].tables.at("cell_fall").values[0][0].value);
  EXPECT_EQ(r.engine.stats().ngspiceCalls, 4);
}

TEST(Nldm, PinCapAndLeakageAtTheEndOfTheNldmDeckMatchTheirOwnDeck) {
  // nand3_2's statics after its three arcs (one model load) against pin_cap.sp with the leakage
  // points: same circuit once the block has set the load, so the same charges and currents, and
  // the arcs' tables unchanged by the block after them.
  Rig r("hostedstatics");
  auto arcs = cellArcs(r.netlist.cell("sky130_fd_sc_hd__nand3_2")).arcs;
  Corner c{"tt", 25, 0.4};
  std::vector<NldmRequest> req;
  for (auto& a : arcs) req.push_back({a, c, {2.0, 8.0}, {0.002, 0.03}});
  PinCapJob job{"sky130_fd_sc_hd__nand3_2", c, sideInputsFromArcs(arcs), PinCapSetup{2.0, 0.0005}};
  std::vector<CellStatics> hosted;
  auto withStatics = characteriseNldm(r.engine, r.kit, r.netlist, r.header, req, "hosted", {job}, &hosted);
  EXPECT_EQ(r.engine.stats().ngspiceCalls, 1);
  auto own = measurePinCapAndLeakage(r.engine, r.kit, r.netlist, r.header, {job});
  auto plain = characteriseNldm(r.engine, r.kit, r.netlist, r.header, req, "plain");
  EXPECT_EQ(r.engine.stats().ngspiceCalls, 3);
  ASSERT_EQ(hosted.size(), 1u);
  ASSERT_EQ(hosted[0].caps.size(), 3u);
  for (size_t i = 0; i < 3; ++i) {
    auto& a = hosted[0].caps[i];
    auto& b = own[0].caps[i];
    ASSERT_TRUE(a.rise && a.fall && b.rise && b.fall) << a.flag << b.flag;
    EXPECT_NEAR(*a.rise, *b.rise, 1e-6 * *b.rise) << a.pin;
    EXPECT_NEAR(*a.fall, *b.fall, 1e-6 * *b.fall) << a.pin;
  }
  ASSERT_EQ(hosted[0].leakage.states.size(), 8u);
  ASSERT_TRUE(hosted[0].leakage.cellLeakage && own[0].leakage.cellLeakage);
  for (size_t k = 0; k < 8; ++k) {
    auto& a = hosted[0].leakage.states[k];
    auto& b = own[0].leakage.states[k];
    ASSERT_TRUE(a.value && b.value) << a.when << ": " << a.flag << b.flag;
    EXPECT_NEAR(*a.value / *b.value, 1.0, 1e-6) << a.when;
  }
  // The states differ (all low: 34.0 pW, all high 27.3 pW measured), so a shifted slice would show.
  EXPECT_GT(std::fabs(*hosted[0].leakage.states[7].value / *hosted[0].leakage.states[0].value - 1), 0.05);
  for (size_t i = 0; i < arcs.size(); ++i)
    for (auto& [name, t] : withStatics[i].tables)
      for (size_t a = 0; a < 2; ++a)
        for (size_t b = 0; b < 2; ++b) {
          ASSERT_TRUE(t.values[a][b].value) << name << " " << t.values[a][b].flag;
          EXPECT_EQ(*t.values[a][b].value, *plain[i].tables.at(name).values[a][b].value) << name;
        }
}

TEST(Nldm, PinCapacitanceInTheNldmDeckRefusesACellWithTwoOutputs) {
  // fa_1's NLDM deck loads one output; pin_cap.sp loads both, so its statics keep their own deck.
  Rig r("twooutputs");
  PinCapJob job{"sky130_fd_sc_hd__fa_1", Corner{"tt", 25, 1.8}, {}, PinCapSetup{}};
  EXPECT_THROW(staticsBlock(r.netlist, r.header, job, 0, true, arcInputSource, "cl"), Error);
}

TEST(Nldm, OneArcOnTwoGridsSharesADeckAndMeasuresAsOnEachAlone) {
  // The configured grid and the kit's shipped index of the same arc and corner are two blocks of
  // one deck, each composing its own grid: the second must not read the first's loads or ramps.
  Rig r("twogrids");
  auto arc = cellArcs(r.netlist.cell("sky130_fd_sc_hd__inv_1")).arcs.at(0);
  Corner c{"tt", 25, 1.8};
  NldmRequest a{arc, c, {0.02, 0.4}, {0.002, 0.03}};
  NldmRequest b{arc, c, {0.05, 0.2, 1.0}, {0.001, 0.01, 0.1}};
  auto shared = characteriseNldm(r.engine, r.kit, r.netlist, r.header, {a, b}, "shared");
  EXPECT_EQ(r.engine.stats().ngspiceCalls, 1);
  auto aloneA = characteriseNldm(r.engine, r.kit, r.netlist, r.header, {a}, "alone");
  auto aloneB = characteriseNldm(r.engine, r.kit, r.netlist, r.header, {b}, "alone");
  EXPECT_EQ(r.engine.stats().ngspiceCalls, 3);
  ASSERT_EQ(shared.size(), 2u);
  for (auto [s, alone, n] : {std::tuple{&shared[0], &aloneA[0], size_t{2}}, std::tuple{&shared[1], &aloneB[0], size_t{3}}}) {
    EXPECT_EQ(s->stopTimeSeconds, alone->stopTimeSeconds);
    for (auto& [name, t] : s->tables) {
      ASSERT_EQ(t.values.size(), n) << name;
      for (size_t i = 0; i < n; ++i)
        for (size_t j = 0; j < n; ++j) {
          ASSERT_TRUE(t.values[i][j].value) << name << " " << t.values[i][j].flag;
          EXPECT_EQ(*t.values[i][j].value, *alone->tables.at(name).values[i][j].value) << name << " " << i << "," << j;
        }
    }
  }
}

TEST(IndexGrid, TheReferenceCornerNeedsNoFo4AndStartsWithTheFloors) {
  // char runs the reference VDD's NLDM decks beside the fo4 decks: their grid is the configured one.
  Config c = parseConfig("cells: [inv_1]\nprocesses: [tt]\nvdd: [1.80, 0.40]\ntemperatures: [25]\n"
                         "slews: [0.01, 0.1]\nloads: [0.001, 0.01]\n"
                         "index_scaling: {mode: delay, reference_vdd: 1.80}\n",
                         "inline");
  auto ref = gridWithoutFo4(c, Corner{"tt", 25, 1.8});
  ASSERT_TRUE(ref);
  EXPECT_EQ(ref->slews, c.slews);
  EXPECT_EQ(ref->loads, c.loads);
  EXPECT_EQ(ref->slewScale, 1.0);
  EXPECT_FALSE(gridWithoutFo4(c, Corner{"tt", 25, 0.4})) << "0.40 V scales by the fo4 ratio";
  c.indexScaling.mode = "fixed";
  EXPECT_TRUE(gridWithoutFo4(c, Corner{"tt", 25, 0.4}));
  // A delay-mode job at the reference VDD alone runs no fo4 deck at all.
  c.indexScaling.mode = "delay";
  c.vdd = {1.8};
  Rig r("refgrid");
  auto grids = cornerGrids(r.engine, r.kit, c);
  EXPECT_EQ(r.engine.stats().ngspiceCalls, 0);
  ASSERT_EQ(grids.size(), 1u);
  EXPECT_EQ(grids.begin()->second.slews, c.slews);
}
