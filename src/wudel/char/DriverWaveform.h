#pragma once
#include <string>
#include <utility>
#include <vector>

#include "wudel/char/NldmCharacteriser.h"
#include "wudel/config/Corner.h"
#include "wudel/spice/Engine.h"

namespace wudel {

class Kit;
struct LibertyHeader;

// The input edges of input_waveform: driver, captured at one corner by templates/driver_waveform.sp:
// a kit inverter (the weakest of inv_1 .. inv_16 that reaches the slew), its input an ideal ramp of
// the same slew, drives a linear capacitor and a receiving inv_1 with a fanout of four, and the
// capacitor is searched (a bounded count of transients) until the 20-80 % time at the receiving
// pin is the Liberty slew within kDriverSlewTolerance. Each edge is kept as the times at which
// the pin completes the fractions kDriverLevelsMeasured of its swing, its time axis then scaled so
// that the slew is the index value exactly: the tables, the held-out runs and the library's
// normalized_driver_waveform all carry this one waveform.

// Fractions of the swing at which an edge is sampled; the tail levels are dense because the
// receiving gate's current is exponential in its input below threshold. The first and last are
// written (and replayed) as 0 and 1: an edge is clipped at 0.1 % of its swing at either end.
const std::vector<double>& driverLevelsMeasured();
const std::vector<double>& driverLevelsWritten();
constexpr double kDriverSlewTolerance = 0.005;
// Transients per edge: five bank members, doublings of the capacitor and the regula falsi.
constexpr int kDriverMaxSteps = 24;
constexpr int kDriverMaxDoublings = 16;

struct DriverEdge {
  std::vector<double> times;   // seconds from the edge's start (first level), one per level
  int bank = 0;                // 1..5: inv_1, inv_2, inv_4, inv_8, inv_16
  double capF = 0;             // the driver's linear load beside the receiving pin
  double measuredSlewS = 0;    // 20-80 % time at the pin before scaling
  bool reached = true;         // false: the strongest driver unloaded was slower; time compressed
  double scale = 1;            // target / measured, applied to `times`
  std::string flag;            // why there is no edge (then `times` is empty)
};

struct DriverWaveforms {
  Corner corner;
  std::vector<double> slews;                // Liberty slews, library time unit, ascending
  std::vector<DriverEdge> rise, fall;       // per slew, of the receiving pin
  // First flag of any edge, empty when every edge was captured.
  std::string flag() const;
  // The edge at a captured slew (library unit; must be one of `slews`).
  const DriverEdge& edge(double slew, bool rising) const;
};

// The Liberty name of a corner's waveforms, as driver_waveform_rise/_fall name them.
std::string driverWaveformName(bool rising);

// One deck per (corner, slews): slews in the library time unit.
DeckJob driverWaveformDeck(const Kit& kit, const LibertyHeader& h, const Corner& corner, std::vector<double> slews);
DriverWaveforms parseDriverWaveforms(const DeckResult& r, const LibertyHeader& h, const Corner& corner,
                                     std::vector<double> slews);

// Captures every request's waveforms, one deck each, on the engine's pool; results in order.
std::vector<DriverWaveforms> captureDriverWaveforms(Engine& engine, const Kit& kit, const LibertyHeader& h,
                                                    const std::vector<std::pair<Corner, std::vector<double>>>& requests);

// The library's normalized_driver_waveform groups: rise and fall of a driver's captured edges
// (times in the library unit), or the one "ramp" the kit writes, for the same slews.
std::vector<DriverWaveformTable> driverWaveformTables(const DriverWaveforms& w, const LibertyHeader& h);
DriverWaveformTable rampWaveformTable(const std::vector<double>& slews, const LibertyHeader& h);

// The edges of a request's slew rows out of its corner's waveforms; flagged when a row's edge is.
InputEdges inputEdges(const DriverWaveforms& w, const std::vector<double>& slews);

// Captures, per corner, the waveforms of every slew of requests[0 .. count) (one deck per corner)
// and gives each of those requests its edges. The captured waveforms, one per corner, are returned.
std::vector<DriverWaveforms> attachDriverEdges(Engine& engine, const Kit& kit, const LibertyHeader& h,
                                               std::vector<NldmRequest>& requests, size_t count);

}  // namespace wudel
