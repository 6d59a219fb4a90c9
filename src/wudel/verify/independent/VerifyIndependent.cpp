// The independent check: each Liberty entry type of every configured cell at every corner held
// against ngspice runs of decks of its own (templates/verify/) and OpenSTA's own lookup of the
// library, sharing nothing with the characteriser's decks or measuring code.
#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <map>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/VerifyChecks.h"
#include "wudel/mc/McPlan.h"
#include "wudel/liberty/LoadModelNote.h"
#include "wudel/verify/independent/Footprints.h"
#include "wudel/verify/independent/Judge.h"
#include "wudel/verify/independent/LimitsReport.h"
#include "wudel/config/Spec.h"
#include "wudel/verify/independent/Lvf.h"
#include "wudel/util/Text.h"

namespace wudel {

namespace {

struct Pending {
  std::string cell, libPath;
  independent::LibraryCell lib;
  independent::CellDecks decks;
  independent::CellMeasurement m;
};

}  // namespace

void verifyIndependent(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary) {
  using namespace independent;
  std::vector<SummaryRow> rows;
  std::string csv = judgementCsvHeader();
  auto nl = CellNetlist::readFile(ctx.kit->cellNetlist());
  const std::string inv1 = "sky130_fd_sc_hd__inv_1";
  std::map<std::string, std::map<std::string, std::string>> footprints;  // cell -> corner -> cell_footprint
  std::vector<LimitComparison> limits;
  std::string footprintCsv = "corner,cell_a,cell_b,same_footprint,same_function\n";
  for (auto& c : corners) {
    const std::string libPath = ctx.outDir + "/lib/" + c.name() + ".lib";
    std::vector<Pending> cells;
    std::vector<FootprintCell> footprintCells;
    std::vector<DeckJob> jobs;
    ReceiverUnit unit;
    std::string unitProblem;
    try {
      auto inv = readLibraryCell(libPath, inv1);
      const Pin* a = inv.pin("A");
      if (a) unit = {a->riseCapacitance, a->fallCapacitance};
      if (!(unit.rise > 0 && unit.fall > 0)) unitProblem = "inv_1 A has no rise/fall capacitance";
    } catch (const std::exception& e) {
      unitProblem = e.what();
    }
    // A library measured into capacitors needs no receiver unit; one that states no model fails
    // each cell below (readLibraryCell).
    try {
      if (loadModelOfLibrary(libPath) == "capacitor") unitProblem.clear();
    } catch (const std::exception&) {
    }
    for (auto& cell : ctx.config.cells) {
      const std::string base = "independent_" + c.name() + "_" + shortCellName(cell);
      if (!unitProblem.empty()) {
        // The load index means inv_1 pins: without inv_1's capacitance no load can be built.
        std::fprintf(stderr, "verify: independent %s %s: no receiver unit (%s)\n", c.name().c_str(), shortCellName(cell).c_str(), unitProblem.c_str());
        rows.push_back({base + "_not_run_without_inv_1_capacitance", 1, 0, false});
        continue;
      }
      try {
        Pending p;
        p.cell = cell;
        p.libPath = libPath;
        p.lib = readLibraryCell(libPath, cell);
        p.m.corner = c.name();
        p.m.cell = shortCellName(cell);
        p.m.arcs = arcsFromFunctions(p.lib);
        p.decks = cellDecks(*ctx.kit, nl.cell(cell), nl.cell(inv1), p.lib, p.m.arcs, unit, c.process);
        jobs.push_back(p.decks.arcs);
        jobs.push_back(p.decks.statics);
        cells.push_back(std::move(p));
      } catch (const std::exception& e) {
        std::fprintf(stderr, "verify: independent %s %s: %s\n", c.name().c_str(), shortCellName(cell).c_str(), e.what());
        rows.push_back({base + "_not_run", 1, 0, false});
      }
    }
    // Every deck at the default priority: the engine starts a batch's decks by priority, but its
    // workers take them in the order given, so a batch out of priority order waits on itself.
    auto results = ctx.engine->runAll(jobs, "independent " + c.name());
    for (size_t i = 0; i < cells.size(); ++i) {
      auto& p = cells[i];
      const std::string base = "independent_" + c.name() + "_" + p.m.cell;
      try {
        p.m.arcRuns = p.decks.arcRuns;
        readArcResults(results[2 * i], p.m.arcRuns, p.lib.slewDerate);
        p.m.limitRuns = p.decks.limitRuns;
        readArcResults(results[2 * i], p.m.limitRuns, p.lib.slewDerate, p.decks.arcRuns.size());
        p.m.caps = p.decks.capRuns;
        p.m.leaks = p.decks.leakRuns;
        readStaticsResults(results[2 * i + 1], p.m.leaks, p.m.caps, p.lib.vdd);
        p.m.sta = staLookup(p.libPath, p.lib, p.m.arcRuns, ctx.outDir + "/work/independent/" + c.name() + "/" + p.m.cell);
        auto j = judgeCell(p.lib, p.m);
        rows.insert(rows.end(), j.rows.begin(), j.rows.end());
        csv += j.csv;
        footprintCells.push_back({p.cell, p.lib.footprint, p.lib.inputs(), p.lib.outputs(), p.m.leaks});
        footprints[p.cell][c.name()] = p.lib.footprint;
        auto lc = compareLimits(c.name(), p.lib, ctx.kit->shippedLiberty("tt_025C_1v80"));
        limits.insert(limits.end(), lc.begin(), lc.end());
        for (auto& r : j.rows)
          if (r.name.find("worst_abs_rel_error") != std::string::npos)
            std::printf("independent %s %s: %s %.2f %%\n", c.name().c_str(), p.m.cell.c_str(), r.name.substr(base.size() + 1).c_str(), 100 * r.figure);
      } catch (const std::exception& e) {
        std::fprintf(stderr, "verify: independent %s %s: %s\n", c.name().c_str(), p.m.cell.c_str(), e.what());
        rows.push_back({base + "_not_judged", 1, 0, false});
      }
    }
    // A cell that could not be judged has no truth table: it is counted among the not measured.
    for (auto& p : cells)
      if (std::none_of(footprintCells.begin(), footprintCells.end(), [&](const FootprintCell& f) { return f.cell == p.cell; }))
        footprintCells.push_back({p.cell, p.lib.footprint, {}, {}, {}});
    for (auto& r : judgeFootprints(c.name(), footprintCells, &footprintCsv)) rows.push_back(r);
  }
  rows.push_back(judgeFootprintsAcrossCorners(footprints));
  for (auto& r : driveRatioRows(limits)) {
    rows.push_back(r);
    std::printf("limits: %s %g (bound >= %g)\n", r.name.c_str(), r.figure, r.bound);
  }
  writeFileAtomic(ctx.outDir + "/verify/independent.csv", csv);
  writeFileAtomic(ctx.outDir + "/verify/footprints.csv", footprintCsv);
  writeFileAtomic(ctx.outDir + "/verify/limits.csv", limitsCsv(limits));
  upsertSummary(summary, rows);
}

void verifyIndependentLvf(RunContext& ctx, const std::string& summary) {
  using namespace independent;
  std::vector<SummaryRow> rows;
  std::string csv = lvfCsvHeader();
  auto nl = CellNetlist::readFile(ctx.kit->cellNetlist());
  const std::string inv1 = "sky130_fd_sc_hd__inv_1";
  McPlan plan = mcPlan(ctx.config);
  if (std::find(plan.cells.begin(), plan.cells.end(), inv1) == plan.cells.end()) return;
  for (auto& c : plan.corners) {
    const std::string base = "independent_lvf_" + c.name() + "_inv_1";
    // The LVF the written library carries (wudel mc writes it for the one-input cells this judges).
    const std::string libPath = ctx.outDir + "/lib/" + c.name() + ".lib";
    try {
      if (!std::filesystem::exists(libPath)) throw Error("no " + libPath + ": run wudel char and wudel mc first");
      auto lib = readLibraryCell(libPath, inv1);
      auto lvf = readLvf(libPath, inv1);
      // The load's unit: inv_1 A's written pin capacitances (a load C is C / unit receivers).
      const Pin* a = lib.pin("A");
      if (!a) throw Error("no pin A of inv_1 in " + libPath);
      auto d = lvfDecks(*ctx.kit, nl.cell(inv1), nl.cell(inv1), lib, lvf, c.process, a->riseCapacitance, a->fallCapacitance);
      auto results = ctx.engine->runAll(d.jobs, "independent LVF " + c.name());
      const bool positive = !lib.timing.empty() && lib.timing[0].sense == "positive_unate";
      auto j = judgeLvf(c.name(), "inv_1", lvf, d.runs, readLvfResults(results, d.runs, lib.slewDerate, positive),
                        ctx.config.mc.samples, spec().sta.pocvCheckedZ);
      rows.insert(rows.end(), j.rows.begin(), j.rows.end());
      csv += j.csv;
      for (auto& r : j.rows) std::printf("independent LVF %s inv_1: %s %g\n", c.name().c_str(), r.name.substr(base.size() + 1).c_str(), r.figure);
    } catch (const std::exception& e) {
      std::fprintf(stderr, "verify: independent LVF %s inv_1: %s\n", c.name().c_str(), e.what());
      rows.push_back({base + "_not_run", 1, 0, false});
    }
  }
  writeFileAtomic(ctx.outDir + "/verify/independent_lvf.csv", csv);
  upsertSummary(summary, rows);
}

}  // namespace wudel
