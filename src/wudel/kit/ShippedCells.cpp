#include "wudel/kit/ShippedCells.h"

namespace wudel {

namespace {

bool holdsState(const LibertyGroup& cell) {
  for (auto* kind : {"ff", "latch", "ff_bank", "latch_bank", "statetable"})
    if (!cell.children(kind).empty()) return true;
  return false;
}

bool timed(const LibertyGroup& cell) {
  for (auto* pin : cell.children("pin"))
    if (!pin->children("timing").empty()) return true;
  // A bus or bundle times its pins one level further down.
  for (auto* kind : {"bus", "bundle"})
    for (auto* b : cell.children(kind))
      for (auto* pin : b->children("pin"))
        if (!pin->children("timing").empty()) return true;
  return false;
}

}  // namespace

std::vector<std::string> shippedCombinationalCells(const LibertyGroup& library) {
  std::vector<std::string> out;
  for (auto* cell : library.children("cell"))
    if (!cell->args.empty() && timed(*cell) && !holdsState(*cell)) out.push_back(cell->args.front());
  return out;
}

}  // namespace wudel
