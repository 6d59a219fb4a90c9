#pragma once
#include <string>
#include <vector>

#include "wudel/char/DriverWaveform.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/edge/EdgeRule.h"

namespace wudel {

class CellNetlist;
class Engine;
class Kit;
struct LibertyHeader;

// What char measures its tables with in driver mode: per corner of requests[0 .. count) the edge
// the rule chooses (EdgeRule.h) on that corner's grid, with the requests' own load (their
// receivers, attached before). Each of those requests gets its edges; the corners run together.
struct DeclaredEdgeRun {
  std::vector<DriverWaveforms> waveforms;   // one per corner, in the order of first appearance
  std::vector<EdgeRuleChoice> choices;
};
DeclaredEdgeRun attachDeclaredEdges(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                                    std::vector<NldmRequest>& requests, size_t count);

// The edges a written library declares (its normalized_driver_waveform groups wudel_driver_rise and
// wudel_driver_fall) at `slews` (library unit), read as OpenSTA reads them (linear in slew between
// rows): the edges its tables were measured with, for the runs that must use them again (the
// off-grid check, the Monte Carlo). Flagged when the library declares no such group.
InputEdges libraryInputEdges(const std::string& libPath, const std::vector<double>& slews, const LibertyHeader& h);

// The notes a library writes in its declared-edge groups: per rule slew, the chosen candidate and
// its worst delay error over the family (or that no member reached it).
std::vector<std::string> edgeRuleNotes(const std::vector<EdgeRuleChoice>& choices, const std::string& corner, bool rising);

}  // namespace wudel
