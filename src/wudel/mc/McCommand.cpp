// `wudel mc`: local-mismatch Monte Carlo of the configured cells, quantiles CSV and LVF groups.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "wudel/cli/Command.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/mc/McArcs.h"
#include "wudel/mc/McPlan.h"
#include "wudel/mc/Lvf.h"
#include "wudel/mc/McReport.h"
#include "wudel/spice/Engine.h"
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
  std::vector<McCsvBlock> blocks;
  for (auto& corner : plan.corners)
    for (auto& cellName : plan.cells) {
      const Subckt& cell = netlist.cell(cellName);
      auto arcs = sensitisingArcs(cell);
      McGrid grid = mcGrid(cfg, corner, plan);
      auto run = runMcCell(*ctx.engine, *ctx.kit, header, cell, corner, arcs, grid, cfg.mc.samples, cfg.mc.seed);
      auto stats = analyse(run, header.timeScale);
      blocks.push_back({run, stats});
      writeFileAtomic(dir + "/samples/" + corner.name() + "__" + cellName + ".csv", samplesCsv(run, header.timeScale));
      std::string lib;
      for (auto& a : stats.lvf)
        lib += "/* " + a.arc.relatedPin + " -> " + a.arc.pin + " */\n" + lvfLibertyGroups(a, "lvf_template", "  ");
      writeFileAtomic(dir + "/lvf/" + corner.name() + "__" + cellName + ".lvf", lib);
      std::printf("mc %s %s: %d samples, %.0f ngspice cpu s\n", cellName.c_str(), corner.name().c_str(),
                  cfg.mc.samples, run.ngspiceCpuSeconds);
    }
  writeFileAtomic(dir + "/quantiles.csv", quantilesCsv(blocks));
  std::printf("wrote %s/quantiles.csv\n", dir.c_str());
  return 0;
}

const CommandRegistrar reg({"mc", "local-mismatch Monte Carlo: delay quantiles, skew and LVF tables",
                            "Writes mc/quantiles.csv (per cell, arc, edge, VDD, grid point: quantiles, mean, sigma,\n"
                            "skewness, samples, 95 % intervals), mc/samples/<corner>__<cell>.csv (every sample) and\n"
                            "mc/lvf/<corner>__<cell>.lvf (the LVF groups of each arc as Liberty text).",
                            runMc, 50});

}  // namespace
}  // namespace wudel
