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
// its own mismatch draw, at the points of the library's LVF groups, each copy loaded as the
// library's load index means (inv_1 receivers, nominal devices), against those groups.

// More samples than the Monte Carlo behind the library (100 in configs/ci.yaml), in decks of
// kLvfCopies copies, each deck its own seed (none of them the Monte Carlo's, which are 1 ... 100).
// Small decks: one transient's cost grows faster than its copies (every copy shares the input and
// the supply; with receivers, 50 copies took 3.6 s of CPU a run and 200 took 40 s, measured on one
// run of this deck at 1.80 V), so 20 decks of 20 cost less than 2 of 200.
constexpr int kLvfDecks = 20;
constexpr int kLvfCopies = 20;
inline long lvfSeed(int deck) { return 7919 + 104729L * deck; }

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
// `receiver`: the kit's inv_1 (the load's unit); `unitRiseF` / `unitFallF`: inv_1 A's written
// rise_capacitance / fall_capacitance, so that a load C is C / unit inv_1 receivers for an output
// that rises / falls (the library's own statement, which the pin-capacitance rows judge).
LvfDecks lvfDecks(const Kit& kit, const Subckt& cell, const Subckt& receiver, const LibraryCell& lib,
                  const std::vector<LvfTable>& lvf, const std::string& process, double unitRiseF, double unitFallF);

// Per run and quantity (cell_rise, rise_transition, ...): every sample, and the nominal value.
struct LvfSamples {
  std::map<std::string, std::vector<double>> samples;
  double nominal = 0;
  bool nominalMeasured = false;
  int flagged = 0;
};
std::vector<std::map<std::string, LvfSamples>> readLvfResults(const std::vector<DeckResult>& results,
                                                              const std::vector<LvfRun>& runs, double slewDerate, bool positive);

// The statistics as the library defines them (README, "The independent check"): early and late the
// spread from the median to the Phi(-z) / Phi(z) quantile over z (Harrell-Davis quantiles), z the
// spec's sta.pocv_checked_quantile_z; the sample standard deviation; the mean less the nominal; the
// skewness of the shifted lognormal through those three quantiles. Throws wudel::Error when a side
// has no spread.
std::map<std::string, double> lvfStatistics(std::vector<double> x, double nominal, double z);

// What 100 (the library's) and 400 (the run's) samples can tell apart. Per statistic: the run's value,
// its bootstrap standard error (resamples of the run's size) and the standard error a library
// estimate from `librarySamples` samples has (resamples of that size, drawn from the run's samples:
// the library's own sampling spread, estimated without anything the library states).
struct LvfSpread {
  std::map<std::string, double> value, seRun, seLibrary;
};
LvfSpread lvfSpread(const std::vector<double>& x, double nominal, double z, int librarySamples, int resamples = 1000);

// Rows independent_lvf_<corner>_<cell>_<statistic>_outside_ci: the count of (point, quantity) whose
// library value lies outside run +- k sqrt(seRun^2 + seLibrary^2), bound 0; k = Phi^-1(1 - 0.025 / m)
// for the m items of the row (Bonferroni: a library whose 100 samples came from the run's
// distribution fails a row with probability 5 % at most). Without the library's own spread a correct
// estimate from 100 samples falls outside a 400-sample interval at about 4 in 10 points. A failing
// count of points the runs could not judge; detail lines for verify/independent_lvf.csv.
struct LvfJudgement {
  std::vector<SummaryRow> rows;
  std::string csv;
};
LvfJudgement judgeLvf(const std::string& corner, const std::string& cell, const std::vector<LvfTable>& lvf,
                      const std::vector<LvfRun>& runs, const std::vector<std::map<std::string, LvfSamples>>& samples,
                      int librarySamples, double z);
double lvfFamilyK(int items);  // Phi^-1(1 - 0.025 / items)
const char* lvfCsvHeader();

}  // namespace wudel::independent
