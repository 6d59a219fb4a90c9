#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "wudel/char/NldmCharacteriser.h"
#include "wudel/config/Corner.h"
#include "wudel/spice/Engine.h"

namespace wudel {

class Kit;
class CellNetlist;
struct LibertyHeader;

// Driver edges and their replay. The edge the library declares is chosen by rule over the family
// of real drivers (edge/EdgeRule.h, edge/DeclaredEdge.h); this file keeps what any declared edge
// needs (DriverEdge, DriverWaveforms, the library's groups, InputEdges) and the chain edge declared
// before the rule, which the rule now judges beside its candidates (inv_1_chain), captured at one
// corner by templates/driver_waveform.sp:
// the output of the second of two like stages of a chain of kit inv_1, each stage loading its node
// with f real inv_1 inputs (each loaded by four inv_1), the first driven by an ideal ramp of the
// slew; f is searched (a bounded count of transients) until the 20-80 % time at the second node is
// the Liberty slew within kDriverSlewTolerance. One family with one continuous parameter, the same
// receivers the tables are loaded with (ReceiverLoad.h). Each edge is kept as the times at which
// the pin completes the fractions kDriverLevelsMeasured of its swing, its time axis then scaled so
// that the slew is the index value exactly: the tables, the off-grid runs and the library's
// normalized_driver_waveform all carry this one waveform.

// Fractions of the swing at which an edge is sampled; the tail levels are dense because the
// receiving gate's current is exponential in its input below threshold. The first and last are
// written (and replayed) as 0 and 1: an edge is clipped at 0.1 % of its swing at either end.
const std::vector<double>& driverLevelsMeasured();
const std::vector<double>& driverLevelsWritten();
constexpr double kDriverSlewTolerance = 0.005;
// Transients per edge: f = 0, growing f to a bracket and the regula falsi.
constexpr int kDriverMaxSteps = 24;
constexpr int kDriverMaxDoublings = 16;

struct DriverEdge {
  std::vector<double> times;   // seconds from the edge's start (first level), one per level
  double fanout = 0;           // f: inv_1 inputs (each with its own fanout of four) on each stage
  double measuredSlewS = 0;    // 20-80 % time at the pin before scaling
  bool reached = true;         // false: the unloaded chain (f = 0) was slower; time compressed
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

// Per corner name, the pin_cap_eff.sp job of the receivers' unit (receiverUnitJob on that corner's
// grid): the grid of requests[0 .. count), which char runs on the corner's own grid.
std::map<std::string, PinCapJob> receiverUnitJobs(const std::vector<NldmRequest>& requests, size_t count);
// Measures each corner's unit (unitJobs must hold every corner of requests[0 .. count)) and gives
// requests[0 .. count) real receiving gates as their load.
void attachReceiverLoads(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                         std::vector<NldmRequest>& requests, size_t count,
                         const std::map<std::string, PinCapJob>& unitJobs);

// Captures, per corner, the waveforms of every slew of requests[0 .. count) (one deck per corner)
// and gives each of those requests its edges. The captured waveforms, one per corner, are returned.
std::vector<DriverWaveforms> attachDriverEdges(Engine& engine, const Kit& kit, const LibertyHeader& h,
                                               std::vector<NldmRequest>& requests, size_t count);

}  // namespace wudel
