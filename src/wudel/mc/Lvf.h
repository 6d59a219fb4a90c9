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
//   ocv_sigma_cell_rise/early, ocv_sigma_cell_rise/late, ... (sigma_type early | late, one-sided
//   spreads of a fitted shifted lognormal at the spec's checked quantile, see lvfSigmas in
//   Statistics.h), and the moment groups OpenSTA's skew_normal mode reads:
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
  // [arc][point] -> quantity -> the five statistics and their 95 % bootstrap intervals
  // (library time units), where the LVF tables have a value
  std::vector<std::vector<std::map<std::string, LvfStatistics>>> statistics;
  std::vector<std::vector<std::map<std::string, LvfIntervals>>> intervals;
  std::vector<ArcLvf> lvf;
};
// `lvfZ`: the quantile the one-sided sigmas are fitted for (lvfSigmaZ()).
McCellStats analyse(const McCellRun& run, double timeScale, double lvfZ);
double lvfSigmaZ();  // the spec's sta.pocv_checked_quantile_z

// mc/lvf_ci.csv: every LVF statistic with its 95 % bootstrap interval; mc/outliers.csv; and
// mc/nominal.csv: the nominal sample per point beside the NLDM deck's own window's.
std::string lvfIntervalsCsv(const std::vector<std::pair<const McCellRun*, const McCellStats*>>& runs, double timeScale);
std::string outliersCsv(const std::vector<const McCellRun*>& runs, double timeScale);
std::string nominalCsv(const std::vector<const McCellRun*>& runs, double timeScale);

// The LVF groups of one arc as Liberty text, to go inside its timing() group after the NLDM
// tables. Every group names `templateName` (a 2-D lu_table_template with variable_1
// input_net_transition, variable_2 total_output_net_capacitance) and carries its own
// index_1/index_2, so the MC grid may differ from the NLDM grid.
std::string lvfLibertyGroups(const ArcLvf& lvf, const std::string& templateName, const std::string& indent);

}  // namespace wudel
