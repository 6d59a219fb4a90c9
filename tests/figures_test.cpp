// The report's figures against decks of their own (src/wudel/verify/figures/). The judgements are fed
// figures just inside and just past each bound on both sides, garbled and missing inputs, one failing
// item among many, and copies of written CSV files with a fault planted (a factor of 2 in the energy
// figure, the minimum-energy VDD written as the maximum, rise and fall swapped in the path delays, the
// best edge written for the worst); the decks themselves are run on inv_1 at 0.35 V against what
// `wudel energy` makes of the sample library, and on the paths against a copy of paths.csv.
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <regex>

#include "TestPaths.h"
#include "wudel/config/Spec.h"
#include "wudel/energy/CellEnergy.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/figures/FigureJudge.h"
#include "wudel/verify/figures/PathFigures.h"

using namespace wudel;
using namespace wudel::figures;

namespace {

const std::string kInv1 = "sky130_fd_sc_hd__inv_1";
std::string lib035() { return std::string(WUDEL_SOURCE_DIR) + "/samples/sky130_fd_sc_hd__inv_1__tt_025C_0v35.lib"; }
std::string caseFile(const std::string& name) { return test::casePath("figures/" + name); }

const SummaryRow* findRow(const FigureJudgement& j, const std::string& suffix) {
  for (auto& r : j.rows)
    if (r.name.size() >= suffix.size() && r.name.compare(r.name.size() - suffix.size(), suffix.size(), suffix) == 0) return &r;
  return nullptr;
}

bool passes(const FigureJudgement& j, const std::string& suffix) {
  auto* r = findRow(j, suffix);
  EXPECT_NE(r, nullptr) << "no row ending " << suffix;
  return r && r->pass;
}

int failing(const FigureJudgement& j) {
  int n = 0;
  for (auto& r : j.rows) n += !r.pass;
  return n;
}

// A cell whose run states exactly its figure (the clean case); each test moves one side.
EnergyCellResult cleanCell(const EnergyFigure& f, double vdd) {
  EnergyCellResult r;
  r.corner = Corner{f.process, f.tempC, vdd};
  r.cell = f.cell;
  r.hasFigure = true;
  r.figure = f;
  r.run.measured = true;
  r.run.perEdgeJ = f.perEdgeJ;
  r.run.delayS = f.delayS;
  r.run.transitionS = f.slewS;
  r.run.leakageW = f.leakageW;
  r.run.perOpJ = f.perOpJ;
  r.slewLo = f.slewS / 10;
  r.slewHi = f.slewS * 10;
  return r;
}

EnergyFigure madeUpFigure() {
  EnergyFigure f;
  f.cell = "inv_1";
  f.process = "tt";
  f.tempC = 25;
  f.vdd = 0.35;
  f.loadF = 8e-15, f.slewS = 2e-5, f.delayS = 3e-5, f.perEdgeJ = 5e-16, f.leakageW = 1e-11, f.perOpJ = 5.6e-17;
  return f;
}

// The written CSV files of the CI set (tests/cases/figures/, from `wudel all --config configs/ci.yaml`):
// the clean runs are their own figures, so that every failure below is the planted fault's.
std::vector<EnergyCellResult> cleanFromCsv(const std::string& energyCsv) {
  std::vector<EnergyCellResult> out;
  for (auto& f : readEnergyFigures(energyCsv)) {
    if (!f.flag.empty()) continue;
    auto r = cleanCell(f, f.vdd);
    out.push_back(r);
  }
  return out;
}

std::string plantedCopy(const std::string& source, const std::string& dir, const std::string& name,
                        const std::function<std::string(std::string)>& plant) {
  std::string text = plant(readFile(source));
  std::string path = dir + "/" + name;
  writeFileAtomic(path, text);
  return path;
}

// The CSV with one column of one row (cell at vdd) multiplied by `factor`.
std::string scaleField(const std::string& csv, const std::string& cell, const std::string& vdd, const std::string& column,
                       double factor) {
  std::istringstream in(csv);
  std::string line, out;
  std::getline(in, line);
  out = line + "\n";
  std::vector<std::string> header;
  {
    std::stringstream hs(line);
    std::string h;
    while (std::getline(hs, h, ',')) header.push_back(h);
  }
  const size_t col = std::find(header.begin(), header.end(), column) - header.begin();
  while (std::getline(in, line)) {
    std::vector<std::string> f;
    std::stringstream ls(line);
    std::string x;
    while (std::getline(ls, x, ',')) f.push_back(x);
    if (line.back() == ',') f.push_back("");
    if (f.size() > col && f[0] == cell && f[3] == vdd) {
      char b[64];
      std::snprintf(b, sizeof b, "%.6g", std::stod(f[col]) * factor);
      f[col] = b;
    }
    for (size_t k = 0; k < f.size(); ++k) out += (k ? "," : "") + f[k];
    out += "\n";
  }
  return out;
}

class Figures : public ::testing::Test {
protected:
  std::string dir = test::freshDir("figures");
};

}  // namespace

// Every energy figure's bound, just inside and just past it on both sides.
TEST_F(Figures, EnergyBoundsJustInsideAndJustPastOnBothSides) {
  const double eb = spec().independent.figureEnergyRelError, db = spec().independent.figureDelayRelError;
  struct Case {
    const char* row;
    double bound;
    std::function<void(EnergyCellResult&, double)> set;  // the figure at run x (1 + e)
  };
  std::vector<Case> cases = {
      {"energy_per_edge_abs_rel_error", eb, [](EnergyCellResult& r, double e) { r.figure.perEdgeJ = r.run.perEdgeJ * (1 + e); }},
      {"energy_per_op_abs_rel_error", eb, [](EnergyCellResult& r, double e) { r.figure.perOpJ = r.run.perOpJ * (1 + e); }},
      {"delay_abs_rel_error", db, [](EnergyCellResult& r, double e) { r.figure.delayS = r.run.delayS * (1 + e); }},
      {"slew_abs_rel_error", db, [](EnergyCellResult& r, double e) { r.figure.slewS = r.run.transitionS * (1 + e); }},
  };
  for (auto& c : cases)
    for (double sign : {1.0, -1.0}) {
      auto in = cleanCell(madeUpFigure(), 0.35), out = in;
      c.set(in, sign * c.bound * 0.99);
      c.set(out, sign * c.bound * 1.01);
      EXPECT_TRUE(passes(judgeEnergyCell(in), c.row)) << c.row << " " << sign;
      EXPECT_FALSE(passes(judgeEnergyCell(out), c.row)) << c.row << " " << sign;
    }
}

// The stated slew is the run's own transition held inside the slew index: a slew at the index's end
// passes where the run's transition lies beyond it, and fails where it does not.
TEST_F(Figures, StatedSlewFollowsTheClampedRule) {
  auto r = cleanCell(madeUpFigure(), 0.35);
  r.slewHi = r.figure.slewS;
  r.run.transitionS = 3 * r.figure.slewS;
  EXPECT_TRUE(passes(judgeEnergyCell(r), "slew_abs_rel_error"));
  r.slewHi = 4 * r.figure.slewS;
  EXPECT_FALSE(passes(judgeEnergyCell(r), "slew_abs_rel_error"));
}

// A figure that is missing (or flagged) and a run that was not measured each fail, naming why.
TEST_F(Figures, MissingFigureOrRunFails) {
  auto r = cleanCell(madeUpFigure(), 0.35);
  r.hasFigure = false;
  auto j = judgeEnergyCell(r);
  ASSERT_EQ(j.rows.size(), 1u);
  EXPECT_FALSE(j.rows[0].pass);
  EXPECT_NE(j.rows[0].name.find("energy_no_figure"), std::string::npos);
  r = cleanCell(madeUpFigure(), 0.35);
  r.run.measured = false;
  j = judgeEnergyCell(r);
  ASSERT_EQ(j.rows.size(), 1u);
  EXPECT_FALSE(j.rows[0].pass);
  EXPECT_NE(j.rows[0].name.find("energy_not_measured"), std::string::npos);
}

// A garbled or missing energy.csv is no figure: reading it throws (verify then writes failing rows).
TEST_F(Figures, GarbledOrMissingEnergyCsvThrows) {
  EXPECT_THROW(readEnergyFigures(dir + "/none.csv"), Error);
  auto garbled = plantedCopy(caseFile("energy.csv"), dir, "garbled.csv", [](std::string s) {
    return std::regex_replace(s, std::regex("\n(inv_1,tt,25,0.35,)([0-9.e+-]+)"), "\n$1x$2", std::regex_constants::format_first_only);
  });
  EXPECT_THROW(readEnergyFigures(garbled), Error);
  auto noColumn = plantedCopy(caseFile("energy.csv"), dir, "nocol.csv",
                              [](std::string s) { return std::regex_replace(s, std::regex("energy_per_transition_fj"), "e_fj"); });
  EXPECT_THROW(readEnergyFigures(noColumn), Error);
  EXPECT_THROW(readMinEnergyFigures(dir + "/none.csv"), Error);
}

// The written CSV of the CI set, clean: every row passes; a factor of 2 planted in one cell's
// energy per edge fails that cell's row alone, at either corner, and leaves every other row passing.
TEST_F(Figures, FactorTwoInOneCellsEnergyFailsThatCellAlone) {
  auto clean = cleanFromCsv(caseFile("energy.csv"));
  ASSERT_GE(clean.size(), 14u);
  for (auto& c : clean) EXPECT_EQ(failing(judgeEnergyCell(c)), 0) << c.cell << " " << c.corner.name();
  for (const char* vdd : {"1.8", "0.35"})
    for (double factor : {2.0, 0.5}) {
      auto planted = plantedCopy(caseFile("energy.csv"), dir, "x2.csv",
                                 [&](std::string s) { return scaleField(s, "nand3_2", vdd, "energy_per_transition_fj", factor); });
      auto figs = readEnergyFigures(planted);
      int failed = 0;
      for (size_t k = 0; k < clean.size(); ++k) {
        auto r = clean[k];
        r.figure = figs[k];
        auto j = judgeEnergyCell(r);
        const bool target = r.cell == "nand3_2" && std::fabs(r.corner.vdd - std::stod(vdd)) < 1e-9;
        EXPECT_EQ(passes(j, "energy_per_edge_abs_rel_error"), !target) << r.cell << " " << r.corner.name();
        failed += failing(j);
      }
      EXPECT_EQ(failed, 1) << vdd << " x" << factor;
    }
}

// The minimum-energy VDD: clean, the run's argmin; planted, the maximum written for the minimum,
// fails; a corner without a run or a missing row fails as a count.
TEST_F(Figures, MinimumEnergyVddWrittenAsTheMaximumFails) {
  auto clean = cleanFromCsv(caseFile("energy.csv"));
  auto mins = readMinEnergyFigures(caseFile("min_energy.csv"));
  auto j = judgeMinimumEnergy(mins, clean);
  EXPECT_EQ(failing(j), 0);
  EXPECT_EQ(j.rows.size(), 3 * mins.size());
  // Every cell's minimum at the maximum VDD: its energy per operation too, as a min-for-max planting
  // would leave the row.
  auto planted = plantedCopy(caseFile("min_energy.csv"), dir, "max.csv", [](std::string s) {
    return std::regex_replace(s, std::regex("\n([a-z0-9_]+),tt,25,0.35,"), "\n$1,tt,25,1.8,");
  });
  auto bad = readMinEnergyFigures(planted);
  auto jb = judgeMinimumEnergy(bad, clean);
  int vddFails = 0;
  for (auto& r : jb.rows)
    if (r.name.find("min_energy_vdd_difference_v") != std::string::npos) vddFails += !r.pass;
  EXPECT_EQ(vddFails, static_cast<int>(mins.size()));
  // One cell among many.
  auto one = plantedCopy(caseFile("min_energy.csv"), dir, "one.csv", [](std::string s) {
    return std::regex_replace(s, std::regex("\nnor4_1,tt,25,0.35,"), "\nnor4_1,tt,25,1.8,");
  });
  auto jo = judgeMinimumEnergy(readMinEnergyFigures(one), clean);
  EXPECT_EQ(failing(jo), 1);
  EXPECT_FALSE(passes(jo, "tt_025C_nor4_1_min_energy_vdd_difference_v"));
  // A corner whose run failed: no minimum can be judged.
  auto partial = clean;
  partial[0].run.measured = false;
  auto jp = judgeMinimumEnergy(mins, partial);
  EXPECT_FALSE(passes(jp, "min_energy_not_measured"));
  EXPECT_FALSE(passes(judgeMinimumEnergy({}, clean), "inv_1_min_energy_no_figure"));
}

// Path delays: the clean copy of paths.csv and its summary figures pass; rise and fall swapped in one
// path's rows fail that path's row; the best edge's error written for the worst fails its row.
TEST_F(Figures, PathDelaysSwappedOrMinForMaxFail) {
  auto reported = readPathFigures(caseFile("paths.csv"));
  ASSERT_EQ(reported.size(), 24u);
  std::map<std::string, std::vector<PathRun>> runs;  // corner -> runs equal to the clean figures
  std::map<std::string, double> summary;
  for (auto& f : reported) {
    auto& list = runs[f.corner];
    auto it = std::find_if(list.begin(), list.end(), [&](const PathRun& r) { return r.path == f.path && r.fanout == f.fanout; });
    if (it == list.end()) {
      list.push_back({f.path, f.fanout, true, "", 0, 0});
      it = list.end() - 1;
    }
    (f.edge == "rise" ? it->riseS : it->fallS) = f.spiceS;
    std::string gate = "paths_" + f.corner + "_" + f.path + "_fo" + std::to_string(f.fanout) + "_worst_abs_rel_error";
    summary[gate] = std::max(summary[gate], std::fabs(f.staS - f.spiceS) / f.spiceS);
  }
  for (auto& [corner, list] : runs) EXPECT_EQ(failing(judgePathFigures(corner, reported, list, summary)), 0) << corner;

  // rise and fall swapped in inv5 fo4's rows at 0.35 V: its two rows fail (its SPICE delays, and the
  // error figure recomputed from them), no other path's.
  auto swapped = reported;
  for (auto& f : swapped)
    if (f.corner == "tt_025C_0v35" && f.path == "inv5" && f.fanout == 4) f.edge = f.edge == "rise" ? "fall" : "rise";
  auto js = judgePathFigures("tt_025C_0v35", swapped, runs["tt_025C_0v35"], summary);
  EXPECT_EQ(failing(js), 2);
  EXPECT_FALSE(passes(js, "tt_025C_0v35_paths_inv5_fo4_spice_delay_worst_abs_rel_error"));
  EXPECT_FALSE(passes(js, "tt_025C_0v35_paths_inv5_fo4_error_figure_difference"));

  // The best edge written for the worst: each summary figure replaced by the smaller edge's error.
  auto best = summary;
  for (auto& [gate, v] : best) {
    double lo = 1e9;
    for (auto& f : reported)
      if (gate == "paths_" + f.corner + "_" + f.path + "_fo" + std::to_string(f.fanout) + "_worst_abs_rel_error")
        lo = std::min(lo, std::fabs(f.staS - f.spiceS) / f.spiceS);
    v = lo;
  }
  int caught = 0, expected = 0;
  for (auto& [corner, list] : runs) {
    auto jb = judgePathFigures(corner, reported, list, best);
    for (auto& r : jb.rows)
      if (r.name.find("error_figure_difference") != std::string::npos) caught += !r.pass;
    for (auto& run : list) {
      std::string gate = "paths_" + corner + "_" + run.path + "_fo" + std::to_string(run.fanout) + "_worst_abs_rel_error";
      expected += summary[gate] - best[gate] > spec().independent.pathDelayRelError;
    }
  }
  EXPECT_GT(expected, 0);
  EXPECT_EQ(caught, expected);

  // Just inside and just past the bound, both sides, on one run.
  const double b = spec().independent.pathDelayRelError;
  for (double sign : {1.0, -1.0}) {
    auto list = runs["tt_025C_1v80"];
    auto in = list, out = list;
    in[0].riseS = list[0].riseS / (1 + sign * b * 0.99);
    out[0].riseS = list[0].riseS / (1 + sign * b * 1.01);
    auto ji = judgePathFigures("tt_025C_1v80", reported, in, summary);
    auto jo = judgePathFigures("tt_025C_1v80", reported, out, summary);
    const std::string row = "tt_025C_1v80_paths_" + list[0].path + "_fo" + std::to_string(list[0].fanout) + "_spice_delay_worst_abs_rel_error";
    EXPECT_TRUE(passes(ji, row)) << sign;
    EXPECT_FALSE(passes(jo, row)) << sign;
  }
  // A run that was not measured, a missing figure and a missing summary row fail as counts.
  auto missing = runs["tt_025C_1v80"];
  missing[1].measured = false;
  EXPECT_EQ(failing(judgePathFigures("tt_025C_1v80", reported, missing, summary)), 1);
  EXPECT_EQ(failing(judgePathFigures("tt_025C_1v80", {}, runs["tt_025C_1v80"], summary)), 6);
  EXPECT_EQ(failing(judgePathFigures("tt_025C_1v80", reported, runs["tt_025C_1v80"], {})), 6);
  EXPECT_THROW(readPathFigures(dir + "/none.csv"), Error);
  auto garbled = plantedCopy(caseFile("paths.csv"), dir, "garbled.csv",
                             [](std::string s) { return std::regex_replace(s, std::regex(",rise,"), ",rise,z", std::regex_constants::format_first_only); });
  EXPECT_THROW(readPathFigures(garbled), Error);
}

// path4 (verify/path4.csv of the CI set): the clean figures pass; rise and fall swapped fail its
// SPICE delay row and both edges' error figures; just inside and just past the bound on both sides;
// a missing summary row or file fails as a count.
TEST_F(Figures, Path4SwappedEdgesAndBoundsFail) {
  auto reported = readPath4Figures(caseFile("path4.csv"));
  ASSERT_EQ(reported.size(), 4u);
  for (const std::string corner : {"tt_025C_1v80", "tt_025C_0v35"}) {
    PathRun run{"path4", 0, true, "", 0, 0};
    std::map<std::string, double> summary;
    for (auto& f : reported)
      if (f.corner == corner) {
        ASSERT_TRUE(f.measured);
        (f.edge == "rise" ? run.riseS : run.fallS) = f.spiceS;
        summary["path4_" + corner + "_" + f.edge + "_abs_rel_error"] = std::fabs(f.staS - f.spiceS) / f.spiceS;
      }
    auto clean = judgePathFigures(corner, reported, {run}, summary);
    EXPECT_EQ(clean.rows.size(), 3u);
    EXPECT_EQ(failing(clean), 0) << corner;
    auto swapped = reported;
    for (auto& f : swapped)
      if (f.corner == corner) f.edge = f.edge == "rise" ? "fall" : "rise";
    auto js = judgePathFigures(corner, swapped, {run}, summary);
    EXPECT_FALSE(passes(js, corner + "_path4_spice_delay_worst_abs_rel_error")) << corner;
    const double b = spec().independent.pathDelayRelError;
    for (double sign : {1.0, -1.0}) {
      auto in = run, out = run;
      in.fallS = run.fallS / (1 + sign * b * 0.99);
      out.fallS = run.fallS / (1 + sign * b * 1.01);
      EXPECT_TRUE(passes(judgePathFigures(corner, reported, {in}, summary), "path4_spice_delay_worst_abs_rel_error")) << sign;
      EXPECT_FALSE(passes(judgePathFigures(corner, reported, {out}, summary), "path4_spice_delay_worst_abs_rel_error")) << sign;
    }
    // The error figure of one edge written as the other's: caught where they differ by more than the bound.
    auto other = summary;
    std::swap(other["path4_" + corner + "_rise_abs_rel_error"], other["path4_" + corner + "_fall_abs_rel_error"]);
    const bool apart = std::fabs(summary["path4_" + corner + "_rise_abs_rel_error"] - summary["path4_" + corner + "_fall_abs_rel_error"]) > b;
    EXPECT_EQ(failing(judgePathFigures(corner, reported, {run}, other)), apart ? 2 : 0) << corner;
    EXPECT_FALSE(passes(judgePathFigures(corner, reported, {run}, {}), "path4_rise_error_figure_missing"));
  }
  EXPECT_THROW(readPath4Figures(dir + "/none.csv"), Error);
}

// The deck itself: inv_1 at 0.35 V (the sample library) and 1.80 V (a written CI library), the
// figures as `wudel energy` computes them from the library, against the energy deck's run: every row
// within its bound.
TEST_F(Figures, Inv1EnergyDeckMeetsTheSampleLibraries) {
  Kit k = test::kit();
  auto nl = CellNetlist::readFile(k.cellNetlist());
  Engine engine(k, dir + "/cache", dir + "/work", 2);
  for (auto [path, vdd] : {std::make_pair(lib035(), 0.35),
                           std::make_pair(test::casePath("independent/sky130_fd_sc_hd__inv_1__tt_025C_1v80.lib"), 1.8)}) {
    auto ast = parseLibertyFile(path);
    auto* cap = ast->find("capacitive_load_unit");
    ASSERT_NE(cap, nullptr);
    Corner corner{"tt", 25, vdd};
    auto e = cellEnergy(readCellPower(*ast->child("cell", kInv1)), corner, EnergySettings{}, unitScale(ast->value("time_unit")),
                        std::stod(cap->values[0]) * unitScale(cap->values[1]), unitScale(ast->value("leakage_power_unit")));
    ASSERT_TRUE(e.flag.empty()) << e.flag;
    EnergyDeckCell c;
    c.lib = independent::readLibraryCell(path, kInv1);
    c.netlist = &nl.cell(kInv1);
    c.figure = {"inv_1", "tt", 25, vdd, e.loadF, e.slewS, e.delayS, e.perTransitionJ, e.leakageW, e.perOperationJ, ""};
    auto d = energyDeck(k, nl.cell(kInv1), {c}, c.lib.pin("A")->riseCapacitance, c.lib.pin("A")->fallCapacitance, "tt");
    // Both sides state the same load: four times the mean input capacitance.
    EXPECT_NEAR(d.cells[0].loadF, e.loadF, 1e-6 * e.loadF);
    auto r = engine.runAll({d.cycle, d.leakage}, "figures energy inv_1");
    readEnergyResults(r[1], r[0], d);
    EnergyCellResult res;
    res.corner = corner;
    res.cell = "inv_1";
    res.hasFigure = true;
    res.figure = c.figure;
    res.run = runFigures(d.cells[0]);
    ASSERT_TRUE(res.run.measured) << res.run.flag;
    res.slewLo = c.lib.timing[0].cellRise.index1.front();
    res.slewHi = c.lib.timing[0].cellRise.index1.back();
    auto j = judgeEnergyCell(res);
    std::printf("%s", j.csv.c_str());
    for (auto& row : j.rows) EXPECT_TRUE(row.pass) << row.name << " " << row.figure << " against " << row.bound;
  }
}
