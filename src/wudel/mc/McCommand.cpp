// `wudel mc`: local-mismatch Monte Carlo of the configured cells, quantiles CSV and LVF groups.
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <cstdio>
#include <fstream>
#include <memory>
#include <sstream>

#include "wudel/char/DriverWaveform.h"
#include "wudel/edge/DeclaredEdge.h"
#include "wudel/char/IndexGrid.h"
#include "wudel/char/ReceiverLoad.h"
#include "wudel/cli/Command.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/mc/McArcs.h"
#include "wudel/mc/McPlan.h"
#include "wudel/mc/Lvf.h"
#include "wudel/mc/LvfLiberty.h"
#include "wudel/mc/McReport.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

namespace {

int runMc(RunContext& ctx) {
  const Config& cfg = ctx.config;
  auto netlist = CellNetlist::readFile(ctx.kit->cellNetlist());
  auto header = readLibertyHeader(ctx.kit->shippedLiberty("tt_025C_1v80"));
  McPlan plan = mcPlan(cfg);
  std::string dir = ctx.outDir + "/mc";
  makeDirs(dir + "/samples");
  makeDirs(dir + "/lvf");
  // The corner's own NLDM grid (from char's cached fo4 deck), so LVF points are NLDM points.
  auto grids = cornerGrids(*ctx.engine, *ctx.kit, cfg);
  makeDirs(dir + "/lvf_lib");
  // LVF enters the written libraries for the cells whose LVF the independent Monte Carlo check of
  // `wudel verify` judges (one-input cells: src/wudel/verify/independent/Lvf.h), where a miss fails
  // the proof; every other cell's is withheld, a comment with the reason in each timing group, and
  // goes to mc/lvf_lib/<corner>.lib (read by the statistical path check) only.
  std::vector<Withheld> withheld;
  for (auto& cellName : plan.cells)
    if (netlist.cell(cellName).signalPorts().size() != 2)
      withheld.push_back({cellName, "lvf", "*",
                          "no independent Monte Carlo check of a cell with more than one input judges its LVF yet (UNMET.md, LVF)"});
  std::vector<McCsvBlock> blocks;
  std::vector<std::unique_ptr<McCellRun>> runs;
  std::vector<std::unique_ptr<McCellStats>> allStats;
  std::vector<std::string> notes;
  double cpu = 0;
  int failed = 0;
  for (auto& corner : plan.corners) {
    const CornerGrid& nldm = grids.at(corner.name());
    // A planned corner that cannot run fails the step: the statistical path check and the report
    // would otherwise read a Monte Carlo that never ran.
    if (!nldm.flag.empty()) {
      notes.push_back(corner.name() + ": no index grid (" + nldm.flag + "), no Monte Carlo");
      ++failed;
      continue;
    }
    McGrid grid = mcGrid(nldm);
    const std::string merged = ctx.outDir + "/lib/" + corner.name() + ".lib", candidate = dir + "/lvf_lib/" + corner.name() + ".lib";
    std::filesystem::remove(candidate);
    if (!std::filesystem::exists(merged)) {
      notes.push_back(corner.name() + ": no Monte Carlo: no " + merged + " (run wudel char first)");
      ++failed;
      continue;
    }
    std::filesystem::copy_file(merged, candidate);
    // The edges the NLDM tables were measured with: the ones the library declares, at the rows of
    // the LVF subgrid (index points of its own, so the declared rows themselves).
    std::optional<InputEdges> edges;
    std::optional<ReceiverLoad> receivers;
    if (cfg.inputWaveform == "driver") {
      edges = libraryInputEdges(merged, grid.slews, header);
      if (!edges->flag.empty()) {
        notes.push_back(corner.name() + ": no Monte Carlo: " + edges->flag);
        ++failed;
        continue;
      }
    }
    // The load the tables were measured into (load_model): receiving gates take their unit from the
    // same pin_cap_eff.sp job as char's at this corner (its cache); a capacitor needs none.
    if (cfg.loadModel == "gates") {
      try {
        receivers = measureReceiverUnits(*ctx.engine, *ctx.kit, netlist, header,
                                         {receiverUnitJob(corner, nldm.slews, nldm.loads)}).at(0);
      } catch (const Error& e) {
        notes.push_back(corner.name() + ": no Monte Carlo: " + e.what());
        ++failed;
        continue;
      }
    }
    for (auto& cellName : plan.cells) {
      const Subckt& cell = netlist.cell(cellName);
      auto arcs = mcArcs(cell);
      auto run = std::make_unique<McCellRun>();
      try {
        *run = runMcCell(*ctx.engine, *ctx.kit, netlist, header, cell, corner, arcs, grid, cfg.mc.samples, cfg.mc.seed,
                         edges, receivers);
      } catch (const Error& e) {
        // One cell's failed nominal must not cost the others their Monte Carlo; exit status says it.
        notes.push_back(cellName + " " + corner.name() + ": no Monte Carlo: " + e.what());
        ++failed;
        continue;
      }
      auto stats = std::make_unique<McCellStats>(analyse(*run, header.timeScale, lvfSigmaZ()));
      blocks.push_back({*run, *stats});
      cpu += run->ngspiceCpuSeconds;
      writeFileAtomic(dir + "/samples/" + corner.name() + "__" + cellName + ".csv", samplesCsv(*run, header.timeScale));
      std::string lib;
      for (auto& a : stats->lvf)
        lib += "/* " + a.arc.relatedPin + " -> " + a.arc.pin + " " + a.arc.timingSense + " */\n" +
               lvfLibertyGroups(a, lvfTemplateName(grid.slews.size(), grid.loads.size()), "  ");
      writeFileAtomic(dir + "/lvf/" + corner.name() + "__" + cellName + ".lvf", lib);
      std::string libDir = ctx.outDir + "/lib/" + corner.name();
      attachLvfToFile(libDir + "/" + cellName + ".lib", cellName, stats->lvf, &notes, withheld, corner.name());
      attachLvfToFile(libDir + ".lib", cellName, stats->lvf, &notes, withheld, corner.name());
      attachLvfToFile(candidate, cellName, stats->lvf, &notes);
      std::printf("mc %s %s: %d samples, %zu outlier value(s) run again tighter, %.0f ngspice cpu s\n", cellName.c_str(),
                  corner.name().c_str(), cfg.mc.samples, run->outliers.size(), run->ngspiceCpuSeconds);
      runs.push_back(std::move(run));
      allStats.push_back(std::move(stats));
    }
  }
  std::string noteText;
  for (auto& n : notes) {
    std::fprintf(stderr, "mc: %s\n", n.c_str());
    noteText += n + "\n";
  }
  writeFileAtomic(dir + "/lvf_notes.txt", noteText.empty() ? "every LVF arc went into its timing group\n" : noteText);
  std::printf("mc: %.0f ngspice cpu s in all (%.0f s on 2 workers)\n", cpu, cpu / 2);
  writeFileAtomic(dir + "/quantiles.csv", quantilesCsv(blocks));
  std::vector<std::pair<const McCellRun*, const McCellStats*>> pairs;
  std::vector<const McCellRun*> plain;
  for (size_t k = 0; k < runs.size(); ++k) {
    pairs.push_back({runs[k].get(), allStats[k].get()});
    plain.push_back(runs[k].get());
  }
  writeFileAtomic(dir + "/lvf_ci.csv", lvfIntervalsCsv(pairs, header.timeScale));
  writeFileAtomic(dir + "/outliers.csv", outliersCsv(plain, header.timeScale));
  writeFileAtomic(dir + "/nominal.csv", nominalCsv(plain, header.timeScale));
  std::printf("wrote %s/quantiles.csv\n", dir.c_str());
  if (failed) std::fprintf(stderr, "mc: %d cell/corner run(s) failed, see %s/lvf_notes.txt\n", failed, dir.c_str());
  return failed ? 1 : 0;
}

const CommandRegistrar reg({"mc", "local-mismatch Monte Carlo: delay quantiles, skew and LVF tables",
                            "Writes mc/quantiles.csv (per cell, arc, edge, VDD, grid point: quantiles, mean, sigma,\n"
                            "skewness, samples, 95 % intervals), mc/samples/<corner>__<cell>.csv (every sample),\n"
                            "mc/lvf_ci.csv (each LVF statistic with its 95 % bootstrap interval), mc/outliers.csv (samples\n"
                            "beyond 3x their point's median, run again at a tighter step), mc/nominal.csv (the nominal\n"
                            "sample, which verify holds to the NLDM tables), mc/lvf/<corner>__<cell>.lvf (the LVF groups of\n"
                            "each arc as Liberty text) and mc/lvf_lib/<corner>.lib (lib/<corner>.lib written by `wudel\n"
                            "char`, run it first, with every cell's groups: read by the statistical path check). The written\n"
                            "libraries get the LVF of the cells the independent check of `wudel verify` judges (one-input\n"
                            "cells); the others' timing groups get a comment that theirs is withheld. mc/lvf_notes.txt\n"
                            "lists arcs that had no timing group to go into.",
                            runMc, 50});

}  // namespace
}  // namespace wudel
