// The wire paths of `wudel verify` (src/wudel/wire/WirePathGate.h) at every corner whose process
// the spec pairs with an RC corner: rows in verify/summary.csv, every measurement in
// verify/wire_paths.csv.
#include <cstdio>

#include "wudel/config/Spec.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/GateRows.h"
#include "wudel/verify/VerifyChecks.h"
#include "wudel/wire/WirePathGate.h"

namespace wudel {

WireSpec verifiedWire() {
  WireSpec w;
  w.layer = spec().wires.pathLayer;
  w.lengthUm = spec().wires.pathLengthUm;
  return w;
}

void verifyWirePaths(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary) {
  auto cells = CellNetlist::readFile(ctx.kit->cellNetlist());
  auto header = readLibertyHeader(ctx.kit->shippedLiberty("tt_025C_1v80"));
  const WireSpec wire = verifiedWire();
  const std::string driver = kWirePathDriver;
  const std::string pathName = wirePathDescription(driver, wire).name;
  std::vector<SummaryRow> rows;
  std::vector<PathGateLibrary> libs;
  for (auto& c : corners) {
    std::string lib = ctx.outDir + "/lib/" + c.name() + ".lib";
    // The input edge and slew as the path gates drive theirs: the declared edge at inv_1's
    // between-index slew.
    try {
      std::vector<double> s1, s2;
      libraryIndex(lib, "sky130_fd_sc_hd__inv_1", s1, s2);
      double slew = pathGateInputSlew(s1);
      libs.push_back({c, lib, slew, declaredInputEdge(lib, slew, header, ctx.config.inputWaveform)});
    } catch (const Error& e) {
      std::fprintf(stderr, "verify: wire paths at %s not checked: %s\n", c.name().c_str(), e.what());
      for (const char* family : {"wire_paths_", "wire_spef_", "wire_sdf_"})
        rows.push_back(countRow(family + c.name() + "_" + pathName + "_no_input_edge", 1));
    }
  }
  auto results = timeWirePaths(*ctx.engine, *ctx.kit, cells, header, libs, driver, wire, ctx.outDir + "/work/wires");
  std::string csv = "corner,path,rc_corner,segments,wire_ohm,wire_pf,edge,slew_ns,sta_ns,spice_ns,rel_error,sta_sdf_ns,"
                    "spice_out_slew_ns,sta_out_slew_ns,spef_problems,sdf_write_problems,sdf_read_problems,flag\n";
  for (auto& r : results) {
    for (auto* e : {&r.rise, &r.fall}) {
      bool rise = e == &r.rise;
      auto sta = [&](double v) { return r.sta.ran ? csvNumber(v) : std::string(); };
      auto spice = [&](double v) { return e->measured ? csvNumber(v) : std::string(); };
      csv += csvField(e->corner.name()) + "," + csvField(e->path) + "," + csvField(r.rcCorner) + "," +
             std::to_string(r.ladder.segments) + "," + csvNumber(r.ladder.totalOhm) + "," + csvNumber(r.ladder.totalPf) + "," +
             e->edge + "," + csvNumber(e->slewNs) + "," + sta(e->staNs) + "," + spice(e->spiceNs) + "," +
             spice(e->relError()) + "," + sta(rise ? r.sta.sdf.riseNs : r.sta.sdf.fallNs) + "," + spice(e->spiceSlewNs) + "," +
             sta(e->staSlewNs) + "," + std::to_string(r.sta.spefProblems.size()) + "," +
             std::to_string(r.sta.sdfWriteProblems.size()) + "," + std::to_string(r.sta.sdfReadProblems.size()) + "," +
             csvField(e->flag) + "\n";
      if (e->measured)
        std::printf("wire paths %s %s (rc %s, %d segments, %.4g ohm, %.4g pF) %s: sta %.5g ns, spice %.5g ns (%+.2f %%)\n",
                    e->corner.name().c_str(), e->path.c_str(), r.rcCorner.c_str(), r.ladder.segments, r.ladder.totalOhm,
                    r.ladder.totalPf, e->edge.c_str(), e->staNs, e->spiceNs, 100 * e->relError());
      else
        std::fprintf(stderr, "verify: wire paths %s %s %s not measured: %s\n", e->corner.name().c_str(), e->path.c_str(),
                     e->edge.c_str(), e->flag.c_str());
    }
    for (auto& row : wirePathRows(r)) rows.push_back(row);
  }
  makeDirs(ctx.outDir + "/verify");
  writeFileAtomic(ctx.outDir + "/verify/wire_paths.csv", csv);
  upsertSummary(summary, rows);
}

}  // namespace wudel
