#pragma once
#include <string>

#include "wudel/kit/CellNetlist.h"

namespace wudel {

// Whether the characteriser can take a cell, judged from its transistors and never from its name:
// it takes static CMOS combinational cells, whose every output is pulled to a rail for every input
// vector. The rest fail deep inside a run (a flop's tables, a tie cell's missing arc), so the
// configuration check refuses them first, with the reason the netlist gives:
//   no transistors (fill, tap, diode, the resistor tie conb), a body off VPB/VNB (an extra supply:
//   lpflow cells), no signal port or no output (decap), no input (tie, KAPWR decap), a loop between
//   channel-connected stages (flop, latch, clock gate), an output that floats or is left unresolved
//   at some input vector (tristate, pass-transistor outputs).
struct CellSupport {
  bool supported = false;
  std::string reason;  // empty when supported; else one phrase, no newline
};
CellSupport combinationalSupport(const Subckt& cell);

}  // namespace wudel
