#pragma once
#include <map>
#include <string>
#include <vector>

#include "wudel/spice/Engine.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/independent/LibraryCell.h"

namespace wudel {
class Kit;
struct Subckt;
}  // namespace wudel

namespace wudel::independent {

// The independent Monte Carlo of a one-input cell's LVF (inv_1): copies of the cell in one deck, each
// its own mismatch draw, at the points of the library's LVF groups, against those groups.

// More samples than the Monte Carlo behind the library (100 in configs/ci.yaml), in decks of
// kLvfCopies copies, each deck its own seed (none of them the Monte Carlo's).
constexpr int kLvfDecks = 2;
constexpr int kLvfCopies = 200;
constexpr long kLvfSeeds[kLvfDecks] = {7919, 104729};

// One LVF group of a timing group: statistic ("ocv_sigma_early", "ocv_sigma_late", "ocv_std_dev",
// "ocv_mean_shift", "ocv_skewness") of a quantity (cell_rise, ...), values in s.
struct LvfTable {
  std::string statistic, quantity;
  Table2 table;
};
// The LVF groups of `cell`'s timing groups in a library (mc/lvf_lib/<corner>.lib).
std::vector<LvfTable> readLvf(const std::string& libPath, const std::string& cell);

// One run of the decks: a point of the LVF grid and an input edge.
struct LvfRun {
  double slew = 0, load = 0;
  bool inputRises = true;
};

struct LvfDecks {
  std::vector<DeckJob> jobs;  // kLvfDecks Monte Carlo decks, then the nominal one
  std::vector<LvfRun> runs;
};
LvfDecks lvfDecks(const Kit& kit, const Subckt& cell, const LibraryCell& lib, const std::vector<LvfTable>& lvf,
                  const std::string& process);

// Per run and quantity (cell_rise, rise_transition, ...): every sample, and the nominal value.
struct LvfSamples {
  std::map<std::string, std::vector<double>> samples;
  double nominal = 0;
  bool nominalMeasured = false;
  int flagged = 0;
};
std::vector<std::map<std::string, LvfSamples>> readLvfResults(const std::vector<DeckResult>& results,
                                                              const std::vector<LvfRun>& runs, double slewDerate, bool positive);

// The statistics as the library defines them: early = (q50 - q1%) / z, late = (q99% - q50) / z,
// z = Phi^-1(0.99) (quantiles by linear interpolation of order statistics); the sample standard
// deviation; the mean less the nominal; the adjusted Fisher-Pearson skewness.
std::map<std::string, double> lvfStatistics(std::vector<double> x, double nominal);
// 95 % percentile-bootstrap interval of each statistic (fixed seed, `resamples` draws).
std::map<std::string, std::pair<double, double>> lvfIntervals(const std::vector<double>& x, double nominal, int resamples = 2000);

// Rows independent_lvf_<corner>_<cell>_<statistic>_outside_ci (the count of (point, quantity)
// whose library value lies outside the run's 95 % interval, bound 0) and a failing count of
// points the runs could not judge; detail lines for verify/independent_lvf.csv.
struct LvfJudgement {
  std::vector<SummaryRow> rows;
  std::string csv;
};
LvfJudgement judgeLvf(const std::string& corner, const std::string& cell, const std::vector<LvfTable>& lvf,
                      const std::vector<LvfRun>& runs, const std::vector<std::map<std::string, LvfSamples>>& samples);
const char* lvfCsvHeader();

}  // namespace wudel::independent
