#pragma once
#include <string>
#include <vector>

#include "wudel/kit/CellNetlist.h"

namespace wudel {

// Every position where the extracted subckt's ports differ from the schematic's ("position 2: VNB
// where the schematic has VGND", "missing port Y"): decks connect a cell by position, so an
// extraction in another order would drive a supply with a signal. Empty when the orders agree.
std::vector<std::string> portOrderDifferences(const Subckt& extracted, const Subckt& schematic);

}  // namespace wudel
