#include "wudel/logic/LogicSimulation.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "wudel/kit/Kit.h"
#include "wudel/logic/BoolExpr.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {
std::string num(double v) { return deckNumber(v); }
std::string inputNode(const std::string& pin) { return "in_" + pin; }
std::string outputNode(const std::string& pin) { return "out_" + pin; }
std::string sourceName(const std::string& pin) { return "vin_" + pin; }
}  // namespace

std::vector<double> logicSupplies(const LogicCheckSetup& setup) {
  if (std::fabs(setup.lowVdd - setup.safeVdd) < 1e-9) return {setup.safeVdd};
  return {setup.safeVdd, setup.lowVdd};
}

DeckJob logicDeckJob(const Kit& kit, const CellLogic& logic, const LogicCheckSetup& setup) {
  const auto& in = logic.pins.inputs;
  auto supplies = logicSupplies(setup);
  std::string sources, apply, report, conn, supplyList;
  for (auto& p : in) sources += sourceName(p) + " " + inputNode(p) + " 0 0\n";
  for (size_t i = 0; i < in.size(); ++i) {
    // Bit i of k without bitwise operators: floor(k/2^i) - 2 floor(k/2^(i+1)).
    std::string v = "v_" + in[i];
    double lo = std::ldexp(1.0, static_cast<int>(i)), hi = std::ldexp(1.0, static_cast<int>(i) + 1);
    apply += "    let " + v + " = vdd*(floor(k/" + num(lo) + ") - 2*floor(k/" + num(hi) + "))\n";
    apply += "    alter " + sourceName(in[i]) + " " + v + "\n";
  }
  for (auto& o : logic.pins.outputs) {
    report += "    let v_" + o + " = v(" + outputNode(o) + ")\n";
    report += "    echo \"@@ $&p v_" + o + " $&v_" + o + "\"\n";
  }
  // Port order differs per cell: connect by name from the subckt line.
  for (auto& port : logic.portOrder) {
    if (port == "VPWR" || port == "VPB") conn += "vpwr ";
    else if (port == "VGND" || port == "VNB") conn += "0 ";
    else if (std::find(in.begin(), in.end(), port) != in.end()) conn += inputNode(port) + " ";
    else conn += outputNode(port) + " ";
  }
  for (double v : supplies) supplyList += num(v) + " ";
  if (!sources.empty()) sources.pop_back();
  if (!apply.empty()) apply.pop_back();
  if (!report.empty()) report.pop_back();
  conn.pop_back();
  supplyList.pop_back();

  DeckJob job;
  job.label = "logic " + logic.cell;
  job.deck = DeckTemplate::load("logic_dc.sp");
  job.vars = {{"COMBINED_LIB", kit.combinedLib()},
              {"CELL_NETLIST", logic.netlistPath.empty() ? kit.cellNetlist() : logic.netlistPath},
              {"PROCESS", setup.process},
              {"TEMP", num(setup.tempC)},
              {"FIRST_SUPPLY", num(supplies.front())},
              {"INPUT_SOURCES", sources},
              {"CELL_CONNECTIONS", conn},
              {"CELL", logic.cell},
              {"SUPPLIES", supplyList},
              {"VECTORS", std::to_string(size_t(1) << in.size())},
              {"APPLY_INPUTS", apply},
              {"REPORT_OUTPUTS", report}};
  job.points = static_cast<int>(supplies.size() << in.size());
  for (auto& o : logic.pins.outputs) job.measures.push_back("v_" + o);
  return job;
}

CellCheck judgeLogicDeck(const CellLogic& logic, const LogicCheckSetup& setup, const DeckResult& result) {
  const auto& in = logic.pins.inputs;
  auto supplies = logicSupplies(setup);
  size_t rows = size_t(1) << in.size();
  CellCheck check;
  check.cell = logic.cell;
  if (result.points.size() != supplies.size() * rows)
    throw Error(logic.cell + ": logic deck returned " + std::to_string(result.points.size()) + " points, expected " +
                std::to_string(supplies.size() * rows));
  for (auto& f : logic.functions) {
    auto table = BoolExpr::parse(f.function).truthTable(in);
    OutputCheck oc;
    oc.pin = f.pin;
    oc.function = f.function;
    oc.vectorsChecked = static_cast<int>(rows);
    oc.lowVddHighMin = std::nan("");
    oc.lowVddLowMax = std::nan("");
    size_t before = check.mismatches.size();
    for (size_t s = 0; s < supplies.size(); ++s) {
      double vdd = supplies[s];
      bool safe = s == 0;
      double highMin = 1e9, lowMax = -1e9;
      size_t highRow = 0, lowRow = 0;
      bool measured = true;
      for (size_t r = 0; r < rows; ++r) {
        const auto& pt = result.points[s * rows + r];
        std::string where = f.pin + " at VDD=" + num(vdd) + " V, " + vectorName(in, r);
        if (!pt.ok) {
          check.mismatches.push_back(where + ": not measured (" + pt.reason + ")");
          measured = false;
          continue;
        }
        double v = pt.values.at("v_" + f.pin), frac = v / vdd;
        bool expected = table[r];
        if (safe) {
          std::string got = num(v) + " V, expected " + (expected ? "1" : "0");
          bool isOne = frac > setup.high, isZero = frac < setup.low;
          if (!isOne && !isZero) check.mismatches.push_back(where + ": " + got + " (invalid level)");
          else if (isOne != expected) check.mismatches.push_back(where + ": " + got);
        } else if (expected && frac < highMin) {
          highMin = frac;
          highRow = r;
        } else if (!expected && frac > lowMax) {
          lowMax = frac;
          lowRow = r;
        }
      }
      if (safe || !measured) continue;
      bool hasHigh = highMin < 1e9, hasLow = lowMax > -1e9;
      oc.lowVddHighMin = hasHigh ? highMin : std::nan("");
      oc.lowVddLowMax = hasLow ? lowMax : std::nan("");
      oc.lowVddFullSwing = (!hasHigh || highMin > setup.high) && (!hasLow || lowMax < setup.low);
      if (hasHigh && hasLow && highMin <= lowMax)
        check.mismatches.push_back(f.pin + " at VDD=" + num(vdd) + " V: no threshold separates the levels: " +
                                   vectorName(in, highRow) + " (expected 1) at " + num(highMin * vdd) + " V, " +
                                   vectorName(in, lowRow) + " (expected 0) at " + num(lowMax * vdd) + " V");
    }
    oc.pass = check.mismatches.size() == before;
    check.outputs.push_back(oc);
  }
  return check;
}

std::vector<CellCheck> checkLogicInSpice(Engine& engine, const Kit& kit, const std::vector<CellLogic>& cells,
                                         const LogicCheckSetup& setup) {
  std::vector<DeckJob> jobs;
  for (auto& c : cells) jobs.push_back(logicDeckJob(kit, c, setup));
  auto results = engine.runAll(jobs, "logic");
  std::vector<CellCheck> out;
  for (size_t i = 0; i < cells.size(); ++i) out.push_back(judgeLogicDeck(cells[i], setup, results[i]));
  return out;
}

}  // namespace wudel
