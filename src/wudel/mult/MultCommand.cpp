// wudel mult: our 16x16 and 4x4 array multipliers (designs/mult.v) mapped by
// Yosys onto every corner's merged library, timed by OpenSTA and estimated by report_power;
// the 4x4's STA path checked against the same netlist at transistor level in ngspice.
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <tuple>

#include "wudel/cli/Command.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/mult/MultFlow.h"
#include "wudel/mult/RepairDesign.h"
#include "wudel/mult/MultMinimum.h"
#include "wudel/mult/MultPathCheck.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/VerifyChecks.h"
#include "wudel/verify/GateRows.h"
#include "wudel/config/Spec.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

// The settings are the spec's (sta.clock_period_factor, activity, duty): one operation per clock
// period of a margin over the critical path, as a designer would close timing, every input toggling
// at a stated activity. The 4x4 check's bound is the path check's (the design notes, section "The
// proof we owe", item 3).

struct MultRow {
  std::string design;
  Corner corner;
  double slewNs = 0, loadPf = 0;
  MultMapResult map;
  MultStaResult sta;
  std::string flag;
  bool ok() const { return flag.empty() && map.mapped && sta.clean() && sta.period; }
  double energyJ() const { return *sta.total * *sta.period * 1e-9; }
  double pdpJ() const { return *sta.total * *sta.critical * 1e-9; }
};

std::string csvFor(const std::vector<MultRow>& rows) {
  std::string s =
      "design,corner,process,temp_c,vdd,cells,slew_ns,load_pf,critical_ns,period_ns,internal_w,switching_w,"
      "leakage_w,total_w,dynamic_w,energy_per_op_fj,power_delay_fj,tool_problems,flag\n";
  for (auto& r : rows) {
    s += r.design + "," + r.corner.name() + "," + r.corner.process + "," + csvNumber(r.corner.tempC) + "," +
         csvNumber(r.corner.vdd) + "," + std::to_string(r.map.cellCount) + "," + csvNumber(r.slewNs) + "," +
         csvNumber(r.loadPf);
    if (r.ok())
      for (double v : {*r.sta.critical, *r.sta.period, *r.sta.internal, *r.sta.switching, *r.sta.leakage,
                       *r.sta.total, *r.sta.internal + *r.sta.switching, r.energyJ() * 1e15, r.pdpJ() * 1e15})
        s += "," + csvNumber(v);
    else
      s += ",,,,,,,,,";
    s += "," + std::to_string(r.map.problems.size() + r.sta.problems.size()) + "," + csvField(r.flag) + "\n";
  }
  return s;
}

int runMult(RunContext& ctx) {
  const std::string dir = ctx.outDir + "/mult";
  const std::string work = ctx.outDir + "/work/mult";
  makeDirs(dir);
  std::vector<Corner> corners;
  for (auto& c : ctx.config.corners())
    if (fs::exists(ctx.outDir + "/lib/" + c.name() + ".lib")) corners.push_back(c);
  if (corners.empty()) throw Error("no merged library under " + ctx.outDir + "/lib: run wudel char first");

  std::vector<SummaryRow> summary;
  std::map<std::string, std::vector<MultRow>> byDesign;
  std::vector<std::string> libs4, nets4;
  std::vector<double> slews4, loads4;
  std::vector<Corner> corners4;
  for (auto& c : corners) {
    std::string lib = ctx.outDir + "/lib/" + c.name() + ".lib";
    // One input slew and one output load per corner, the middle of its own inv_1 grid (the grid
    // follows the delay as VDD falls, so the point stays inside the tables).
    std::vector<double> s, l;
    std::string flag;
    try {
      libraryIndex(lib, "sky130_fd_sc_hd__inv_1", s, l);
    } catch (const Error& e) {
      flag = e.what();
    }
    for (std::string design : {"mult16", "mult4"}) {
      MultRow r;
      r.design = design;
      r.corner = c;
      r.flag = flag;
      if (flag.empty()) {
        r.slewNs = s[s.size() / 2];
        r.loadPf = l[l.size() / 2];
        std::string netlist = dir + "/" + c.name() + "_" + design + ".v";
        r.map = yosysMapMult(lib, design, netlist, work);
        for (auto& p : r.map.problems) std::fprintf(stderr, "mult: yosys %s on %s: %s\n", design.c_str(), lib.c_str(), p.c_str());
        if (r.map.mapped) {
          r.sta = staMult(lib, netlist, design, r.slewNs, r.loadPf, spec().sta.clockPeriodFactor, spec().sta.activity, work);
          for (auto& p : r.sta.problems) std::fprintf(stderr, "mult: sta %s on %s: %s\n", design.c_str(), lib.c_str(), p.c_str());
          if (!r.sta.clean()) r.flag = "OpenSTA did not time or estimate it cleanly";
        } else {
          r.flag = "Yosys did not map it cleanly" + (r.map.problems.empty() ? "" : ": " + r.map.problems.front());
        }
        // The resizer on the 16x16 multiplier reads the limits this library writes.
        if (design == "mult16") {
          RepairDesignRun rd;
          if (r.map.mapped) rd = openroadRepairDesign(*ctx.kit, c, lib, netlist, design, r.slewNs, r.loadPf, work + "/openroad");
          else rd.problems.push_back("not mapped");
          for (auto& p : rd.problems) std::fprintf(stderr, "mult: openroad repair_design %s on %s: %s\n", design.c_str(), lib.c_str(), p.c_str());
          for (auto& w : rd.limitWarnings) std::fprintf(stderr, "mult: openroad repair_design %s on %s: %s\n", design.c_str(), lib.c_str(), w.c_str());
          if (rd.ran)
            std::printf("mult %s %s: openroad repair_design resized %d, buffers %d, nets repaired %d; after it %d max_slew, %d "
                        "max_capacitance, %d max_fanout violations; limits at the least-slack pin %g ns, %g pF\n",
                        design.c_str(), c.name().c_str(), rd.resized, rd.buffers, rd.netsRepaired, rd.slewViolations,
                        rd.capacitanceViolations, rd.fanoutViolations, rd.slewLimit, rd.capacitanceLimit);
          summary.push_back(repairDesignRow(c.name(), design, rd));
          writeFileAtomic(dir + "/" + c.name() + "_" + design + "_repair_design.log", rd.output);
        }
        if (design == "mult4" && r.map.mapped) {
          corners4.push_back(c);
          libs4.push_back(lib);
          nets4.push_back(netlist);
          slews4.push_back(r.slewNs);
          loads4.push_back(r.loadPf);
        }
      }
      if (r.ok())
        std::printf("mult %s %s: %d cells, critical %.4g ns, %.4g W (leakage %.3g W), %.4g fJ/op, PDP %.4g fJ\n",
                    design.c_str(), c.name().c_str(), r.map.cellCount, *r.sta.critical, *r.sta.total, *r.sta.leakage,
                    r.energyJ() * 1e15, r.pdpJ() * 1e15);
      summary.push_back(countRow("mult_yosys_sta_" + design + "_" + c.name() + "_problems",
                                 static_cast<double>(r.map.problems.size() + r.sta.problems.size() + (r.ok() ? 0 : 1))));
      byDesign[design].push_back(std::move(r));
    }
  }
  for (auto& [design, rows] : byDesign) writeFileAtomic(dir + "/" + design + ".csv", csvFor(rows));

  // The minimum energy per operation and the minimum power x delay over the VDD grid.
  std::string mins = "design,process,temp_c,min_energy_vdd,energy_per_op_fj,critical_ns,min_pdp_vdd,power_delay_fj,"
                     "vdd_points,min_at_lowest_vdd\n";
  std::vector<const MultRow*> measured;
  std::vector<MultOperatingPoint> points;
  for (auto& [design, rows] : byDesign)
    for (auto& r : rows)
      if (r.ok()) {
        measured.push_back(&r);
        points.push_back({design, r.corner, r.energyJ(), r.pdpJ()});
      }
  for (auto& m : multMinima(points)) {
    const MultRow* e = measured[m.minEnergy];
    const MultRow* p = measured[m.minPdp];
    mins += m.design + "," + m.process + "," + csvNumber(m.tempC) + "," + csvNumber(e->corner.vdd) + "," +
            csvNumber(e->energyJ() * 1e15) + "," + csvNumber(*e->sta.critical) + "," + csvNumber(p->corner.vdd) + "," +
            csvNumber(p->pdpJ() * 1e15) + "," + std::to_string(m.points) + "," +
            (e->corner.vdd == m.lowestVdd ? "true" : "false") + "\n";
    std::printf("mult %s %s %gC: minimum energy %.4g fJ/op at %.3g V%s\n", m.design.c_str(), m.process.c_str(),
                m.tempC, e->energyJ() * 1e15, e->corner.vdd,
                e->corner.vdd == m.lowestVdd ? " (the lowest VDD measured: the true minimum may lie below)" : "");
  }
  writeFileAtomic(dir + "/min_energy.csv", mins);

  // The 4x4 check at the highest and the lowest VDD of each process and temperature.
  std::vector<size_t> pick;
  for (size_t i = 0; i < corners4.size(); ++i) {
    bool hi = true, lo = true;
    for (auto& o : corners4)
      if (o.process == corners4[i].process && o.tempC == corners4[i].tempC) {
        hi = hi && o.vdd <= corners4[i].vdd;
        lo = lo && o.vdd >= corners4[i].vdd;
      }
    if (hi || lo) pick.push_back(i);
  }
  std::vector<Corner> pc;
  std::vector<std::string> pl, pn;
  std::vector<double> ps, pld;
  for (size_t i : pick) {
    pc.push_back(corners4[i]);
    pl.push_back(libs4[i]);
    pn.push_back(nets4[i]);
    ps.push_back(slews4[i]);
    pld.push_back(loads4[i]);
  }
  // A corner the 4x4 check belongs to (the highest or lowest VDD of its process and temperature)
  // whose mult4 did not map cleanly has no path to check: a failing row names it.
  for (auto& c : corners) {
    bool hi = true, lo = true, mapped = false;
    for (auto& o : corners)
      if (o.process == c.process && o.tempC == c.tempC) {
        hi = hi && o.vdd <= c.vdd;
        lo = lo && o.vdd >= c.vdd;
      }
    for (auto& m : corners4) mapped = mapped || m.name() == c.name();
    if ((hi || lo) && !mapped) summary.push_back(countRow("mult4_path_" + c.name() + "_not_mapped", 1));
  }
  auto cells = CellNetlist::readFile(ctx.kit->cellNetlist());
  auto header = readLibertyHeader(ctx.kit->shippedLiberty("tt_025C_1v80"));
  auto paths = checkMultPath(*ctx.engine, *ctx.kit, cells, header, "mult4", pc, pl, pn, ps, pld, work);
  std::string csv =
      "corner,vdd,edge,path_rank,sta_critical_ns,path,slew_ns,load_pf,spice_ns,sta_ns,rel_error,sta_graph_ns,"
      "graph_rel_error,side_excursion,side_net,flag\n";
  for (auto& r : paths) {
    csv += r.corner.name() + "," + csvNumber(r.corner.vdd) + "," + r.edge + "," + std::to_string(r.rank) + "," +
           csvNumber(r.criticalNs) + "," + csvField(r.pathText) + "," +
           csvNumber(r.slewNs) + "," + csvNumber(r.loadPf) + ",";
    csv += r.measured ? csvNumber(r.spiceNs) + "," + csvNumber(r.staNs) + "," + csvNumber(r.relError()) + "," +
                            csvNumber(r.staGraphNs) + "," + csvNumber((r.staGraphNs - r.spiceNs) / r.spiceNs) + "," +
                            csvNumber(r.sideExcursion) + "," + csvField(r.sideNet)
                      : ",,,,,,";
    csv += "," + csvField(r.flag) + "\n";
    std::string name = "mult4_path_" + r.corner.name() + "_" + r.edge + "_rel_error";
    if (r.measured) {
      std::printf("mult4 path %s input %s: spice %.5g ns, sta %.5g ns path-based (%+.2f %%), %.5g ns graph-based (%+.2f %%); "
                  "side inputs within %.2f %% of VDD (%s)\n",
                  r.corner.name().c_str(), r.edge.c_str(), r.spiceNs, r.staNs, 100 * r.relError(), r.staGraphNs,
                  100 * (r.staGraphNs - r.spiceNs) / r.spiceNs, 100 * r.sideExcursion, r.sideNet.c_str());
      summary.push_back(mult4PathRow(r.corner.name(), r.edge, r.relError()));
      // One side-input row per corner (both edges' rows carry the same run's figure).
      if (r.edge == "rise")
        summary.push_back(sideExcursionRow(r.corner.name(), r.sideExcursion));
    } else {
      std::fprintf(stderr, "mult4 path %s input %s flagged: %s\n", r.corner.name().c_str(), r.edge.c_str(), r.flag.c_str());
      // No figure: a row of its own that says so, not an error made up past the bound.
      summary.push_back(countRow("mult4_path_" + r.corner.name() + "_" + r.edge + "_flagged", 1));
    }
  }
  writeFileAtomic(dir + "/path4x4.csv", csv);
  makeDirs(ctx.outDir + "/verify");
  upsertSummary(ctx.outDir + "/verify/summary.csv", summary);
  int failed = 0;
  for (auto& s : summary) failed += s.pass ? 0 : 1;
  if (failed) {
    std::fprintf(stderr, "wudel mult: %d of %zu checks failed, see %s/verify/summary.csv\n", failed, summary.size(),
                 ctx.outDir.c_str());
    return kChecksFailedExit;
  }
  return 0;
}

const CommandRegistrar reg(
    {"mult", "16x16 and 4x4 multipliers: Yosys onto each corner's library, OpenSTA delay and report_power",
     "Maps designs/mult.v (mult16, mult4) onto DIR/lib/<corner>.lib (yosys/map_mult.tcl), times and estimates\n"
     "it (sta/mult.tcl: input slew and output load = middle of the corner's inv_1 grid, clock period =\n"
     "configs/spec.yaml's clock_period_factor x the critical path, its activity and duty at every input):\n"
     "DIR/mult/mult16.csv, mult4.csv,\n"
     "min_energy.csv (energy per operation = total power x period; power x delay = total power x critical\n"
     "path). The 4x4's critical path against ngspice of its transistor-level netlist at the highest and\n"
     "lowest VDD: DIR/mult/path4x4.csv and rows in DIR/verify/summary.csv (the spec's path_worst bound);\n"
     "exit 3 when one fails.",
     runMult, 67});

}  // namespace
}  // namespace wudel
