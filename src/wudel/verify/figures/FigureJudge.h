#pragma once
#include <string>
#include <vector>

#include "wudel/config/Corner.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/figures/EnergyFigures.h"

namespace wudel::figures {

// The judgement of the report's figures against their own runs: rows for verify/summary.csv and
// detail lines (figure,corner,cell,item,reported,run,error; no header) for verify/figures.csv.
struct FigureJudgement {
  std::vector<SummaryRow> rows;
  std::string csv;
};
const char* figuresCsvHeader();

// What one cell's run at one corner is held against: the figure row and, for the slew's rule, the
// ends of the cell's slew index (s).
struct EnergyCellResult {
  Corner corner;
  std::string cell;
  bool hasFigure = false;     // false: energy.csv has no row for it, or a flagged one (its reason in figureFlag)
  std::string figureFlag;
  EnergyFigure figure;
  EnergyRunFigures run;
  double slewLo = 0, slewHi = 0;
};

// Per cell and corner, independent_figure_<corner>_<cell>_<figure>_abs_rel_error for energy_per_edge,
// energy_per_op (bound: the spec's independent.figure_energy_rel_error), delay and slew (the stated
// input slew against the rule that defines it: the run's own mean output transition, held inside the
// slew index; bound: independent.figure_delay_rel_error). A figure or run that is missing gives a
// failing count row naming why (_no_figure, _not_measured).
FigureJudgement judgeEnergyCell(const EnergyCellResult& r);

// Per cell, process and temperature (every corner of it in `cells`):
// independent_figure_<process>_<temp>_<cell>_min_energy_vdd_difference_v (|reported - the run's
// argmin| over the VDDs the runs measured; bound independent.min_energy_vdd_difference_v) and
// ..._min_energy_per_op_abs_rel_error, ..._ref_energy_per_op_abs_rel_error (the reported energy per
// operation at the minimum and at the highest VDD against the run's at its own minimum and highest
// VDD). A missing row or a corner without a run gives a failing count row.
FigureJudgement judgeMinimumEnergy(const std::vector<MinEnergyFigure>& mins, const std::vector<EnergyCellResult>& cells);

}  // namespace wudel::figures
