#pragma once
#include <map>
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/mc/McRun.h"
#include "wudel/mc/Statistics.h"

namespace wudel {

// LVF of one arc from local-mismatch Monte Carlo (tt_mm: on-chip variation, which is what
// ocv_sigma describes), on the MC grid (a subset of the NLDM grid). Keys:
//   ocv_sigma_cell_rise/early, ocv_sigma_cell_rise/late, ... (sigma_type early | late, from the
//   1 % / 99 % quantiles, see lvfSigmas), and the moment groups OpenSTA's skew_normal mode reads:
//   ocv_mean_shift_cell_rise (MC mean - nominal), ocv_std_dev_cell_rise, ocv_skewness_cell_rise,
//   likewise for cell_fall, rise_transition, fall_transition.
struct ArcLvf {
  Arc arc;
  std::map<std::string, NldmTable> tables;
};

// Summaries per (arc, point, quantity) and the LVF tables of every arc of a run.
struct McCellStats {
  // [arc][point] -> quantity -> summary (absent when fewer than 3 samples measured)
  std::vector<std::vector<std::map<std::string, Summary>>> summaries;
  std::vector<std::vector<std::map<std::string, int>>> flagged;
  std::vector<ArcLvf> lvf;
};
McCellStats analyse(const McCellRun& run, double timeScale);

// The LVF groups of one arc as Liberty text, to go inside its timing() group after the NLDM
// tables. Every group names `templateName` (a 2-D lu_table_template with variable_1
// input_net_transition, variable_2 total_output_net_capacitance) and carries its own
// index_1/index_2, so the MC grid may differ from the NLDM grid.
std::string lvfLibertyGroups(const ArcLvf& lvf, const std::string& templateName, const std::string& indent);

}  // namespace wudel
