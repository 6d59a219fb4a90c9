#pragma once
#include <string>
#include <vector>

#include "wudel/kit/CellNetlist.h"

namespace wudel {

// The netlist a cell's decks simulate against a second view of the same cell written apart from it
// (the kit's CDL): per signal input, the gate width of each device kind (model and length) that the
// input drives, and over the whole cell the width of each device kind. Device names, stacking and
// m= multipliers differ between the views; what a cell's timing rests on may not. One figure per
// input and one for the cell: the summed |width difference| in um over every device kind.
struct NetlistAuditRow {
  std::string pin;  // a signal input, or "" for the whole cell
  double widthDifferenceUm = 0;
};
std::vector<NetlistAuditRow> auditNetlist(const Subckt& simulated, const Subckt& reference);

}  // namespace wudel
