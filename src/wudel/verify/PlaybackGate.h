#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/verify/Summary.h"

namespace wudel {

// The gate on the device laws played back in ngspice (src/wudel/playback/): at every point the
// comparison judges a law's formula and the law is played back, the played-back error must agree
// with the formula's, both against the same kit chain delay:
//   - both have a value, or neither (a law the circuit cannot play where its formula predicts, or
//     the reverse, diverges);
//   - the same sign where both |errors| reach the spec's playback.sign_floor;
//   - the played-back and the formula's predicted delays within the spec's playback.delay_factor:
//     max(p/f, f/p) - 1 <= delay_factor, with p = 1 + played error, f = 1 + formula error (the
//     ratio of the two predictions: the kit chain's delay cancels).
//
// The law's devices are judged the same way at the biases of the kit transistor's own sweep
// (errors/playback_iv.csv: the device in ngspice, as an nfet and as its pfet mirror, against the
// current the law states, within the spec's playback.current_factor): a device that is not its law
// (a sign, a unit) is caught there by its current, before any chain is read.
struct PlaybackJudgement {
  bool device = false;  // a device at its sweep's bias (edge holds <device>_iv), else a chain point
  std::string law, edge, region;
  double vdd = 0;
  std::optional<double> formulaError, playedError;
  std::optional<double> factor;  // max(p/f, f/p) - 1 where both have a value
  bool valueMissing = false;     // one of the two has a value, the other none
  bool signDiffers = false;
  bool pass = false;
  std::string why;               // what disagreed, or why a value is missing
};

// One point's decision against the spec's bounds (or the bounds given, for the gate tests).
PlaybackJudgement judgePlayback(std::optional<double> formulaError, std::optional<double> playedError);
PlaybackJudgement judgePlayback(std::optional<double> formulaError, std::optional<double> playedError, double delayFactor,
                                double signFloor);

// Rows per law, edge (or <device>_iv) and region that holds a judged point:
//   playback_<law>_<edge>_<region>_worst_delay_factor  (where a point has both values; bound delay_factor)
//   playback_<law>_<device>_iv_<region>_worst_current_factor (bound current_factor)
//   playback_<law>_<edge>_<region>_sign_disagreements  (count, bound problems)
//   playback_<law>_<edge>_<region>_points_without_value (count of points where one of the two has no value)
std::vector<SummaryRow> playbackRows(const std::vector<PlaybackJudgement>& judged);

// The judgements from the comparison's errors/points.csv (model, chain, edge, region, nominal,
// non-calibration points), errors/playback.csv (non-calibration points) and errors/playback_iv.csv
// in folder `errorsDir`. A missing or garbled file or column throws wudel::Error.
std::vector<PlaybackJudgement> judgePlaybackFiles(const std::string& errorsDir);

// The gate's summary rows from those files: playbackRows of the judged points, a failing
// playback_<law>_<edge>_no_judged_points for each played law and edge (and playback_<law>_iv_...
// for a law with no device point) without one, and a failing playback_inputs_unreadable (with
// `why` set) when a file is missing or garbled. `judged` gets the points.
std::vector<SummaryRow> playbackGateRows(const std::string& errorsDir, std::vector<PlaybackJudgement>& judged,
                                         std::string& why);

// verify/playback.csv
std::string playbackJudgementsCsv(const std::vector<PlaybackJudgement>& judged);

}  // namespace wudel
