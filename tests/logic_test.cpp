#include <gtest/gtest.h>

#include <filesystem>
#include <memory>
#include <set>

#include "TestPaths.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/logic/Arcs.h"
#include "wudel/logic/BoolExpr.h"
#include "wudel/logic/LogicSimulation.h"
#include "wudel/logic/ShippedReference.h"
#include "wudel/logic/SumOfProducts.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {
const std::vector<std::string> kCells = {"inv_1", "nand3_2", "nor4_1", "a21oi_2", "o2bb2ai_1",
                                         "xor2_1", "mux2i_4", "fa_1", "maj3_1", "buf_8"};
std::string full(const std::string& c) { return "sky130_fd_sc_hd__" + c; }

const CellNetlist& kitNetlist() {
  static CellNetlist nl = CellNetlist::readFile(test::kit().cellNetlist());
  return nl;
}
const LibertyGroup& shippedLibrary() {
  static std::unique_ptr<LibertyGroup> lib =
      parseLibertyFile(test::kit().shippedLiberty("tt_025C_1v80"));
  return *lib;
}
const Subckt& faultyNand3() {
  static CellNetlist nl = CellNetlist::readFile(test::casePath("netlists/nand3_2_inverted_output.spice"));
  return nl.cell(full("nand3_2"));
}
std::vector<bool> table(const std::string& f, const std::vector<std::string>& in) {
  return BoolExpr::parse(f).truthTable(in);
}
const Arc* findArc(const std::vector<Arc>& arcs, const std::string& from, const std::string& to, const std::string& sense) {
  for (auto& a : arcs)
    if (a.relatedPin == from && a.pin == to && a.timingSense == sense) return &a;
  return nullptr;
}
}  // namespace

TEST(BoolExpr, FollowsLibertySyntaxAndPrecedence) {
  std::vector<std::string> ab{"A", "B"};
  EXPECT_EQ(table("A&!B | !A&B", ab), table("A^B", ab));
  EXPECT_EQ(table("(A B)'", ab), table("!(A&B)", ab));
  EXPECT_EQ(table("A'+B", ab), (std::vector<bool>{true, false, true, true}));
  // ^ binds tighter than &: A&B^C is A&(B^C), not (A&B)^C (they differ at A=0, B=0, C=1).
  std::vector<std::string> abc{"A", "B", "C"};
  EXPECT_EQ(table("A&B^C", abc), table("A&(B^C)", abc));
  EXPECT_NE(table("A&B^C", abc), table("(A&B)^C", abc));
  EXPECT_EQ(table("1", ab), (std::vector<bool>(4, true)));
  EXPECT_EQ(BoolExpr::parse("(A1_N&A2_N) | !B1").variables(), (std::vector<std::string>{"A1_N", "A2_N", "B1"}));
  EXPECT_THROW(BoolExpr::parse("A&"), Error);
  EXPECT_THROW(BoolExpr::parse("(A|B"), Error);
  EXPECT_THROW(BoolExpr::parse("A$B"), Error);
  EXPECT_THROW(BoolExpr::parse("A&C").truthTable(ab), Error) << "C is not an input";
}

TEST(SumOfProducts, EveryThreeInputFunctionRoundTripsAndIsMinimal) {
  std::vector<std::string> in{"A", "B", "C"};
  for (unsigned f = 0; f < 256; ++f) {
    std::vector<bool> t(8);
    for (unsigned r = 0; r < 8; ++r) t[r] = f >> r & 1;
    std::string s = minimalSumOfProducts(t, in);
    EXPECT_EQ(table(s, in), t) << f << " " << s;
  }
  std::vector<bool> maj(8);
  for (unsigned r = 0; r < 8; ++r) maj[r] = __builtin_popcount(r) >= 2;
  EXPECT_EQ(minimalSumOfProducts(maj, in), "(A&B) | (A&C) | (B&C)");
  EXPECT_EQ(minimalSumOfProducts({true, false}, {"A"}), "(!A)");
}

TEST(Logic, FunctionsOfTheTenCellsEqualTheShippedLibrary) {
  for (auto& c : kCells) {
    const auto& cell = kitNetlist().cell(full(c));
    auto logic = analyseCell(cell);
    const LibertyGroup* shipped = shippedLibrary().child("cell", full(c));
    ASSERT_TRUE(shipped) << c;
    std::set<std::string> shippedOutputs;
    for (auto* pin : shipped->children("pin")) {
      if (pin->value("direction") != "output") continue;
      shippedOutputs.insert(pin->args[0]);
      bool found = false;
      for (auto& f : logic.functions) {
        if (f.pin != pin->args[0]) continue;
        found = true;
        EXPECT_EQ(table(f.function, logic.pins.inputs), table(pin->value("function"), logic.pins.inputs))
            << c << " " << f.pin << ": derived " << f.function << ", shipped " << pin->value("function");
        EXPECT_EQ(table(f.function, logic.pins.inputs), logic.tables.at(f.pin)) << "the string says what the table says";
      }
      EXPECT_TRUE(found) << c << " " << pin->args[0];
    }
    EXPECT_EQ(shippedOutputs.size(), logic.functions.size()) << c;
  }
  auto fa = analyseCell(kitNetlist().cell(full("fa_1")));
  EXPECT_EQ(fa.pins.inputs, (std::vector<std::string>{"A", "B", "CIN"}));
  EXPECT_EQ(fa.pins.outputs, (std::vector<std::string>{"COUT", "SUM"}));
}

TEST(Logic, ArcsOfTheTenCellsEqualTheShippedTimingGroups) {
  size_t total = 0;
  for (auto& c : kCells) {
    const auto& cell = kitNetlist().cell(full(c));
    auto logic = analyseCell(cell);
    auto arcs = enumerateArcs(cell, logic.functions);
    total += arcs.size();
    auto problems = compareWithShipped(logic.functions, arcs, logic.pins.inputs, *shippedLibrary().child("cell", full(c)));
    EXPECT_TRUE(problems.empty()) << c << ": " << (problems.empty() ? "" : problems.front());
    for (auto& a : arcs) {
      EXPECT_EQ(a.timingType, "combinational");
      EXPECT_EQ(a.when, "") << "the kit writes no when on combinational timing";
      EXPECT_EQ(a.sideInputs.size(), logic.pins.inputs.size() - 1) << c << " " << a.relatedPin;
      EXPECT_EQ(a.outputRisesWithInput, a.timingSense == "positive_unate");
      // The side inputs really sensitise the arc in the claimed direction.
      auto low = a.sideInputs, high = a.sideInputs;
      low[a.relatedPin] = false;
      high[a.relatedPin] = true;
      for (auto& f : logic.functions)
        if (f.pin == a.pin) {
          auto e = BoolExpr::parse(f.function);
          EXPECT_FALSE(e.eval(low) == a.outputRisesWithInput) << c << " " << a.relatedPin << "->" << a.pin;
          EXPECT_TRUE(e.eval(high) == a.outputRisesWithInput) << c << " " << a.relatedPin << "->" << a.pin;
        }
    }
  }
  // 1+3+4+3+4 + 4+4 + (3+6)+3+1 timing groups in the shipped library.
  EXPECT_EQ(total, 36u);
}

TEST(Logic, SideInputsAreTheSlowestSensitisingState) {
  auto arcsOf = [](const std::string& c) {
    const auto& cell = kitNetlist().cell(full(c));
    return enumerateArcs(cell, deriveFunctions(cell));
  };
  auto nand = arcsOf("nand3_2");
  ASSERT_TRUE(findArc(nand, "A", "Y", "negative_unate"));
  EXPECT_EQ(findArc(nand, "A", "Y", "negative_unate")->sideInputs, (std::map<std::string, bool>{{"B", true}, {"C", true}}));
  auto xr = arcsOf("xor2_1");
  EXPECT_EQ(findArc(xr, "A", "X", "positive_unate")->sideInputs, (std::map<std::string, bool>{{"B", false}}));
  EXPECT_EQ(findArc(xr, "A", "X", "negative_unate")->sideInputs, (std::map<std::string, bool>{{"B", true}}));
  // o2bb2ai_1 Y = (!B1&!B2) | (A1_N&A2_N): B1 switches Y only with B2=0 and !(A1_N&A2_N), three
  // states. In all three the internal NAND node is high, so the pfet it drives (X4) is off and
  // Y sees the same B stack: a tie on drive resistance, which goes to the lowest vector.
  auto o = arcsOf("o2bb2ai_1");
  auto* b1 = findArc(o, "B1", "Y", "negative_unate");
  ASSERT_TRUE(b1);
  EXPECT_EQ(b1->sideInputs, (std::map<std::string, bool>{{"A1_N", false}, {"A2_N", false}, {"B2", false}}));
  // fa_1 SUM from A rising: B=CIN=0 and B=CIN=1 both sensitise; the drive estimate must pick one
  // of them deterministically and it must be a sensitising one (checked for all arcs above).
  auto fa = arcsOf("fa_1");
  auto* sumA = findArc(fa, "A", "SUM", "positive_unate");
  ASSERT_TRUE(sumA);
  EXPECT_EQ(sumA->sideInputs.at("B"), sumA->sideInputs.at("CIN"));
  auto s = arcsOf("mux2i_4");
  EXPECT_EQ(findArc(s, "S", "Y", "negative_unate")->sideInputs, (std::map<std::string, bool>{{"A0", false}, {"A1", true}}));
}

TEST(Logic, StateDependentConventionGivesOneNonUnateArcPerState) {
  const auto& cell = kitNetlist().cell(full("xor2_1"));
  auto arcs = enumerateArcs(cell, deriveFunctions(cell), ArcConvention::StateDependent);
  ASSERT_EQ(arcs.size(), 4u);
  std::set<std::string> whens;
  for (auto& a : arcs) {
    EXPECT_EQ(a.timingSense, "non_unate");
    whens.insert(a.relatedPin + ":" + a.when);
  }
  EXPECT_EQ(whens, (std::set<std::string>{"A:B", "A:!B", "B:A", "B:!A"}));
}

TEST(Logic, PlantedNand3PositiveUnateIsRejectedByTheShippedReference) {
  const auto& bad = faultyNand3();
  auto logic = analyseCell(bad);
  ASSERT_EQ(logic.functions.size(), 1u);
  EXPECT_EQ(logic.functions[0].function, "(A&B&C)");
  auto arcs = enumerateArcs(bad, logic.functions);
  ASSERT_EQ(arcs.size(), 3u);
  for (auto& a : arcs) EXPECT_EQ(a.timingSense, "positive_unate");
  auto problems = compareWithShipped(logic.functions, arcs, logic.pins.inputs, *shippedLibrary().child("cell", full("nand3_2")));
  ASSERT_FALSE(problems.empty());
  bool senseNamed = false;
  for (auto& p : problems) senseNamed |= p.find("positive_unate") != std::string::npos;
  EXPECT_TRUE(senseNamed);
  EXPECT_THROW(checkAgainstShipped(bad, shippedLibrary()), Error);
  EXPECT_NO_THROW(checkAgainstShipped(kitNetlist().cell(full("nand3_2")), shippedLibrary()));
  // Only the sense planted: the function right, every arc marked positive_unate, is caught too.
  const auto& good = kitNetlist().cell(full("nand3_2"));
  auto goodArcs = enumerateArcs(good, deriveFunctions(good));
  for (auto& a : goodArcs) a.timingSense = "positive_unate";
  EXPECT_FALSE(compareWithShipped(deriveFunctions(good), goodArcs, {"A", "B", "C"},
                                  *shippedLibrary().child("cell", full("nand3_2"))).empty());
}

// The proof: every input vector of every cell simulated in ngspice, one DC deck per cell, at
// 1.8 V and at the lowest VDD of configs/first_set.yaml (0.25 V).
TEST(LogicSpice, EveryVectorOfTheTenCellsMatchesItsFunction) {
  auto kit = test::kit();
  auto dir = fs::temp_directory_path() / ("wudel-test-logic-" + std::to_string(::getpid()));
  fs::remove_all(dir);
  Engine engine(kit, (dir / "cache").string(), (dir / "work").string(), 2);
  LogicCheckSetup setup;
  setup.lowVdd = 0.25;
  std::vector<CellLogic> cells;
  for (auto& c : kCells) cells.push_back(analyseCell(kitNetlist().cell(full(c))));
  auto bad = analyseCell(faultyNand3());
  bad.netlistPath = test::casePath("netlists/nand3_2_inverted_output.spice");
  cells.push_back(bad);

  std::vector<DeckJob> jobs;
  for (auto& c : cells) jobs.push_back(logicDeckJob(kit, c, setup));
  auto results = engine.runAll(jobs, "logic test");
  ASSERT_EQ(results.size(), cells.size());
  EXPECT_EQ(engine.stats().ngspiceCalls.load(), static_cast<long>(cells.size())) << "one deck per cell";
  for (size_t i = 0; i < cells.size(); ++i) {
    auto check = judgeLogicDeck(cells[i], setup, results[i]);
    EXPECT_TRUE(check.pass()) << cells[i].cell << ": " << (check.pass() ? "" : check.mismatches.front());
    for (auto& o : check.outputs) {
      EXPECT_EQ(o.vectorsChecked, 1 << cells[i].pins.inputs.size());
      EXPECT_TRUE(o.pass);
    }
  }
  // The planted netlist passes its own simulation: only the shipped reference catches it.
  EXPECT_TRUE(judgeLogicDeck(cells.back(), setup, results.back()).pass());

  // nor4_1 at 0.25 V: its worst high level (four series hvt pfets) is ~94 % of VDD at the project's
  // converged gmin of 1e-15 S (the design notes' ~39 %, section "Measurement conventions", is
  // ngspice's default gmin; see floor_test.cpp).
  auto nor4 = judgeLogicDeck(cells[2], setup, results[2]);
  EXPECT_TRUE(nor4.outputs[0].lowVddFullSwing);
  EXPECT_NEAR(nor4.outputs[0].lowVddHighMin, 0.94, 0.03);
  EXPECT_GT(nor4.outputs[0].lowVddHighMin, nor4.outputs[0].lowVddLowMax);
  // Swapping the expected levels at the low supply (an inverted function) leaves no threshold.
  {
    auto inv = results[0];
    LogicCheckSetup lowOnly = setup;
    CellLogic notInv = cells[0];
    notInv.functions[0].function = "(A)";
    auto c = judgeLogicDeck(notInv, lowOnly, inv);
    bool noThreshold = false;
    for (auto& m : c.mismatches) noThreshold |= m.find("no threshold separates") != std::string::npos;
    EXPECT_TRUE(noThreshold);
  }

  // A written function that the circuit does not compute is a mismatch naming the vector.
  CellLogic wrong = cells[1];  // nand3_2
  wrong.functions[0].function = "(!A) | (!B)";
  auto w = judgeLogicDeck(wrong, setup, results[1]);
  ASSERT_FALSE(w.pass());
  EXPECT_NE(w.mismatches.front().find("A=1 B=1 C=0"), std::string::npos) << w.mismatches.front();
  EXPECT_NE(w.mismatches.front().find("VDD=1.8"), std::string::npos) << w.mismatches.front();
  // A flagged point is an error too, never a pass.
  auto broken = results[0];
  broken.points[1].ok = false;
  broken.points[1].values.clear();
  broken.points[1].reason = "op failed";
  EXPECT_FALSE(judgeLogicDeck(cells[0], setup, broken).pass());
  fs::remove_all(dir);
}
