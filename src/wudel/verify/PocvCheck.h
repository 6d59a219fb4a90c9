#pragma once
#include <string>
#include <vector>

#include "wudel/config/Corner.h"
#include "wudel/mc/Statistics.h"
#include "wudel/spice/Engine.h"
#include "wudel/config/Spec.h"

namespace wudel {

class Kit;
class CellNetlist;
struct LibertyHeader;

// The statistical path check: sta/inv_chain5.v timed by OpenSTA in its POCV modes with a corner's
// LVF groups (sta/pocv_path.tcl), late (max) and early (min) arrivals, against a local-mismatch
// Monte Carlo of the same chain in ngspice (templates/mc_chain.sp, tt_mm, one deck per sample,
// fixed seeds), which is the statistical model the LVF tables were measured with.

// What sta/pocv_path.tcl reports for one input edge (library time unit).
struct StaPocvPath {
  int stages = 0;
  double nominalNs = 0, meanNs = 0, sigmaNs = 0;
  std::vector<double> z, quantileNs;  // arrival at y with sta_pocv_quantile = z[i]
};
struct StaPocvTiming {
  StaPocvPath rise, fall;  // edge at a; the five-stage chain inverts
};

// The quantile levels the Tcl asks for, the spec's sta.pocv_quantiles_z: Phi^-1(0.95), Phi^-1(0.99),
// 3 (99.865 %).
const std::vector<double>& pocvQuantileZ();

// Parses the "@@ <edge> ..." lines; throws wudel::Error when an edge or a quantile is missing, or
// when the report's path type is not `expect` (an early quantile where the late one belongs:
// pathTypeProblem). `moments`: the report must hold the stages' mean, shift and std_dev lines
// (skew_normal mode; in normal mode OpenSTA prints a sigma per stage and no moments).
StaPocvTiming parseStaPocv(const std::string& output, const std::vector<double>& z,
                           const std::string& expect = spec().sta.pathDelay, bool moments = true);
// `pathDelay`: what the script is asked for, the spec's unless a test asks for the other; the
// report must be of the spec's type. `mode`: sta_pocv_mode.
StaPocvTiming staPocvTiming(const std::string& libertyPath, double slewNs, double loadPf,
                            const std::string& pathDelay = spec().sta.pathDelay,
                            const std::string& mode = spec().sta.pocvMode);
// The early arrivals: the min path, whose report must say min.
StaPocvTiming staPocvEarly(const std::string& libertyPath, double slewNs, double loadPf, const std::string& mode);

// One quantity compared: SPICE's figure from the samples against STA's.
struct PocvFigure {
  std::string quantity;  // nominal | mean | sigma | quantile
  double p = 0;          // probability level of a quantile (Phi(z)), else 0
  double z = 0;
  double spiceNs = 0, staNs = 0;
  Interval spiceCi;      // 95 %: order statistics for a quantile, empty otherwise
  double relError() const { return (staNs - spiceNs) / spiceNs; }
};

// Compares STA's path with the Monte Carlo delays of the same edge (library time unit, every
// sample measured: a flagged sample is the slow tail and makes the comparison void, the caller
// reports it instead). `spiceNominalNs` is the chain without mismatch.
std::vector<PocvFigure> comparePocv(std::vector<double> spiceNs, double spiceNominalNs, const StaPocvPath& sta);
// The early arrivals at each z against the samples' 1 - Phi(z) quantile (quantity "early_quantile",
// p = 1 - Phi(z)).
std::vector<PocvFigure> comparePocvEarly(std::vector<double> spiceNs, const StaPocvPath& early);

struct PocvChainRun {
  Corner corner;
  double slewNs = 0, loadPf = 0;
  PointResult nominal;                // section <process>
  std::vector<long> seeds;            // per sample
  std::vector<PointResult> samples;   // section <process>_mm, tpd_rise and tpd_fall in seconds
  double cpuSeconds = 0, wallSeconds = 0;
};

// The sample decks (for tests and inspection); halfGuessS is the first half period.
std::vector<DeckJob> pocvChainJobs(const Kit& kit, const CellNetlist& netlist, const LibertyHeader& header,
                                   const Corner& corner, double slewNs, double loadPf, double halfGuessS,
                                   const std::vector<long>& seeds, const std::string& section);

PocvChainRun runPocvChain(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& header,
                          const Corner& corner, double slewNs, double loadPf, double halfGuessS, int samples,
                          long seed0);

}  // namespace wudel
