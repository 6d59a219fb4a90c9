// wudel extract: the sign-off of the cells' netlists. With `netlist: extracted` the extraction, the
// port-order check and Netgen LVS run before any subcommand (apps/wudel.cpp hands every deck the
// netlist only once they pass, src/wudel/extract/NetlistSource.h); this step prints their verdicts
// and names the lvs rows among the families the run's summary must hold, so that the sign-off can
// be judged (scripts/unmet_check.sh) on a run that does not reach `wudel verify`.
#include <cstdio>

#include "wudel/cli/Command.h"
#include "wudel/report/CsvTable.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/Families.h"

namespace wudel {

namespace {

int runExtract(RunContext& ctx) {
  // Plain netlists of a library without a SPICE netlist (sky130_fd_sc_hdll) are signed off too.
  if (signOffFamilies(ctx.config).empty()) {
    std::printf("extract: netlist plain (the kit's schematic netlist): nothing to extract or sign off\n");
    return 0;
  }
  const std::string lvs = ctx.outDir + "/extract/lvs.csv";
  CsvTable t = readCsv(lvs);
  if (t.rows.empty()) throw Error("no " + lvs + ": the sign-off did not run");
  for (size_t r = 0; r < t.rows.size(); ++r)
    std::printf("extract: %-10s port order differences %s, Netgen %s (%s devices against %s, parallel fingers merged)\n",
                t.at(r, "cell").c_str(), t.at(r, "port_order_differences").c_str(),
                t.at(r, "netgen_match") == "true" ? "match" : "MISMATCH", t.at(r, "layout_devices").c_str(),
                t.at(r, "schematic_devices").c_str());
  makeDirs(ctx.outDir + "/verify");
  mergeFamilies(ctx.outDir + "/verify/families.csv", signOffFamilies(ctx.config));
  return 0;
}

const CommandRegistrar reg({"extract",
                            "the cells' netlists: plain, or extracted from the kit's layout by Magic and signed off by Netgen",
                            "With netlist: extracted, writes DIR/extract/cells.spice (every simulated cell's extraction),\n"
                            "and with cells of a library that ships no SPICE netlist (sky130_fd_sc_hdll) the sign-off of\n"
                            "its converted CDL against its GDS on plain netlists too;\n"
                            "DIR/extract/lvs.csv (port order and Netgen's verdict per cell), rows lvs_<cell>_* of\n"
                            "DIR/verify/summary.csv and their families in DIR/verify/families.csv. The extraction is\n"
                            "cached by the hash of the .mag, the tech file and Magic's version (CACHE/extract).",
                            runExtract, 5});

}  // namespace

}  // namespace wudel
