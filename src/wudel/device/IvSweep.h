#pragma once
#include <string>
#include <vector>

#include "wudel/spice/Engine.h"

namespace wudel {

class CellNetlist;

// One swept curve: x is the swept voltage, id the drain current, both magnitudes. Points that
// the engine flagged are absent (never filled in).
struct IvCurve {
  double fixedV = 0;  // Vds of an Id-Vgs curve, Vgs of an Id-Vds curve
  std::vector<double> x, id;
};

// The sweeps of one device instance (one width) at one process corner and temperature.
struct DeviceSweep {
  std::string model;    // sky130_fd_pr__nfet_01v8, ...
  std::string process;
  double tempC = 25;
  double wUm = 0, lUm = 0;
  std::vector<IvCurve> idVgs;  // one per drain bias, in increasing Vds
  std::vector<IvCurve> idVds;  // one per gate bias, in increasing Vgs
  IvCurve idDiag;              // Vgs = Vds swept together (fixedV unused): a stage's bias at VDD
  int flaggedPoints = 0;
  std::string flagReason;      // first flagged point's reason
};

// What one deck sweeps: a device type at several geometries and the bias grids.
struct IvSweepPlan {
  std::string model;
  std::vector<std::pair<double, double>> geometries;  // (W, L) in um
  double vmax = 1.8, vstep = 0.01;
  // 0.2 ... 0.6 V: drain biases below the devices' threshold, where a subthreshold stage's Vds lies,
  // for the subthreshold law's DIBL term.
  std::vector<double> vdsList{0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.35, 1.8};
  std::vector<double> vgsList{0.3, 0.45, 0.6, 0.9, 1.2, 1.5, 1.8};

  int pointsPerSweep() const;
  int sweeps() const { return static_cast<int>(vdsList.size() + vgsList.size()) + 1; }  // the last: Vgs = Vds
  bool isPfet() const { return model.find("pfet") != std::string::npos; }
};

// The devices the hd cells contain plus pfet_01v8 (swept for comparison, at the pfet geometries
// the cells use): (W, L) pairs read from the named cells' netlists.
std::vector<IvSweepPlan> devicePlans(const CellNetlist& netlist, const std::vector<std::string>& cells);

DeckJob ivSweepJob(const IvSweepPlan& plan, const std::string& combinedLib, const std::string& process,
                   double tempC);
// One DeviceSweep per geometry of the plan, from the deck's points.
std::vector<DeviceSweep> ivSweepResult(const IvSweepPlan& plan, const std::string& process, double tempC,
                                       const DeckResult& result);

}  // namespace wudel
