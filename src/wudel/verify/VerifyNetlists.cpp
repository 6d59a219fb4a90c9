// The netlist every deck simulates, cell by cell, against the kit's CDL view of the same cell
// (NetlistAudit.h): a netlist prepared wrongly (a device resized, one lost) is caught here whatever
// the tables it produced look like, since every table measured on it is consistent with it.
#include <cstdio>

#include "wudel/kit/CdlNetlist.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/util/Text.h"
#include "wudel/verify/NetlistAudit.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/VerifyChecks.h"
#include "wudel/config/Spec.h"
#include "wudel/verify/GateRows.h"

namespace wudel {

void verifyNetlists(RunContext& ctx, const std::string& summary) {
  auto simulated = CellNetlist::readFile(ctx.kit->cellNetlist());
  auto reference = readCdlFile(ctx.kit->cellCdl());
  std::vector<SummaryRow> rows;
  for (auto& cell : ctx.config.cells) {  // full names, as the configuration holds them
    auto ref = reference.find(cell);
    if (ref == reference.end()) {
      std::fprintf(stderr, "verify: netlist of %s: not in the kit's CDL %s\n", cell.c_str(), ctx.kit->cellCdl().c_str());
      rows.push_back(countRow("netlist_" + shortCellName(cell) + "_not_in_cdl", 1));
      continue;
    }
    for (auto& r : auditNetlist(simulated.cell(cell), ref->second)) {
      const std::string what = r.pin.empty() ? "devices" : r.pin + "_gates";
      if (r.widthDifferenceUm > spec().bounds.netlistWidthDifferenceUm)
        std::fprintf(stderr, "verify: netlist of %s: %s differ from the kit's CDL by %.4g um of width\n", cell.c_str(),
                     what.c_str(), r.widthDifferenceUm);
      rows.push_back(netlistRow("netlist_" + shortCellName(cell) + "_" + what + "_width_difference_um", r.widthDifferenceUm));
    }
  }
  upsertSummary(summary, rows);
}

}  // namespace wudel
