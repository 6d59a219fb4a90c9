#pragma once
#include <map>
#include <string>

#include "wudel/kit/CellNetlist.h"

namespace wudel {

// The kit's CDL view of its cells (libs.ref/sky130_fd_sc_hd/cdl): written apart from the SPICE
// netlist the decks simulate, with its own device names, stacking and m= multipliers. Each M card
// becomes a Transistor whose model carries the sky130_fd_pr__ prefix and whose width is w x m, in
// um as the CDL writes them. Cells by name; throws wudel::Error on a card it cannot read.
std::map<std::string, Subckt> parseCdl(const std::string& text, const std::string& sourceName);
std::map<std::string, Subckt> readCdlFile(const std::string& path);

}  // namespace wudel
