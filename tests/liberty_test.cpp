// The CellData here are TEST FIXTURES: numbers made up by a simple plausible formula (delay grows
// with slew and load) to exercise the writer and the tools. They are not measurements and are
// never shipped; nothing is copied from the kit's tables.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <unistd.h>

#include "TestPaths.h"
#include "wudel/char/CellData.h"
#include "wudel/char/OutputLimits.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LibertyCellWriter.h"
#include "wudel/liberty/LibertyWriter.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/PowerCheck.h"
#include "wudel/verify/ToolChecks.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

const Corner kCorner{"tt", 25.0, 0.40};
const std::vector<double> kSlews{0.5, 1.2, 3.0};         // ns (0.40 V is slow)
const std::vector<double> kLoads{0.0005, 0.004, 0.03};   // pF

// A scratch folder that is removed when the test passes and kept for inspection when it fails.
class TempDir {
public:
  explicit TempDir(const std::string& tag)
      : path_((fs::temp_directory_path() / ("wudel-lib-" + tag + "-" + std::to_string(::getpid()))).string()) {
    fs::remove_all(path_);
    fs::create_directories(path_);
  }
  ~TempDir() {
    if (!::testing::Test::HasFailure()) fs::remove_all(path_);
  }
  operator std::string() const { return path_; }
  std::string operator+(const std::string& rel) const { return path_ + rel; }

private:
  std::string path_;
};

NldmTable fixtureTable(double base, double perSlew, double perLoad) {
  NldmTable t;
  t.index1 = kSlews;
  t.index2 = kLoads;
  for (double s : kSlews) {
    std::vector<TablePoint> row;
    for (double c : kLoads) row.push_back({base + perSlew * s + perLoad * c, ""});
    t.values.push_back(row);
  }
  return t;
}

// One arc; `rises`/`falls` say which output edges it has (a unate arc under a when has both).
ArcTables fixtureArc(const std::string& cell, const std::string& from, const std::string& to,
                     const std::string& sense, const std::string& when, double base) {
  ArcTables a;
  a.arc.cell = cell;
  a.arc.relatedPin = from;
  a.arc.pin = to;
  a.arc.timingSense = sense;
  a.arc.when = when;
  a.tables["cell_rise"] = fixtureTable(base * 1.3, 0.2, 90.0);
  a.tables["cell_fall"] = fixtureTable(base, 0.15, 60.0);
  a.tables["rise_transition"] = fixtureTable(base * 1.8, 0.1, 140.0);
  a.tables["fall_transition"] = fixtureTable(base * 1.2, 0.08, 100.0);
  // Internal energy in pJ: a fall is about -C VDD^2 / 2 (0.40 V), a rise about +C VDD^2 / 2.
  a.power["rise_power"] = fixtureTable(1e-4 * base, 1e-5, 0.08);
  a.power["fall_power"] = fixtureTable(1e-4 * base, 1e-5, -0.08);
  return a;
}

CellData fixtureCell(const std::string& shortName, const std::vector<std::string>& inputs,
                     const std::vector<PinFunction>& functions, double area) {
  CellData c;
  c.cell = "sky130_fd_sc_hd__" + shortName;
  c.corner = kCorner;
  c.functions = functions;
  for (auto& f : c.functions) f.cell = c.cell;
  for (size_t i = 0; i < inputs.size(); ++i)
    c.pinCaps.push_back({inputs[i], 0.0017 + 0.0001 * double(i), 0.0016 + 0.0001 * double(i), ""});
  c.leakage.push_back({"", 0.0021, ""});
  c.cellLeakage = 0.0021;
  c.area = area;
  // Each output's max_capacitance as a search would leave it (made up: 0.8 of the grid's last load).
  for (auto& f : c.functions) {
    PinLimit p{f.pin, kSlews.back(), std::nullopt, "", {EdgeLimit{"A", "rise_transition", 0.8 * kLoads.back(), {}, ""}}, ""};
    settlePinLimit(p);
    c.limits.push_back(p);
  }
  return c;
}

void addArcs(CellData& c, const std::string& out, const std::vector<std::string>& from, const std::string& sense,
             double base) {
  for (auto& p : from) c.arcs.push_back(fixtureArc(c.cell, p, out, sense, "", base));
}

std::vector<CellData> fixtureCells() {
  std::vector<CellData> cells;
  CellData inv = fixtureCell("inv_1", {"A"}, {{"", "Y", "!A"}}, 3.75);
  addArcs(inv, "Y", {"A"}, "negative_unate", 0.6);
  inv.leakage = {{"A", 0.0012, ""}, {"!A", 0.0031, ""}};
  inv.cellLeakage = (0.0012 + 0.0031) / 2;
  cells.push_back(inv);

  CellData nand3 = fixtureCell("nand3_2", {"A", "B", "C"}, {{"", "Y", "(!A) | (!B) | (!C)"}}, 10.0);
  addArcs(nand3, "Y", {"A", "B", "C"}, "negative_unate", 0.9);
  cells.push_back(nand3);

  CellData xor2 = fixtureCell("xor2_1", {"A", "B"}, {{"", "X", "(A&!B) | (!A&B)"}}, 8.76);
  xor2.arcs.push_back(fixtureArc(xor2.cell, "A", "X", "positive_unate", "!B", 1.4));
  xor2.arcs.push_back(fixtureArc(xor2.cell, "A", "X", "negative_unate", "B", 1.5));
  xor2.arcs.push_back(fixtureArc(xor2.cell, "B", "X", "positive_unate", "!A", 1.4));
  xor2.arcs.push_back(fixtureArc(xor2.cell, "B", "X", "negative_unate", "A", 1.5));
  cells.push_back(xor2);

  CellData fa = fixtureCell("fa_1", {"A", "B", "CIN"},
                            {{"", "COUT", "(A&B) | (A&CIN) | (B&CIN)"}, {"", "SUM", "(A&B&CIN) | (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)"}},
                            20.0);
  addArcs(fa, "COUT", {"A", "B", "CIN"}, "positive_unate", 2.0);
  for (std::string p : {"A", "B", "CIN"}) {
    std::vector<std::string> others;
    for (std::string q : {"A", "B", "CIN"})
      if (q != p) others.push_back(q);
    // SUM follows the input when the other two agree, and inverts it otherwise.
    fa.arcs.push_back(fixtureArc(fa.cell, p, "SUM", "positive_unate", "!" + others[0] + "&!" + others[1], 2.5));
    fa.arcs.push_back(fixtureArc(fa.cell, p, "SUM", "positive_unate", others[0] + "&" + others[1], 2.5));
    fa.arcs.push_back(fixtureArc(fa.cell, p, "SUM", "negative_unate", "!" + others[0] + "&" + others[1], 2.6));
    fa.arcs.push_back(fixtureArc(fa.cell, p, "SUM", "negative_unate", others[0] + "&!" + others[1], 2.6));
  }
  cells.push_back(fa);
  return cells;
}

// The mission's other six cells, so that the merged library is the ten-cell set.
std::vector<CellData> tenCells() {
  auto cells = fixtureCells();
  CellData nor4 = fixtureCell("nor4_1", {"A", "B", "C", "D"}, {{"", "Y", "(!A&!B&!C&!D)"}}, 6.26);
  addArcs(nor4, "Y", {"A", "B", "C", "D"}, "negative_unate", 1.6);
  cells.push_back(nor4);
  CellData a21oi = fixtureCell("a21oi_2", {"A1", "A2", "B1"}, {{"", "Y", "(!A1&!B1) | (!A2&!B1)"}}, 8.76);
  addArcs(a21oi, "Y", {"A1", "A2", "B1"}, "negative_unate", 0.9);
  cells.push_back(a21oi);
  CellData o2bb2ai =
      fixtureCell("o2bb2ai_1", {"A1_N", "A2_N", "B1", "B2"}, {{"", "Y", "(!B1&!B2) | (A1_N&A2_N)"}}, 8.76);
  addArcs(o2bb2ai, "Y", {"A1_N", "A2_N"}, "positive_unate", 1.7);
  addArcs(o2bb2ai, "Y", {"B1", "B2"}, "negative_unate", 1.1);
  cells.push_back(o2bb2ai);
  CellData mux2i = fixtureCell("mux2i_4", {"A0", "A1", "S"}, {{"", "Y", "(!A0&!S) | (!A1&S)"}}, 22.5);
  addArcs(mux2i, "Y", {"A0", "A1"}, "negative_unate", 0.8);
  mux2i.arcs.push_back(fixtureArc(mux2i.cell, "S", "Y", "positive_unate", "A0&!A1", 1.0));
  mux2i.arcs.push_back(fixtureArc(mux2i.cell, "S", "Y", "negative_unate", "!A0&A1", 1.0));
  cells.push_back(mux2i);
  CellData maj3 = fixtureCell("maj3_1", {"A", "B", "C"}, {{"", "X", "(A&B) | (A&C) | (B&C)"}}, 10.0);
  addArcs(maj3, "X", {"A", "B", "C"}, "positive_unate", 1.9);
  cells.push_back(maj3);
  CellData buf8 = fixtureCell("buf_8", {"A"}, {{"", "X", "(A)"}}, 15.0);
  addArcs(buf8, "X", {"A"}, "positive_unate", 1.2);
  cells.push_back(buf8);
  return cells;
}

LibertyHeader shippedHeader() { return readLibertyHeader(test::kit().shippedLiberty("tt_025C_1v80")); }

std::string joined(const std::vector<std::string>& v) {
  std::string s;
  for (auto& l : v) s += l + "\n";
  return s;
}

}  // namespace

TEST(LibertyWriter, OpenStaReadsMergedAndPerCellFilesWithoutAnyWarning) {
  TempDir out("sta");
  std::vector<std::string> leftOut;
  auto cells = fixtureCells();
  writeCornerLibraries(out, shippedHeader(), kCorner, cells, &leftOut);
  EXPECT_TRUE(leftOut.empty()) << joined(leftOut);

  auto merged = staReadLiberty(out + "/lib/tt_025C_0v40.lib", out + "/sta-merged");
  EXPECT_TRUE(merged.clean()) << joined(merged.problems) << merged.output;
  EXPECT_EQ(merged.cellCount, int(cells.size())) << merged.output;

  auto single = staReadLiberty(out + "/lib/tt_025C_0v40/sky130_fd_sc_hd__xor2_1.lib", out + "/sta-xor2");
  EXPECT_TRUE(single.clean()) << joined(single.problems) << single.output;
  EXPECT_EQ(single.cellCount, 1) << single.output;
}

TEST(LibertyWriter, OpenStaCheckReportsABrokenLibrary) {
  // The check itself must be able to fail: a cell whose timing refers to an undeclared template.
  TempDir out("sta-bad");
  std::string text = writeLibrary(shippedHeader(), kCorner, {fixtureCells()[0]}, "broken");
  auto p = text.find("del_1_3_3\")");
  p = text.find("del_1_3_3\")", p + 1);  // the first use is the template itself
  ASSERT_NE(p, std::string::npos);
  text.replace(p, 9, "del_9_9_9");
  writeFileAtomic(out + "/broken.lib", text);
  auto r = staReadLiberty(out + "/broken.lib", out + "/sta");
  EXPECT_FALSE(r.clean());
  EXPECT_FALSE(r.problems.empty()) << r.output;
}

TEST(LibertyWriter, HeaderKeepsTheShippedConventionsAndTakesTheCornersConditions) {
  auto shipped = shippedHeader();
  TempDir out("hdr");
  writeFileAtomic(out + "/x.lib", writeLibrary(shipped, kCorner, fixtureCells(), "x"));
  LibertyHeader w = readLibertyHeader(out + "/x.lib");
  EXPECT_EQ(w.timeUnit, shipped.timeUnit);
  EXPECT_EQ(w.voltageUnit, shipped.voltageUnit);
  EXPECT_EQ(w.currentUnit, shipped.currentUnit);
  EXPECT_EQ(w.leakagePowerUnit, shipped.leakagePowerUnit);
  EXPECT_EQ(w.pullingResistanceUnit, shipped.pullingResistanceUnit);
  EXPECT_EQ(w.capacitiveLoadUnit, shipped.capacitiveLoadUnit);
  // Text form, not just value: the kit writes " 80.00000000" for the upper slew thresholds.
  for (const char* name : {"input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                           "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                           "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                           "slew_upper_threshold_pct_fall", "slew_derate_from_library", "delay_model",
                           "time_unit", "nom_process"}) {
    const LibertyStatement *a = nullptr, *b = nullptr;
    for (auto& s : shipped.statements) if (s.name == name) a = &s;
    for (auto& s : w.statements) if (s.name == name) b = &s;
    ASSERT_TRUE(a && b) << name;
    EXPECT_EQ(a->rawValue, b->rawValue) << name;
  }
  EXPECT_EQ(w.operatingConditionsName, "tt_025C_0v40");
  EXPECT_DOUBLE_EQ(w.ocVoltage, 0.40);
  EXPECT_DOUBLE_EQ(w.ocTemperature, 25.0);
  EXPECT_DOUBLE_EQ(w.ocProcess, shipped.ocProcess);
  EXPECT_DOUBLE_EQ(w.nomVoltage, 0.40);
  EXPECT_DOUBLE_EQ(w.nomTemperature, 25.0);
  int maps = 0;
  for (auto& s : w.statements) {
    if (s.name == "default_operating_conditions") {
      EXPECT_EQ(s.values[0], "tt_025C_0v40");
    }
    if (s.name != "voltage_map") continue;
    ++maps;
    double v = std::stod(s.values[1]);
    EXPECT_TRUE(v == 0.0 || v == 0.40) << s.values[0] << " " << s.values[1];
  }
  EXPECT_GT(maps, 0);
  // Complex attributes in the kit's spelling, quotes and spacing included.
  std::string text = readFile(out + "/x.lib");
  EXPECT_NE(text.find("    define(def_sim_opt,library,string);\n"), std::string::npos);
  EXPECT_NE(text.find("    capacitive_load_unit(1.0000000000, \"pf\");\n"), std::string::npos);
  EXPECT_NE(text.find("    technology(\"cmos\");\n"), std::string::npos);
  EXPECT_NE(text.find("    default_max_transition : 3.0000000000;\n"), std::string::npos);  // our largest slew
  auto lib = parseLibertyFile(out + "/x.lib");
  EXPECT_EQ(lib->children("wire_load").size(), 0u);
  EXPECT_EQ(lib->find("default_wire_load"), nullptr);
  // Our own power template on our grid; none of the kit's (power_inputs_1, power_outputs_1).
  ASSERT_EQ(lib->children("power_lut_template").size(), 1u);
  EXPECT_EQ(lib->children("power_lut_template")[0]->args.at(0), "power_outputs_3_3");
  auto* tmpl = lib->child("lu_table_template", "del_1_3_3");
  ASSERT_NE(tmpl, nullptr);
  EXPECT_EQ(tmpl->value("variable_1"), "input_net_transition");
  EXPECT_EQ(tmpl->value("variable_2"), "total_output_net_capacitance");
}

TEST(LibertyWriter, CellGroupCarriesPinsArcsAndLeakage) {
  TempDir out("cell");
  auto cells = fixtureCells();
  writeFileAtomic(out + "/x.lib", writeLibrary(shippedHeader(), kCorner, cells, "x"));
  auto lib = parseLibertyFile(out + "/x.lib");
  auto* inv = lib->child("cell", "sky130_fd_sc_hd__inv_1");
  ASSERT_NE(inv, nullptr);
  EXPECT_EQ(inv->value("area"), "3.75");
  EXPECT_EQ(inv->children("leakage_power").size(), 2u);
  EXPECT_EQ(inv->child("pg_pin", "VPWR")->value("pg_type"), "primary_power");
  EXPECT_EQ(inv->child("pg_pin", "VNB")->value("pg_type"), "pwell");
  auto* a = inv->child("pin", "A");
  EXPECT_EQ(a->value("direction"), "input");
  EXPECT_EQ(a->value("rise_capacitance"), "0.0017");
  EXPECT_EQ(a->value("fall_capacitance"), "0.0016");
  EXPECT_EQ(a->value("capacitance"), "0.00165");
  auto* y = inv->child("pin", "Y");
  EXPECT_EQ(y->value("function"), "!A");
  EXPECT_EQ(y->value("related_power_pin"), "VPWR");
  auto* t = y->child("timing");
  ASSERT_NE(t, nullptr);
  EXPECT_EQ(t->value("related_pin"), "A");
  EXPECT_EQ(t->value("timing_sense"), "negative_unate");
  auto* rise = t->child("cell_rise");
  ASSERT_NE(rise, nullptr);
  EXPECT_EQ(parseLibertyList(rise->find("index_2")->values[0]), kLoads);
  // row 1 (slew 1.2), column 2 (load 0.03): 0.6*1.3 + 0.2*1.2 + 90*0.03
  EXPECT_NEAR(parseLibertyList(rise->find("values")->values[1])[2], 0.78 + 0.24 + 2.7, 1e-9);
  auto* ip = y->child("internal_power");
  ASSERT_NE(ip, nullptr);
  EXPECT_EQ(ip->value("related_pin"), "A");
  auto* fallPower = ip->child("fall_power");
  ASSERT_NE(fallPower, nullptr);
  EXPECT_EQ(fallPower->args.at(0), "power_outputs_3_3");
  EXPECT_NE(lib->child("power_lut_template", "power_outputs_3_3"), nullptr);
  EXPECT_EQ(lib->child("power_lut_template", "power_outputs_3_3")->value("variable_1"), "input_transition_time");
  // row 2 (slew 3), column 2 (load 0.03): 6e-5 + 1e-5*3 - 0.08*0.03
  EXPECT_NEAR(parseLibertyList(fallPower->find("values")->values[2])[2], 6e-5 + 3e-5 - 0.0024, 1e-12);
  auto* x = lib->child("cell", "sky130_fd_sc_hd__xor2_1")->child("pin", "X");
  int withWhen = 0, powerWithWhen = 0;
  for (auto* g : x->children("timing")) withWhen += !g->value("when").empty();
  for (auto* g : x->children("internal_power")) powerWithWhen += !g->value("when").empty();
  EXPECT_EQ(withWhen, 4);
  EXPECT_EQ(powerWithWhen, 4);
}

TEST(LibertyWriter, FlaggedPowerPointLeavesTheInternalPowerGroupOut) {
  TempDir out("flag-power");
  auto cells = fixtureCells();
  auto& point = cells[0].arcs[0].power["rise_power"].values[1][1];
  point.value.reset();
  point.flag = "supply charge not measured";
  std::vector<std::string> omissions;
  std::string text = writeLibrary(shippedHeader(), kCorner, {cells[0]}, "x");
  writeLibertyCell(cells[0], &omissions);
  ASSERT_EQ(omissions.size(), 1u);
  EXPECT_NE(omissions[0].find("internal_power A->Y"), std::string::npos) << omissions[0];
  EXPECT_NE(text.find("rise_power[1][1]: supply charge not measured"), std::string::npos);
  writeFileAtomic(out + "/x.lib", text);
  auto lib = parseLibertyFile(out + "/x.lib");
  auto* y = lib->child("cell", "sky130_fd_sc_hd__inv_1")->child("pin", "Y");
  EXPECT_EQ(y->children("internal_power").size(), 0u);
  EXPECT_EQ(y->children("timing").size(), 1u);
}

TEST(LibertyWriter, FlaggedPointIsNeverANumberAndTheCellLeavesTheMergedLibrary) {
  TempDir out("flag");
  auto cells = fixtureCells();
  auto& nand3 = cells[1];
  ASSERT_EQ(nand3.cell, "sky130_fd_sc_hd__nand3_2");
  auto& point = nand3.arcs[1].tables["cell_fall"].values[2][1];
  point.value.reset();
  point.flag = "output did not settle within 1 ms";
  nand3.leakage[0].value.reset();
  nand3.leakage[0].flag = "leakage measure failed";
  std::vector<std::string> leftOut;
  writeCornerLibraries(out, shippedHeader(), kCorner, cells, &leftOut);

  ASSERT_EQ(leftOut.size(), 1u);
  EXPECT_NE(leftOut[0].find("sky130_fd_sc_hd__nand3_2 tt_025C_0v40"), std::string::npos) << leftOut[0];
  EXPECT_NE(leftOut[0].find("did not settle"), std::string::npos) << leftOut[0];

  std::string mergedPath = out + "/lib/tt_025C_0v40.lib";
  auto merged = parseLibertyFile(mergedPath);
  EXPECT_EQ(merged->child("cell", "sky130_fd_sc_hd__nand3_2"), nullptr);
  EXPECT_NE(merged->child("cell", "sky130_fd_sc_hd__inv_1"), nullptr);
  EXPECT_EQ(merged->children("cell").size(), cells.size() - 1);

  std::string cellPath = out + "/lib/tt_025C_0v40/sky130_fd_sc_hd__nand3_2.lib";
  std::string text = readFile(cellPath);
  EXPECT_NE(text.find("did not settle"), std::string::npos);  // the reason is visible
  EXPECT_NE(text.find("cell_fall[2][1] slew 3 load 0.004: output did not settle"), std::string::npos);
  auto lib = parseLibertyFile(cellPath);
  auto* y = lib->child("cell", "sky130_fd_sc_hd__nand3_2")->child("pin", "Y");
  std::vector<std::string> related;
  for (auto* t : y->children("timing")) related.push_back(t->value("related_pin"));
  EXPECT_EQ(related, (std::vector<std::string>{"A", "C"}));  // B's group is left out whole
  EXPECT_EQ(lib->child("cell", "sky130_fd_sc_hd__nand3_2")->children("leakage_power").size(), 0u);
  EXPECT_EQ(lib->child("cell", "sky130_fd_sc_hd__nand3_2")->value("cell_leakage_power"), "0.0021");

  auto sta = staReadLiberty(cellPath, out + "/sta");
  EXPECT_TRUE(sta.clean()) << joined(sta.problems) << sta.output;
}

TEST(LibertyWriter, CellBelowItsFloorGetsNoFileAndAReason) {
  TempDir out("floor");
  auto cells = fixtureCells();
  cells[0].belowFloor = "output high level 39 % of VDD";
  std::vector<std::string> leftOut;
  writeCornerLibraries(out, shippedHeader(), kCorner, cells, &leftOut);
  ASSERT_EQ(leftOut.size(), 1u);
  EXPECT_NE(leftOut[0].find("39 %"), std::string::npos);
  EXPECT_FALSE(fs::exists(out + "/lib/tt_025C_0v40/sky130_fd_sc_hd__inv_1.lib"));
  EXPECT_TRUE(fs::exists(out + "/lib/tt_025C_0v40/sky130_fd_sc_hd__fa_1.lib"));
}

// A cell whose model missed its check (the shipped-corner median) ships in no library: no per-cell
// file (a stale one is removed), not in the merged one, its reason in the list; the others stay.
TEST(LibertyWriter, WithheldCellGetsNoLibraryAndItsReason) {
  TempDir out("withheld");
  auto cells = fixtureCells();
  writeCornerLibraries(out, shippedHeader(), kCorner, cells, nullptr);
  const std::string stale = out + "/lib/tt_025C_0v40/sky130_fd_sc_hd__nand3_2.lib";
  ASSERT_TRUE(fs::exists(stale));
  ASSERT_EQ(cells[1].cell, "sky130_fd_sc_hd__nand3_2");
  cells[1].withheld = "withheld: its shipped-corner median misses the spec's 25 % on plain netlists: cell_fall 29.0 % (A->Y)";
  std::vector<std::string> leftOut;
  writeCornerLibraries(out, shippedHeader(), kCorner, cells, &leftOut);
  ASSERT_EQ(leftOut.size(), 1u);
  EXPECT_NE(leftOut[0].find("sky130_fd_sc_hd__nand3_2 tt_025C_0v40: withheld"), std::string::npos) << leftOut[0];
  EXPECT_NE(leftOut[0].find("cell_fall 29.0 %"), std::string::npos) << leftOut[0];
  EXPECT_FALSE(fs::exists(stale));
  auto merged = parseLibertyFile(out + "/lib/tt_025C_0v40.lib");
  EXPECT_EQ(merged->child("cell", "sky130_fd_sc_hd__nand3_2"), nullptr);
  EXPECT_EQ(merged->children("cell").size(), cells.size() - 1);
  EXPECT_TRUE(fs::exists(out + "/lib/tt_025C_0v40/sky130_fd_sc_hd__inv_1.lib"));
}

TEST(LibertyWriter, RefusesACellFromAnotherCorner) {
  auto cells = fixtureCells();
  cells[2].corner.vdd = 0.45;
  EXPECT_THROW(writeLibrary(shippedHeader(), kCorner, cells, "x"), Error);
}

// sta/power.tcl on the path4 netlist (path cells and inv_1 loads of the ten-cell fixture library).
TEST(ToolChecks, OpenStaReportPowerReadsTheWrittenPowerWithoutAnyWarning) {
  TempDir out("power");
  writeFileAtomic(out + "/ten.lib", writeLibrary(shippedHeader(), kCorner, tenCells(), "ten"));
  auto r = staReportPower(out + "/ten.lib", out + "/sta", 1.2, 0.004, 100.0);
  EXPECT_TRUE(r.clean()) << joined(r.problems) << r.output;
  ASSERT_TRUE(r.internal && r.leakage && r.switching && r.total) << r.output;
  EXPECT_GT(*r.switching, 0);
  EXPECT_GT(*r.leakage, 0);
  EXPECT_NE(*r.internal, 0) << "the internal_power tables did not reach the report";
  EXPECT_NEAR(*r.total, *r.internal + *r.switching + *r.leakage, 1e-6 * std::fabs(*r.total));

  // Without internal_power groups the same netlist has no internal power: the check sees the tables.
  auto cells = tenCells();
  for (auto& c : cells)
    for (auto& a : c.arcs) a.power.clear();
  writeFileAtomic(out + "/nopower.lib", writeLibrary(shippedHeader(), kCorner, cells, "nopower"));
  auto none = staReportPower(out + "/nopower.lib", out + "/sta", 1.2, 0.004, 100.0);
  ASSERT_TRUE(none.internal) << none.output;
  EXPECT_EQ(*none.internal, 0.0);
}

TEST(ToolChecks, OpenStaReportPowerFlagsALibraryItCannotRead) {
  TempDir out("power-bad");
  std::string text = writeLibrary(shippedHeader(), kCorner, tenCells(), "ten");
  auto p = text.find("power_outputs_3_3\")");
  p = text.find("power_outputs_3_3\")", p + 1);  // the first is the template itself
  ASSERT_NE(p, std::string::npos);
  text.replace(p, 17, "power_outputs_9_9");
  writeFileAtomic(out + "/bad.lib", text);
  auto r = staReportPower(out + "/bad.lib", out + "/sta", 1.2, 0.004, 100.0);
  EXPECT_FALSE(r.clean());
  ASSERT_FALSE(r.problems.empty()) << r.output;
  EXPECT_NE(joined(r.problems).find("power_outputs_9_9"), std::string::npos) << joined(r.problems);
}

TEST(ToolChecks, YosysCannotMapTheAdderOntoTheTenCellsAlone) {
  // Every node of abc's AIG is a 2-input AND; abc must match both its phases with some cell, and
  // none of the ten cells is a 2-input AND/NAND/OR/NOR (nand3_2 would need a tied input).
  TempDir out("yosys-ten");
  std::vector<std::string> leftOut;
  writeCornerLibraries(out, shippedHeader(), kCorner, tenCells(), &leftOut);
  auto r = yosysMapAdder(out + "/lib/tt_025C_0v40.lib", out + "/yosys");
  EXPECT_FALSE(r.mapped) << r.output;
  EXPECT_FALSE(r.problems.empty());
}

TEST(ToolChecks, YosysMapsTheAdderOntoTheTenCellsWithNand2) {
  TempDir out("yosys");
  std::vector<std::string> leftOut;
  auto cells = tenCells();
  CellData nand2 = fixtureCell("nand2_1", {"A", "B"}, {{"", "Y", "(!A) | (!B)"}}, 3.75);
  addArcs(nand2, "Y", {"A", "B"}, "negative_unate", 0.7);
  cells.push_back(nand2);
  writeCornerLibraries(out, shippedHeader(), kCorner, cells, &leftOut);
  auto r = yosysMapAdder(out + "/lib/tt_025C_0v40.lib", out + "/yosys");
  EXPECT_TRUE(r.mapped) << joined(r.problems) << r.output;
  EXPECT_GT(r.cellCount, 0);
  EXPECT_NE(r.output.find("sky130_fd_sc_hd__"), std::string::npos);
}

TEST(ToolChecks, YosysCannotMapOntoALibraryWithoutLogic) {
  // Only an inverter: abc has no 2-input gate, so mapping must be reported as failed.
  TempDir out("yosys-inv");
  std::vector<std::string> leftOut;
  writeCornerLibraries(out, shippedHeader(), kCorner, {fixtureCells()[0]}, &leftOut);
  auto r = yosysMapAdder(out + "/lib/tt_025C_0v40.lib", out + "/yosys");
  EXPECT_FALSE(r.mapped) << r.output;
}

// Yosys 0.69 prints a stat's area in E notation once it is large: mult16 on the CI libraries gave
// "1653 8.62E+03 cells", which the count pattern missed, so a clean map was reported unclean with
// no line to say why. The parser reads the count either way, and a stat without one is a problem.
TEST(ToolChecks, YosysStatCountIsReadWithThePlainOrExponentArea) {
  const std::string head = "ABC: Warning: The network is combinational.\n\n2.4. Printing statistics.\n\n=== mult16 ===\n\n";
  auto e = parseYosysMap(head + "     1653 8.62E+03 cells\n      14   83.3  sky130_fd_sc_hd__nor4_1\n");
  EXPECT_EQ(e.cellCount, 1653);
  EXPECT_TRUE(e.problems.empty()) << e.problems.front();
  auto plain = parseYosysMap(head + "       82    469.2 cells\n");
  EXPECT_EQ(plain.cellCount, 82);
  EXPECT_TRUE(plain.problems.empty());
  auto none = parseYosysMap(head + "  (no cells)\n");
  EXPECT_EQ(none.cellCount, -1);
  ASSERT_EQ(none.problems.size(), 1u);
  EXPECT_EQ(none.problems[0], "no cell count in Yosys's last stat");
  auto unmapped = parseYosysMap(head + "     1653 8.62E+03 cells\n       3 1.2E+01 $_AND_\n");
  ASSERT_EQ(unmapped.problems.size(), 1u);
  EXPECT_NE(unmapped.problems[0].find("unmapped:"), std::string::npos);
  auto error = parseYosysMap("ERROR: Can't open liberty file\n" + head + "       82    469.2 cells\n");
  ASSERT_EQ(error.problems.size(), 1u);
  EXPECT_EQ(error.problems[0], "ERROR: Can't open liberty file");
}
