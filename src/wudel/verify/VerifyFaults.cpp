// The proof's planted faults. Each one is applied to a copy of what we wrote or measured, and the
// check it must trip is re-run: the row passes when the figure leaves its tolerance (the fault is
// caught by a value on the affected arc, not by a simulator or parser error).
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <regex>
#include <sstream>

#include "wudel/char/ShippedCompare.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/logic/ShippedReference.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/HeldOut.h"
#include "wudel/verify/PlantedFaults.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/VerifyChecks.h"

namespace wudel {

namespace {

const std::string kA21oi = "sky130_fd_sc_hd__a21oi_2";
const std::string kNand3 = "sky130_fd_sc_hd__nand3_2";

// Rise and fall swapped on the a21oi_2 arc where they differ most, at the lowest VDD.
SummaryRow swapFault(RunContext& ctx, const Corner& low) {
  std::string lib = ctx.outDir + "/lib/" + low.name() + ".lib";
  std::vector<ArcTables> direct;
  auto pts = runHeldOut(ctx, *ctx.kit, low, {kA21oi}, &direct);
  auto tables = libraryTables(lib, kA21oi);
  const Arc& arc = plantRiseFallSwap(tables);
  double fig = worstHeldOutError(compareHeldOut(direct, tables, low), kA21oi, arc.relatedPin);
  std::printf("fault rise/fall swapped on a21oi_2 %s->%s at %s: held-out worst %.1f %% (tolerance 5 %%)\n",
              arc.relatedPin.c_str(), arc.pin.c_str(), low.name().c_str(), 100 * fig);
  return {"fault_swap_rise_fall_a21oi_2_" + low.name() + "_caught_worst_error", fig, 0.05, fig > 0.05};
}

// Doubled length on the series nfets driven by a21oi_2's A1, run against the correct library.
SummaryRow lengthFault(RunContext& ctx, const Corner& low) {
  // Absolute: decks resolve relative includes against their own work folder.
  std::string path = std::filesystem::absolute(ctx.outDir + "/work/faults/a21oi_2_a1_double_l.spice").string();
  makeDirs(ctx.outDir + "/work/faults");
  writeFileAtomic(path, plantA21oiA1DoubleLength(readFile(ctx.kit->cellNetlist())));
  Kit faultyKit = ctx.kit->withCellNetlist(path);
  auto pts = runHeldOut(ctx, faultyKit, low, {kA21oi}, nullptr);
  double fig = worstHeldOutError(pts, kA21oi, "A1");
  std::printf("fault doubled L on a21oi_2's A1 nfets at %s: held-out worst on A1 %.1f %% (tolerance 5 %%)\n",
              low.name().c_str(), 100 * fig);
  return {"fault_double_length_a21oi_2_A1_" + low.name() + "_caught_worst_error", fig, 0.05, fig > 0.05};
}

// Loads written in the wrong unit scale (x1000), against the shipped tables.
SummaryRow unitFault(RunContext& ctx, const Corner& shippedCorner) {
  std::string lib = ctx.outDir + "/lib/" + shippedCorner.name() + ".lib";
  double worstMedian = 0;
  bool anyFail = false;
  for (auto& cell : cellsInLibrary(ctx, shippedCorner)) {
    auto ours = libraryTables(lib, cell);
    for (auto& a : ours)
      for (auto& [n, t] : a.tables)
        for (auto& l : t.index2) l *= 1000;
    auto shipped = readShippedTables(ctx.kit->shippedLiberty(shippedCorner.name()), cell);
    for (auto& c : compareWithShipped(cell, ours, shipped)) {
      worstMedian = std::max(worstMedian, c.medianRelError);
      anyFail |= !c.pass;
    }
  }
  std::printf("fault loads x1000 at %s: worst median error against shipped %.1f %% (bound 25 %%)\n",
              shippedCorner.name().c_str(), 100 * worstMedian);
  return {"fault_load_unit_x1000_" + shippedCorner.name() + "_caught_worst_median", worstMedian, 0.25,
          anyFail && worstMedian > 0.25};
}

// The senses written for nand3_2, and the same with positive_unate planted, against its function
// derived from the netlist and the shipped cell.
std::vector<SummaryRow> senseRows(RunContext& ctx, const Corner& c) {
  auto lib = parseLibertyFile(ctx.outDir + "/lib/" + c.name() + ".lib");
  auto shipped = parseLibertyFile(ctx.kit->shippedLiberty("tt_025C_1v80"));
  auto* cell = lib->child("cell", kNand3);
  auto* ref = shipped->child("cell", kNand3);
  if (!cell || !ref) throw Error("sense check: nand3_2 missing from " + c.name() + " or the shipped library");
  std::vector<PinFunction> functions;
  std::vector<Arc> arcs;
  std::vector<std::string> inputs;
  for (auto* pin : cell->children("pin")) {
    std::string name = pin->args.at(0);
    if (pin->value("direction") == "input") inputs.push_back(name);
    if (!pin->value("function").empty()) functions.push_back({kNand3, name, pin->value("function")});
    for (auto* t : pin->children("timing")) {
      Arc a;
      a.cell = kNand3;
      a.pin = name;
      a.relatedPin = t->value("related_pin");
      a.timingSense = t->value("timing_sense");
      a.when = t->value("when");
      arcs.push_back(a);
    }
  }
  auto written = compareWithShipped(functions, arcs, inputs, *ref);
  auto planted = arcs;
  for (auto& a : planted) a.timingSense = "positive_unate";
  auto fault = compareWithShipped(functions, planted, inputs, *ref);
  std::printf("senses of nand3_2 at %s: %zu differences as written, %zu with positive_unate planted\n",
              c.name().c_str(), written.size(), fault.size());
  return {{"written_senses_nand3_2_" + c.name() + "_differences", static_cast<double>(written.size()), 0, written.empty()},
          {"fault_nand3_2_positive_unate_" + c.name() + "_caught_differences", static_cast<double>(fault.size()), 0,
           !fault.empty()}};
}

}  // namespace

void verifyPlantedFaults(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary) {
  std::vector<SummaryRow> rows;
  auto held = heldOutCorners(ctx, corners);
  auto lowest = std::min_element(held.begin(), held.end(), [](const Corner& a, const Corner& b) { return a.vdd < b.vdd; });
  if (lowest == held.end()) {
    rows.push_back({"fault_checks_need_a_corner_without_shipped_tables", 1, 0, false});
  } else {
    rows.push_back(swapFault(ctx, *lowest));
    rows.push_back(lengthFault(ctx, *lowest));
    auto s = senseRows(ctx, *lowest);
    rows.insert(rows.end(), s.begin(), s.end());
  }
  bool shippedDone = false;
  for (auto& c : corners)
    if (ctx.kit->hasShippedLiberty(c.name()) && !shippedDone) {
      rows.push_back(unitFault(ctx, c));
      shippedDone = true;
    }
  if (!shippedDone) rows.push_back({"fault_load_unit_needs_a_shipped_corner", 1, 0, false});
  upsertSummary(summary, rows);
}

}  // namespace wudel
