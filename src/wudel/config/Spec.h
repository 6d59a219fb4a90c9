#pragma once
#include <map>
#include <string>
#include <vector>

namespace wudel {

// The proof's bounds and constraints, read from configs/spec.yaml of the source tree (the one
// place they are written; tests/spec_test.cpp holds them to the promised values).
struct Spec {
  struct Bounds {
    double shippedMedianPlain = 0, shippedMedianExtracted = 0, heldOutWorst = 0, pathWorst = 0, pocv = 0;
    double sideInputExcursion = 0, stepAccuracy = 0, lvfNominal = 0, problems = 0, netlistWidthDifferenceUm = 0;
    double yosysMapCellsMin = 0, tableLoadSlack = 0, faultBand = 0, nldmCpuPerPointS = 0;
  } bounds;
  struct Independent {
    double timingRelError = 0, pinCapRelError = 0, leakageRelError = 0, internalPowerRelError = 0;
    double internalPowerSignFloor = 0;
    // The report's figures against decks of their own (src/wudel/verify/figures/).
    double figureEnergyRelError = 0, figureDelayRelError = 0, minEnergyVddDifferenceV = 0, pathDelayRelError = 0;
    // The output transition a run measures at the written max_capacitance and the input pins'
    // max_transition, against the output's written max_transition (char/OutputLimits.h).
    double maxCapacitanceTransitionRelError = 0;
  } independent;
  // The device laws played back in ngspice against their formulas (src/wudel/verify/PlaybackGate.h).
  struct Playback {
    double delayFactor = 0, currentFactor = 0, signFloor = 0;
  } playback;
  int mcCiSamples = 0;
  bool mcCiSeedFixed = false;
  double tempMinC = 0, tempMaxC = 0;
  struct Run {
    double maxTablePoints = 0;  // arcs x slews x loads x corners a configuration may ask for
  } run;
  struct Sta {
    std::string pathDelay, pocvMode;
    double pocvCheckedZ = 0;
    std::vector<double> pocvQuantilesZ;
    std::vector<int> betweenIndexPoints;   // 1-based
    double chainOutputLoadPf = 0, clockPeriodFactor = 0, powerPeriodLargestSlews = 0, activity = 0, duty = 0;
  } sta;
  struct Header {
    double slewDerate = 0, inputThresholdPct = 0, outputThresholdPct = 0, slewLowerPct = 0, slewUpperPct = 0;
    double defaultMaxTransitionShippedNs = 0;
    std::string timingDerate;
  } header;
  // The limits the writer puts in our libraries: each rule by name (README, "Limits"), the
  // max_capacitance search's tolerance and count of passes, and the least ratio of buf_8's
  // max_capacitance to inv_1's at every corner (a gate where both are characterised).
  struct Limits {
    std::string defaultMaxTransition, maxTransition, maxCapacitance;
    double searchTolerance = 0;
    int searchPasses = 0;
    double buf8OverInv1Min = 0;
  } limits;
  std::map<std::string, std::string> rcCorner;  // Liberty process -> the kit's RC rule
  struct Wires {
    double ladderConvergence = 0;   // relative change of the driven wire's delay when N doubles
    int ladderMaxSegments = 0;
    std::string pathLayer;
    double pathLengthUm = 0;
  } wires;
};

// <source tree>/configs/spec.yaml
std::string specPath();
// Reads and checks a spec file: a missing file, key or value, an unknown key, or a value that
// cannot be one (a negative bound, an empty range) throws wudel::Error naming it.
Spec readSpec(const std::string& path);
// The source tree's spec, read once.
const Spec& spec();

// The geometric mean of the spec's two index points (between_index_points) of an index; an index
// that does not reach the second point gives the geometric mean of its ends.
double betweenIndexPoints(const std::vector<double>& index);

}  // namespace wudel
