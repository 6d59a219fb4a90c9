// The written Liberty's logic against the kit's: each cell's functions (as truth tables) and the
// (related_pin, pin, timing_sense) of its timing groups, read back from the merged library of every
// corner and compared with the same cell of the shipped tt_025C_1v80 library. The logic command
// proves what is derived from the netlist; this proves what the writer put on disk.
#include <cstdio>

#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/Kit.h"
#include "wudel/logic/ShippedReference.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/VerifyChecks.h"
#include "wudel/verify/GateRows.h"
#include "wudel/util/Text.h"

namespace wudel {

namespace {

// Differences between the cell as written and as shipped; a cell the kit lacks is one difference.
std::vector<std::string> writtenAgainstShipped(const LibertyGroup& written, const LibertyGroup* shipped) {
  std::string cell = written.args.empty() ? "?" : written.args[0];
  if (!shipped) return {cell + ": not in the shipped tt_025C_1v80 library"};
  std::vector<PinFunction> functions;
  std::vector<Arc> arcs;
  std::vector<std::string> inputs;
  for (auto* pin : written.children("pin")) {
    std::string name = pin->args.at(0);
    if (pin->value("direction") == "input") inputs.push_back(name);
    if (!pin->value("function").empty()) functions.push_back({cell, name, pin->value("function")});
    for (auto* t : pin->children("timing")) {
      Arc a;
      a.cell = cell;
      a.pin = name;
      a.relatedPin = t->value("related_pin");
      a.timingSense = t->value("timing_sense");
      a.when = t->value("when");
      arcs.push_back(a);
    }
  }
  return compareWithShipped(functions, arcs, inputs, *shipped);
}

}  // namespace

void verifySenses(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary) {
  auto shipped = parseLibertyFile(ctx.kit->shippedLiberty("tt_025C_1v80"));
  std::vector<SummaryRow> rows;
  for (auto& c : corners) {
    auto lib = parseLibertyFile(ctx.outDir + "/lib/" + c.name() + ".lib");
    for (auto& cell : cellsInLibrary(ctx, c)) {
      auto* written = lib->child("cell", cell);
      auto problems = written ? writtenAgainstShipped(*written, shipped->child("cell", cell))
                              : std::vector<std::string>{cell + ": not in the merged library"};
      for (auto& p : problems) std::fprintf(stderr, "verify: senses at %s: %s\n", c.name().c_str(), p.c_str());
      rows.push_back(countRow("senses_" + c.name() + "_" + shortCellName(cell) + "_differences", static_cast<double>(problems.size())));
    }
  }
  upsertSummary(summary, rows);
}

}  // namespace wudel
