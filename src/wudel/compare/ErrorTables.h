#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/device/BiasRegion.h"

namespace wudel {

// VDD regions bounded by the one threshold of the device driving the edge (BiasRegion.h):
//   sub: VDD < Vth,  near: Vth <= VDD < Vth + kNearBand,  super: above.
std::string vddRegion(double vdd, double vth);

// One measured delay against one model's prediction; predicted empty when the model has no
// value there (reason says why), and then rel_error is empty too.
struct ErrorPoint {
  std::string chain, cell, arc, corner, tag;
  double vdd = 0;
  std::string edge;     // fall (tphl) | rise (tplh)
  std::string region;
  double measured = 0;  // s
  std::string model;
  double referenceVdd = 0;
  std::optional<double> predicted;  // s
  std::string reason;
  // The model was calibrated on this very point (it "predicts" itself): kept in points.csv,
  // never counted in the error statistics.
  bool calibration = false;
  std::optional<double> relError() const;  // (predicted - measured) / measured
  std::optional<double> logError() const;  // |ln(predicted / measured)|: x2 and /2 alike
};

struct ErrorSummary {
  std::string model, edge, region, tag;
  int count = 0;        // predicted points, the statistics' sample
  int calibration = 0;  // calibration points, not in the statistics
  int undefined = 0;    // points where the model has no value
  double median = 0, mean = 0, worst = 0;  // of |rel_error|, only when count > 0
  double medianLog = 0, worstLog = 0;      // of |ln(predicted/measured)|, only when count > 0
  // max(predicted/measured, measured/predicted): |rel_error| saturates at 1 for a prediction
  // far below the measurement, the factor does not.
  double worstFactor = 0;
};

// Per (tag, model, edge) and each region sub, near, super and "all"; a region without a
// predicted point has a row with count 0.
std::vector<ErrorSummary> summarise(const std::vector<ErrorPoint>& points);
std::optional<ErrorSummary> findSummary(const std::vector<ErrorSummary>& s, const std::string& model,
                                        const std::string& edge, const std::string& region,
                                        const std::string& tag = "");

std::string pointsCsv(const std::vector<ErrorPoint>& points);
std::string summaryCsv(const std::vector<ErrorSummary>& summary);
// Signed relative error in bins of 0.1 from -1 to +1, then [1, 2), [2, 10), [10, inf).
std::string histogramCsv(const std::vector<ErrorPoint>& points, const std::string& model);

}  // namespace wudel
