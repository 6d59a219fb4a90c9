// wudel energy: energy per transition, leakage, delay, energy-delay product and the minimum-energy
// VDD of every cell, read from the per-cell libraries `char` wrote (so the figures are the ones
// STA would use): DIR/energy/energy.csv and DIR/energy/min_energy.csv.
#include <cstdio>
#include <filesystem>

#include "wudel/cli/Command.h"
#include "wudel/energy/CellEnergy.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/Text.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

CellEnergy fromLibrary(const std::string& path, const std::string& cell, const Corner& c, const EnergySettings& s) {
  auto lib = parseLibertyFile(path);
  if (lib->value("voltage_unit") != "1V") throw Error(path + ": voltage_unit is not 1V");
  auto* cap = lib->find("capacitive_load_unit");
  if (!cap || cap->values.size() != 2) throw Error(path + ": no capacitive_load_unit");
  double capScale = std::stod(cap->values[0]) * unitScale(cap->values[1]);
  auto* g = lib->child("cell", cell);
  if (!g) throw Error(path + ": no cell " + cell);
  return cellEnergy(readCellPower(*g), c, s, unitScale(lib->value("time_unit")), capScale,
                    unitScale(lib->value("leakage_power_unit")));
}

int runEnergy(RunContext& ctx) {
  const EnergySettings s;
  std::vector<CellEnergy> rows;
  for (auto& c : ctx.config.corners())
    for (auto& cell : ctx.config.cells) {
      std::string path = ctx.outDir + "/lib/" + c.name() + "/" + cell + ".lib";
      if (!fs::exists(path)) {
        CellEnergy e;
        e.cell = cell;
        e.corner = c;
        e.flag = "no library (below the functional floor or char not run)";
        rows.push_back(e);
        continue;
      }
      rows.push_back(fromLibrary(path, cell, c, s));
    }

  std::string csv =
      "cell,process,temp_c,vdd,load_ff,slew_ns,delay_ns,internal_fj,switching_fj,energy_per_transition_fj,"
      "leakage_nw,cycle_ns,energy_per_op_fj,edp_fj_ns,flag\n";
  for (auto& r : rows) {
    csv += shortCellName(r.cell) + "," + r.corner.process + "," + csvNumber(r.corner.tempC) + "," + csvNumber(r.corner.vdd);
    if (r.flag.empty())
      for (double v : {r.loadF * 1e15, r.slewS * 1e9, r.delayS * 1e9, r.internalJ * 1e15, r.switchingJ * 1e15,
                       r.perTransitionJ * 1e15, r.leakageW * 1e9, r.cycleS * 1e9, r.perOperationJ * 1e15,
                       r.edpJs * 1e24})
        csv += "," + csvNumber(v);
    else
      csv += ",,,,,,,,,,";
    csv += "," + csvField(r.flag) + "\n";
  }
  std::string mins =
      "cell,process,temp_c,min_energy_vdd,energy_per_op_fj,delay_ns,ref_vdd,ref_energy_per_op_fj,ref_delay_ns,"
      "vdd_points,min_at_lowest_vdd\n";
  for (auto& m : minimumEnergy(rows)) {
    mins += shortCellName(m.cell) + "," + m.process + "," + csvNumber(m.tempC);
    if (m.best) {
      auto& b = rows[*m.best];
      auto& r = rows[*m.reference];
      mins += "," + csvNumber(b.corner.vdd) + "," + csvNumber(b.perOperationJ * 1e15) + "," + csvNumber(b.delayS * 1e9) +
              "," + csvNumber(r.corner.vdd) + "," + csvNumber(r.perOperationJ * 1e15) + "," + csvNumber(r.delayS * 1e9);
      std::printf("energy %s %s %gC: minimum %.4g fJ/op at %.3g V (%.4g fJ/op at %.3g V)%s\n", shortCellName(m.cell).c_str(),
                  m.process.c_str(), m.tempC, b.perOperationJ * 1e15, b.corner.vdd, r.perOperationJ * 1e15, r.corner.vdd,
                  m.atLowestVdd ? "; at the lowest VDD measured, the true minimum may lie below" : "");
    } else {
      mins += ",,,,,,";
    }
    mins += "," + std::to_string(m.points) + "," + (m.atLowestVdd ? "true" : "false") + "\n";
  }
  makeDirs(ctx.outDir + "/energy");
  writeFileAtomic(ctx.outDir + "/energy/energy.csv", csv);
  writeFileAtomic(ctx.outDir + "/energy/min_energy.csv", mins);
  return 0;
}

const CommandRegistrar reg(
    {"energy", "energy per transition, leakage, delay, EDP and the minimum-energy VDD of every cell",
     "Reads DIR/lib/<corner>/<cell>.lib; writes DIR/energy/energy.csv (per cell and corner) and\n"
     "DIR/energy/min_energy.csv (per cell, process and temperature). Stated point: load = 4 x the cell's\n"
     "mean input capacitance, input slew = the cell's own output transition at that load, clock cycle =\n"
     "20 x the cell's delay, activity 0.1: E_op = 0.1 x E_transition + P_leak x T_cycle; EDP = E_op x T_cycle.",
     runEnergy, 55});

}  // namespace
}  // namespace wudel
