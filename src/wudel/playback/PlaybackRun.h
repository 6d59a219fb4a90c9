#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/compare/CompareRun.h"
#include "wudel/compare/DelayModels.h"
#include "wudel/compare/ErrorTables.h"
#include "wudel/device/DeviceRun.h"

namespace wudel {

class Engine;
class Kit;

// One VDD of a chain played back with a device law: the kit chain's delay of the edge, the
// played-back chain's, and the played-back prediction calibrated as the formula is (at the grid
// VDD nearest the law's reference, DelayModels.h): predicted(V) = kit(Vref) played(V) / played(Vref).
struct PlaybackPoint {
  std::string law, chain, cell, corner, edge, region;
  double vdd = 0;
  double referenceVdd = 0;
  bool calibration = false;             // the calibration point predicts itself: not an error
  std::optional<double> transistor;     // s, the kit chain (wudel compare's)
  std::optional<double> played;         // s, the played-back chain as simulated
  std::optional<double> predicted;      // s, calibrated
  std::string reason;                   // why a value is missing
  std::optional<double> error() const;  // (predicted - transistor) / transistor
};

// The VDDs of `grid` a law is played back at for an edge driven by `dev`: where its formula has a
// value (the square and alpha-power laws above their fitted Vth); the subthreshold law in the sub
// and near regions only: above them its current grows as exp(V / (n VT)) far past any transistor's
// (at 1.80 V the nfet's fit gives amperes), which no deck can follow. None when that leaves one VDD.
std::vector<double> playedVdds(DelayModel law, const EdgeDevice& dev, const std::vector<double>& grid, double tempC);

// The points of one law and edge from the kit chain and the played chain (run at `vdds`, its
// points in that order; a flagged one has no delay).
std::vector<PlaybackPoint> playbackPoints(DelayModel law, const std::string& edge, const ChainOutcome& kitChain,
                                          const EdgeDevice& dev, const std::vector<double>& vdds,
                                          const std::vector<ChainPoint>& played);

// Plays back every law on each kit chain given (nominal chains of wudel compare) with the devices
// of `devices`, one deck per chain, law and edge, through the engine.
std::vector<PlaybackPoint> runPlayback(const std::vector<ChainOutcome>& kitChains, const std::vector<DeviceResult>& devices,
                                       const CellNetlist& netlist, const Kit& kit, Engine& engine);

// The device sweeps whose fits stand in for the transistors of the chains' cells (one each, the
// sweep of the transistor's model nearest in width at the chain's process and temperature).
std::vector<const DeviceResult*> playedDevices(const std::vector<ChainOutcome>& kitChains,
                                               const std::vector<DeviceResult>& devices, const CellNetlist& netlist);

// errors/playback.csv
std::string playbackCsv(const std::vector<PlaybackPoint>& points);
// errors/hist_playback_<law>.csv: the signed played-back errors in the bins of histogramCsv.
std::string playbackHistogramCsv(const std::vector<PlaybackPoint>& points, DelayModel law);

}  // namespace wudel
