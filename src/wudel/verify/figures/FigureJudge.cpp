#include "wudel/verify/figures/FigureJudge.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

#include "wudel/config/Spec.h"
#include "wudel/verify/GateRows.h"

namespace wudel::figures {

const char* figuresCsvHeader() { return "figure,corner,cell,item,reported,run,error\n"; }

namespace {

std::string line(const std::string& figure, const std::string& corner, const std::string& cell, const std::string& item,
                 double reported, double run, double error) {
  char buf[512];
  std::snprintf(buf, sizeof buf, "%s,%s,%s,%s,%.8g,%.8g,%.6g\n", figure.c_str(), corner.c_str(), cell.c_str(), item.c_str(),
                reported, run, error);
  return buf;
}

SummaryRow bounded(const std::string& name, double figure, double bound) {
  return {name, figure, bound, std::isfinite(figure) && figure <= bound};
}

double relError(double reported, double run) { return std::fabs(reported - run) / std::fabs(run); }

}  // namespace

FigureJudgement judgeEnergyCell(const EnergyCellResult& r) {
  FigureJudgement j;
  const std::string corner = r.corner.name();
  const std::string base = "independent_figure_" + corner + "_" + r.cell + "_";
  if (!r.hasFigure) {
    j.rows.push_back(countRow(base + "energy_no_figure", 1));
    return j;
  }
  if (!r.run.measured) {
    j.rows.push_back(countRow(base + "energy_not_measured", 1));
    return j;
  }
  const auto& f = r.figure;
  const double eb = spec().independent.figureEnergyRelError, db = spec().independent.figureDelayRelError;
  auto add = [&](const std::string& what, const std::string& item, double reported, double run, double bound) {
    double e = relError(reported, run);
    j.rows.push_back(bounded(base + what + "_abs_rel_error", e, bound));
    j.csv += line(what, corner, r.cell, item, reported, run, e);
  };
  add("energy_per_edge", "J", f.perEdgeJ, r.run.perEdgeJ, eb);
  add("energy_per_op", "J", f.perOpJ, r.run.perOpJ, eb);
  add("delay", "s", f.delayS, r.run.delayS, db);
  // The stated slew is the one the cell gives its own load, held inside the slew index.
  add("slew", "s", f.slewS, std::clamp(r.run.transitionS, r.slewLo, r.slewHi), db);
  return j;
}

FigureJudgement judgeMinimumEnergy(const std::vector<MinEnergyFigure>& mins, const std::vector<EnergyCellResult>& cells) {
  FigureJudgement j;
  // (cell, process, temperature) -> the cells' results at its corners.
  std::map<std::tuple<std::string, std::string, double>, std::vector<const EnergyCellResult*>> groups;
  std::vector<std::tuple<std::string, std::string, double>> order;
  for (auto& c : cells) {
    auto key = std::make_tuple(c.cell, c.corner.process, c.corner.tempC);
    if (!groups.count(key)) order.push_back(key);
    groups[key].push_back(&c);
  }
  for (auto& key : order) {
    const auto& [cell, process, tempC] = key;
    const std::string where = process + "_" + tempName(tempC);
    const std::string base = "independent_figure_" + where + "_" + cell + "_";
    const MinEnergyFigure* m = nullptr;
    for (auto& x : mins)
      if (x.cell == cell && x.process == process && x.tempC == tempC) m = &x;
    if (!m || !m->found) {
      j.rows.push_back(countRow(base + "min_energy_no_figure", 1));
      continue;
    }
    int unmeasured = 0;
    const EnergyCellResult *best = nullptr, *top = nullptr;
    for (auto* c : groups[key]) {
      if (!c->run.measured) {
        ++unmeasured;
        continue;
      }
      if (!best || c->run.perOpJ < best->run.perOpJ) best = c;
      if (!top || c->corner.vdd > top->corner.vdd) top = c;
    }
    // The minimum over part of the VDDs is no minimum: every corner must have its run.
    if (unmeasured || !best) {
      j.rows.push_back(countRow(base + "min_energy_not_measured", unmeasured ? unmeasured : 1));
      continue;
    }
    const double dv = std::fabs(m->minVdd - best->corner.vdd);
    j.rows.push_back(bounded(base + "min_energy_vdd_difference_v", dv, spec().independent.minEnergyVddDifferenceV));
    j.csv += line("min_energy_vdd", where, cell, "V", m->minVdd, best->corner.vdd, dv);
    const double eb = spec().independent.figureEnergyRelError;
    double e = relError(m->minPerOpJ, best->run.perOpJ);
    j.rows.push_back(bounded(base + "min_energy_per_op_abs_rel_error", e, eb));
    j.csv += line("min_energy_per_op", where, cell, "J", m->minPerOpJ, best->run.perOpJ, e);
    e = relError(m->refPerOpJ, top->run.perOpJ);
    j.rows.push_back(bounded(base + "ref_energy_per_op_abs_rel_error", e, eb));
    j.csv += line("ref_energy_per_op", where, cell, "J", m->refPerOpJ, top->run.perOpJ, e);
  }
  return j;
}

}  // namespace wudel::figures
