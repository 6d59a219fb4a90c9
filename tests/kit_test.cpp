#include <gtest/gtest.h>

#include <set>

#include "TestPaths.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/util/Error.h"

using namespace wudel;

TEST(LibertyHeader, ReadsTheShippedTypicalHeader) {
  auto kit = test::kit();
  LibertyHeader h = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  EXPECT_EQ(h.libraryName, "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(h.timeUnit, "1ns");
  EXPECT_EQ(h.voltageUnit, "1V");
  EXPECT_EQ(h.currentUnit, "1mA");
  EXPECT_EQ(h.leakagePowerUnit, "1nW");
  ASSERT_EQ(h.capacitiveLoadUnit.size(), 2u);
  EXPECT_EQ(h.capacitiveLoadUnit[1], "pf");
  EXPECT_DOUBLE_EQ(h.timeScale, 1e-9);
  EXPECT_DOUBLE_EQ(h.capScale, 1e-12);
  EXPECT_DOUBLE_EQ(h.leakageScale, 1e-9);
  EXPECT_DOUBLE_EQ(h.inputThresholdPctRise, 50);
  EXPECT_DOUBLE_EQ(h.outputThresholdPctFall, 50);
  EXPECT_DOUBLE_EQ(h.slewLowerPctRise, 20);
  EXPECT_DOUBLE_EQ(h.slewUpperPctFall, 80);
  EXPECT_DOUBLE_EQ(h.slewDerate, 1.0);
  EXPECT_DOUBLE_EQ(h.nomVoltage, 1.8);
  EXPECT_DOUBLE_EQ(h.nomTemperature, 25);
  EXPECT_EQ(h.operatingConditionsName, "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(h.ocVoltage, 1.8);
  EXPECT_EQ(h.ocTreeType, "balanced_tree");
  // Raw text of a threshold survives for exact write-back (the kit writes ":  80.00000000" here).
  bool found = false;
  for (auto& s : h.statements)
    if (s.name == "slew_upper_threshold_pct_rise") { found = true; EXPECT_EQ(s.rawValue, "  80.00000000"); }
  EXPECT_TRUE(found);
}

TEST(LibertyHeader, ColdCornerHasItsOwnConditions) {
  auto kit = test::kit();
  LibertyHeader h = readLibertyHeader(kit.shippedLiberty("ss_n40C_1v60"));
  EXPECT_DOUBLE_EQ(h.ocTemperature, -40);
  EXPECT_DOUBLE_EQ(h.ocVoltage, 1.6);
  EXPECT_DOUBLE_EQ(h.nomVoltage, 1.6);
}

TEST(LibertyAst, ParsesGroupsListsAndContinuations) {
  const char* text = R"(library (x) {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    /* comment */
    cell ("c") {
      pin ("Y") {
        timing () {
          cell_rise ("t") {
            index_1("0.1, 0.2");
            values("1, 2", \
                   "3, 4");
          }
        }
      }
    }
  })";
  auto lib = parseLiberty(text, "inline");
  EXPECT_EQ(lib->value("time_unit"), "1ns");
  auto* cell = lib->child("cell", "c");
  ASSERT_NE(cell, nullptr);
  auto* rise = cell->child("pin")->child("timing")->child("cell_rise");
  ASSERT_NE(rise, nullptr);
  auto* vals = rise->find("values");
  ASSERT_NE(vals, nullptr);
  ASSERT_EQ(vals->values.size(), 2u);
  EXPECT_EQ(parseLibertyList(vals->values[1]), (std::vector<double>{3, 4}));
  EXPECT_THROW(parseLiberty("library (x) { a : 1; ", "broken"), Error);
}

TEST(CellNetlist, ParsesAllTenCellsWithPortsAndDevices) {
  auto nl = CellNetlist::readFile(test::kit().cellNetlist());
  struct Expect { const char* cell; std::vector<std::string> signals; size_t fets; };
  std::vector<Expect> cells = {
      {"inv_1", {"A", "Y"}, 2},
      {"nand3_2", {"A", "B", "C", "Y"}, 12},
      {"nor4_1", {"A", "B", "C", "D", "Y"}, 8},
      {"a21oi_2", {"A1", "A2", "B1", "Y"}, 12},
      {"o2bb2ai_1", {"A1_N", "A2_N", "B1", "B2", "Y"}, 0},
      {"xor2_1", {"A", "B", "X"}, 0},
      {"mux2i_4", {"A0", "A1", "S", "Y"}, 0},
      {"fa_1", {"A", "B", "CIN", "COUT", "SUM"}, 0},
      {"maj3_1", {"A", "B", "C", "X"}, 0},
      {"buf_8", {"A", "X"}, 0},
  };
  for (auto& e : cells) {
    const Subckt& s = nl.cell(std::string("sky130_fd_sc_hd__") + e.cell);
    EXPECT_EQ(s.signalPorts(), e.signals) << e.cell;
    EXPECT_EQ(s.ports.size(), e.signals.size() + 4) << e.cell;
    if (e.fets) {
      EXPECT_EQ(s.transistors.size(), e.fets) << e.cell;
    }
    EXPECT_GE(s.transistors.size(), 2u) << e.cell;
    for (auto& t : s.transistors) {
      EXPECT_TRUE(t.model == "sky130_fd_pr__nfet_01v8" || t.model == "sky130_fd_pr__pfet_01v8_hvt")
          << e.cell << " " << t.model;
      EXPECT_GT(t.wUm, 0.3) << e.cell;
      EXPECT_LT(t.wUm, 2.0) << e.cell;
      EXPECT_DOUBLE_EQ(t.lUm, 0.15) << e.cell;
    }
  }
  const Subckt& inv = nl.cell("sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(inv.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(inv.transistors[0].gate, "A");
  EXPECT_TRUE(inv.transistors[0].isNmos());
  EXPECT_DOUBLE_EQ(inv.transistors[0].wUm, 0.65);
  EXPECT_DOUBLE_EQ(inv.transistors[1].wUm, 1.0);
  EXPECT_THROW(nl.cell("sky130_fd_sc_hd__nand7_1"), Error);
}

TEST(CellNetlist, SpiceNumbers) {
  EXPECT_DOUBLE_EQ(parseSpiceNumber("650000u"), 0.65);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("1e+06u"), 1.0);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("5f"), 5e-15);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("2meg"), 2e6);
  EXPECT_THROW(parseSpiceNumber("w"), Error);
}

TEST(Kit, AnotherCellNetlistReplacesOnlyTheNetlist) {
  Kit k = test::kit();
  Kit other = k.withCellNetlist("/elsewhere/extracted.spice");
  EXPECT_EQ(other.cellNetlist(), "/elsewhere/extracted.spice");
  EXPECT_EQ(other.combinedLib(), k.combinedLib());
  EXPECT_EQ(other.shippedLiberty("tt_025C_1v80"), k.shippedLiberty("tt_025C_1v80"));
  EXPECT_NE(k.cellNetlist(), other.cellNetlist()) << "the kit it came from keeps its own netlist";
}
