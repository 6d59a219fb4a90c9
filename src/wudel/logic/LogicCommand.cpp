// wudel logic: functions from the transistors, proved by exhaustive DC simulation, arcs per output,
// and the shipped Liberty as an independent reference.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "wudel/cli/Command.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/logic/Arcs.h"
#include "wudel/logic/LogicSimulation.h"
#include "wudel/logic/ShippedReference.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

namespace {

// The kit's reference corner for functions and arc senses (they do not change across corners).
const char* kReferenceCorner = "tt_025C_1v80";

std::string fmt(double v) {
  if (std::isnan(v)) return "";
  std::ostringstream s;
  s.precision(4);
  s << v;
  return s.str();
}

std::string sideInputsText(const Arc& a, const std::vector<std::string>& order) {
  std::string s;
  for (auto& p : order) {
    auto it = a.sideInputs.find(p);
    if (it == a.sideInputs.end()) continue;
    if (!s.empty()) s += ' ';
    s += p + "=" + (it->second ? "1" : "0");
  }
  return s;
}

int runLogic(RunContext& ctx) {
  const Config& cfg = ctx.config;
  LogicCheckSetup setup;
  setup.process = std::find(cfg.processes.begin(), cfg.processes.end(), "tt") != cfg.processes.end()
                      ? "tt" : cfg.processes.front();
  setup.tempC = std::find(cfg.temperatures.begin(), cfg.temperatures.end(), 25.0) != cfg.temperatures.end()
                    ? 25.0 : cfg.temperatures.front();
  setup.lowVdd = *std::min_element(cfg.vdd.begin(), cfg.vdd.end());

  auto netlist = CellNetlist::readFile(ctx.kit->cellNetlist());
  std::vector<CellLogic> cells;
  std::vector<std::vector<Arc>> arcs;
  for (auto& name : cfg.cells) {
    cells.push_back(analyseCell(netlist.cell(name)));
    arcs.push_back(enumerateArcs(netlist.cell(name), cells.back().functions));
  }
  auto checks = checkLogicInSpice(*ctx.engine, *ctx.kit, cells, setup);

  auto shippedLib = parseLibertyFile(ctx.kit->shippedLiberty(kReferenceCorner));
  std::vector<std::string> failures;
  std::string fcsv = "cell,pin,function,vectors_checked,pass,low_vdd,low_vdd_full_swing,low_vdd_min_high,low_vdd_max_low,shipped_match\n";
  std::string acsv = "cell,related_pin,pin,timing_sense,when,side_inputs\n";
  for (size_t i = 0; i < cells.size(); ++i) {
    const auto& c = cells[i];
    std::vector<std::string> ref;
    if (auto* g = shippedLib->child("cell", c.cell)) ref = compareWithShipped(c.functions, arcs[i], c.pins.inputs, *g);
    else ref.push_back(c.cell + ": not in the shipped " + std::string(kReferenceCorner) + " library");
    for (auto& o : checks[i].outputs) {
      bool refOk = true;
      for (auto& r : ref) refOk &= r.find(": " + o.pin + " ") == std::string::npos;
      fcsv += c.cell + "," + o.pin + "," + o.function + "," + std::to_string(o.vectorsChecked) + "," +
              (o.pass ? "1" : "0") + "," + fmt(setup.lowVdd) + "," + (o.lowVddFullSwing ? "1" : "0") + "," +
              fmt(o.lowVddHighMin) + "," + fmt(o.lowVddLowMax) + "," + (ref.empty() ? "1" : refOk ? "arcs differ" : "0") + "\n";
    }
    for (auto& a : arcs[i])
      acsv += c.cell + "," + a.relatedPin + "," + a.pin + "," + a.timingSense + "," + a.when + "," +
              sideInputsText(a, c.pins.inputs) + "\n";
    for (auto& m : checks[i].mismatches) failures.push_back(c.cell + ": " + m);
    for (auto& r : ref) failures.push_back(r);
  }
  makeDirs(ctx.outDir + "/logic");
  writeFileAtomic(ctx.outDir + "/logic/functions.csv", fcsv);
  writeFileAtomic(ctx.outDir + "/logic/arcs.csv", acsv);
  if (!failures.empty())
    throw Error("logic: " + failures.front() +
                (failures.size() > 1 ? " (and " + std::to_string(failures.size() - 1) + " more; see logic/functions.csv)" : ""));
  std::fprintf(stderr, "logic: %zu cells, functions proved at %s V and %s V, arcs agree with %s\n", cells.size(),
               fmt(setup.safeVdd).c_str(), fmt(setup.lowVdd).c_str(), kReferenceCorner);
  return 0;
}

const CommandRegistrar reg({"logic", "derive each cell's function and arcs from its transistors and prove them in ngspice",
                            "Writes logic/functions.csv (cell,pin,function,vectors_checked,pass,...) and\n"
                            "logic/arcs.csv (cell,related_pin,pin,timing_sense,when,side_inputs). Every input\n"
                            "vector is simulated (DC) at 1.8 V and at the lowest configured VDD; at 1.8 V an output\n"
                            "above 90 % of VDD is 1, below 10 % is 0, anything between is an error. Exits 1 on any\n"
                            "mismatch, including a function or arc sense that differs from the shipped Liberty.",
                            runLogic, 20});

}  // namespace
}  // namespace wudel
