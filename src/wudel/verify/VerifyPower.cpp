// Part of the proof's tool reads (the design notes, section "The proof we owe", item 4): OpenSTA's
// report_power on sta/path4.v reads each corner's merged
// library's internal_power, leakage and pin capacitances with no error and no warning.
#include <cstdio>
#include <string>

#include "wudel/util/Error.h"
#include "wudel/verify/PowerCheck.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/VerifyChecks.h"
#include "wudel/config/Spec.h"
#include "wudel/verify/GateRows.h"

namespace wudel {

void verifyPower(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary) {
  std::vector<SummaryRow> rows;
  for (auto& c : corners) {
    std::string lib = ctx.outDir + "/lib/" + c.name() + ".lib";
    const std::string name = "sta_report_power_path4_" + c.name() + "_problems";
    std::vector<double> s1, s2, l1, l2;
    try {
      libraryIndex(lib, "sky130_fd_sc_hd__nand3_2", s1, s2);
      libraryIndex(lib, "sky130_fd_sc_hd__buf_8", l1, l2);
    } catch (const Error& e) {
      std::fprintf(stderr, "verify: report_power at %s not run: %s\n", c.name().c_str(), e.what());
      rows.push_back(countRow(name, 1));
      continue;
    }
    // A slew and load inside the corner's grid; a clock period of the spec's multiple of its largest
    // slew, so that the path settles within a cycle at every VDD (the tables' slews follow the delay).
    double slew = s1[s1.size() / 2], load = l2[l2.size() / 2], period = spec().sta.powerPeriodLargestSlews * s1.back();
    auto r = staReportPower(lib, ctx.outDir + "/work/tools", slew, load, period);
    for (auto& p : r.problems) std::fprintf(stderr, "verify: report_power on %s: %s\n", lib.c_str(), p.c_str());
    if (r.total)
      std::printf("report_power path4 %s: internal %.4g W, switching %.4g W, leakage %.4g W, total %.4g W\n",
                  c.name().c_str(), *r.internal, *r.switching, *r.leakage, *r.total);
    size_t problems = r.problems.size() + (r.clean() || !r.problems.empty() ? 0 : 1);
    rows.push_back(countRow(name, static_cast<double>(problems)));
  }
  upsertSummary(summary, rows);
}

}  // namespace wudel
