#pragma once
#include <string>

#include "wudel/config/Corner.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/logic/Arc.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/DeckTemplate.h"

namespace wudel {

class Kit;

// Output edge thresholds of an arc's two output edges, in volts: edge 1 follows the input rise,
// edge 2 the input fall.
struct ArcEdges {
  bool outRisesFirst = false;  // output rises when the related input rises
  std::string firstTables[2];   // {delay table, transition table} of edge 1: cell_fall, fall_transition
  std::string secondTables[2];
};

ArcEdges arcEdges(const Arc& arc);

// The source arc_nldm.sp drives input `pin` with: vn_<pin> on node n_<pin>.
std::string arcInputSource(const std::string& pin);

// The deck values shared by arc_settle.sp and arc_nldm.sp: kit paths, corner, instance, side
// inputs held at their sensitising levels (SIDE_SOURCES as DC sources for arc_settle.sp; for
// arc_nldm.sp every input has a PWL source, INPUT_SOURCES, and SIDE_LEVELS alters them), and the
// measurement thresholds from the shipped header.
DeckVars arcCircuitVars(const Kit& kit, const Subckt& cell, const Arc& arc, const Corner& corner,
                        const LibertyHeader& h);

}  // namespace wudel
