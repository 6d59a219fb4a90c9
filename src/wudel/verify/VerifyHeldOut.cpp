#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/util/Files.h"
#include "wudel/verify/HeldOut.h"
#include "wudel/verify/HeldOutMember.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/VerifyChecks.h"
#include "wudel/verify/GateRows.h"
#include "wudel/util/Text.h"

namespace wudel {

std::vector<HeldOutPoint> runHeldOut(RunContext& ctx, const Corner& c, const std::vector<std::string>& cells) {
  const Kit& kit = *ctx.kit;
  auto nl = CellNetlist::readFile(kit.cellNetlist());
  auto h = readLibertyHeader(ctx.kit->shippedLiberty("tt_025C_1v80"));
  HeldOutPlan plan;
  plan.corner = c;
  plan.libPath = ctx.outDir + "/lib/" + c.name() + ".lib";
  plan.cells = cells;
  plan.inputWaveform = ctx.config.inputWaveform;
  plan.loadModel = ctx.config.loadModel;
  auto direct = measureHeldOut(*ctx.engine, kit, nl, h, plan);
  std::vector<ArcTables> written;
  for (auto& cell : cells) {
    auto t = libraryTables(plan.libPath, cell);
    written.insert(written.end(), t.begin(), t.end());
  }
  return compareHeldOut(direct, written, c);
}

namespace {

std::string pointRow(const HeldOutPoint& p) {
  char buf[512];
  std::snprintf(buf, sizeof buf, "%s,%s,%s,%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g,%.5f,%s\n", shortCellName(p.cell).c_str(),
                p.relatedPin.c_str(), p.pin.c_str(), p.when.c_str(), p.table.c_str(), p.slewNs, p.loadPf, p.directNs,
                p.tableNs, p.referenceNs, p.measured ? p.relError() : NAN, p.flag.c_str());
  return buf;
}

double worstAbs(const std::vector<HeldOutPoint>& points, const std::string& cell) {
  double w = -1;
  for (auto& p : points)
    if (p.measured && p.cell == cell) w = std::max(w, std::fabs(p.relError()));
  return w;
}

}  // namespace

// The held-out points again with a family member's edge (HeldOutMember.h): its rows for
// verify/heldout_member.csv, its worst per cell printed beside the declared edge's. Reported, not
// gated; a member run that cannot run or measures no point fails its row.
std::string heldOutMemberRows(RunContext& ctx, const Corner& c, const std::vector<std::string>& cells,
                              const std::vector<HeldOutPoint>& declared, std::vector<SummaryRow>& rows) {
  const Kit& kit = *ctx.kit;
  auto nl = CellNetlist::readFile(kit.cellNetlist());
  auto h = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  HeldOutPlan plan;
  plan.corner = c;
  plan.libPath = ctx.outDir + "/lib/" + c.name() + ".lib";
  plan.cells = cells;
  plan.inputWaveform = ctx.config.inputWaveform;
  plan.loadModel = ctx.config.loadModel;
  std::string name;
  HeldOutMemberRun run;
  // Beside a declared-edge run that measured nothing there is nothing to report it against (and a
  // library whose edges could not be read says nothing of the slews a member must reach).
  size_t declaredMeasured = 0;
  for (auto& p : declared) declaredMeasured += p.measured ? 1 : 0;
  if (declaredMeasured == 0) {
    std::fprintf(stderr, "verify: held-out with a family member at %s not run: the declared edge's run measured no point\n",
                 c.name().c_str());
    rows.push_back(countRow("heldout_member_" + c.name() + "_not_run", 1));
    return "";
  }
  try {
    name = ctx.config.declaredEdge == "rule" ? heldOutMemberName(ctx.outDir + "/char/edge_rule.csv", c.name())
                                             : std::string(chainHeldOutMember());
    run = measureHeldOutMember(*ctx.engine, kit, nl, h, plan, ruleFamilyMember(name));
  } catch (const Error& e) {
    std::fprintf(stderr, "verify: held-out with a family member at %s not run: %s\n", c.name().c_str(), e.what());
    rows.push_back(countRow("heldout_member_" + c.name() + "_not_run", 1));
    return "";
  }
  std::vector<ArcTables> written;
  for (auto& cell : cells) {
    auto t = libraryTables(plan.libPath, cell);
    written.insert(written.end(), t.begin(), t.end());
  }
  auto points = compareHeldOut(run.direct, written, c);
  std::string csv;
  size_t measured = 0;
  for (auto& p : points) {
    csv += csvField(c.name()) + "," + csvField(name) + "," + pointRow(p);
    measured += p.measured ? 1 : 0;
  }
  if (measured == 0) rows.push_back(countRow("heldout_member_" + c.name() + "_no_point_measured", 1));
  for (auto& cell : cells) {
    double d = worstAbs(declared, cell), m = worstAbs(points, cell);
    std::printf("held-out %s %s: worst |err| declared edge %.2f %%, %s %.2f %% (at this corner %zu direct points left out: "
                "the member's edge does not reach their slew)\n",
                c.name().c_str(), shortCellName(cell).c_str(), 100 * d, name.c_str(), 100 * m, run.pointsLeftOut);
  }
  return csv;
}

// Cells present in a merged library (a flagged cell is left out of it and is reported by char).
std::vector<std::string> cellsInLibrary(const RunContext& ctx, const Corner& c) {
  std::vector<std::string> out;
  std::string text = readFile(ctx.outDir + "/lib/" + c.name() + ".lib");
  for (auto& cell : ctx.config.cells)
    if (text.find("cell (\"" + cell + "\")") != std::string::npos) out.push_back(cell);
  return out;
}

void verifyHeldOut(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary) {
  std::vector<SummaryRow> rows;
  // rel_error = (table_ns - direct_ns) / reference_ns (HeldOutPoint::referenceNs).
  std::string csv = "corner,cell,related_pin,pin,when,table,slew_ns,load_pf,direct_ns,table_ns,reference_ns,rel_error,flag\n";
  std::string memberCsv = "corner,member," + csv.substr(std::string("corner,").size());
  // Every corner with a library, shipped ones too: the shipped-corner comparison judges the tables
  // at the kit's index points only, never between them.
  if (corners.empty()) {
    std::fprintf(stderr, "verify: held-out not run: no corner has a library\n");
    rows.push_back(countRow("heldout_needs_a_corner_with_a_library", 1));
  }
  auto nl = CellNetlist::readFile(ctx.kit->cellNetlist());
  for (auto& c : corners) {
    const std::string lib = ctx.outDir + "/lib/" + c.name() + ".lib";
    auto cells = cellsInLibrary(ctx, c);
    for (auto& cell : ctx.config.cells)
      if (std::find(cells.begin(), cells.end(), cell) == cells.end()) {
        std::fprintf(stderr, "verify: held-out %s %s: not in %s\n", c.name().c_str(), shortCellName(cell).c_str(), lib.c_str());
        rows.push_back(countRow("heldout_" + c.name() + "_" + shortCellName(cell) + "_not_in_library", 1));
      }
    auto points = runHeldOut(ctx, c, cells);
    if (ctx.config.inputWaveform == "driver") memberCsv += heldOutMemberRows(ctx, c, cells, points, rows);
    std::map<std::string, std::vector<double>> perCell;
    std::map<std::string, size_t> flagged;
    for (auto& p : points) {
      char buf[512];
      std::snprintf(buf, sizeof buf, "%s,%s,%s,%s,%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g,%.5f,%s\n", c.name().c_str(),
                    shortCellName(p.cell).c_str(), p.relatedPin.c_str(), p.pin.c_str(), p.when.c_str(), p.table.c_str(),
                    p.slewNs, p.loadPf, p.directNs, p.tableNs, p.referenceNs, p.measured ? p.relError() : NAN,
                    p.flag.c_str());
      csv += buf;
      if (p.measured) perCell[p.cell].push_back(p.relError());
      else ++flagged[p.cell];
    }
    for (auto& cell : cells) {
      const std::string base = "heldout_" + c.name() + "_" + shortCellName(cell);
      // An arc the netlist has and the library lacks has no table to look up: never measured, so
      // counted here rather than left out of the figure.
      size_t missingArcs = arcsMissingFromLibrary(nl.cell(cell), lib).size();
      if (missingArcs) rows.push_back(countRow(base + "_arcs_missing_from_library", static_cast<double>(missingArcs)));
      if (flagged[cell]) rows.push_back(countRow(base + "_flagged_points", static_cast<double>(flagged[cell])));
      auto& e = perCell[cell];
      auto row = heldOutRow(base, e);
      if (e.empty()) {
        std::fprintf(stderr, "verify: held-out %s %s: no point measured\n", c.name().c_str(), shortCellName(cell).c_str());
      } else {
        std::vector<double> a;
        for (double x : e) a.push_back(std::fabs(x));
        std::sort(a.begin(), a.end());
        std::printf("held-out %s %s: %zu points, median |err| %.2f %%, worst %.2f %%, %zu flagged, %zu arcs missing\n",
                    c.name().c_str(), shortCellName(cell).c_str(), a.size(), 100 * a[a.size() / 2], 100 * a.back(),
                    flagged[cell], missingArcs);
      }
      rows.push_back(row);
    }
  }
  writeFileAtomic(ctx.outDir + "/verify/heldout.csv", csv);
  if (ctx.config.inputWaveform == "driver") writeFileAtomic(ctx.outDir + "/verify/heldout_member.csv", memberCsv);
  upsertSummary(summary, rows);
}

}  // namespace wudel
