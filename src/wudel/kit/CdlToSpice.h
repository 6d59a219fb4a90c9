#pragma once
#include <string>
#include <vector>

namespace wudel {

// The subckts `cells` of a CDL view as a SPICE netlist the decks can include, in the form of the
// kit's own sky130_fd_sc_hd SPICE netlist: each M card becomes X cards of the kit's device subckts
// (the CDL's bare nfet_01v8 / pfet_01v8_hvt become sky130_fd_pr__nfet_01v8 / ...), with its w and l
// in um as the CDL writes them (the models' .option scale=1.0u). A card of m=N becomes N X cards
// named <card>_1 ... <card>_N, one per finger as the layout draws them: each finger then draws its
// own local mismatch in a Monte Carlo (one card with m=N would give all N one draw). The CDL's
// layout annotations (mult, sa, sb, sd, topography, area, perim) are dropped: the kit's SPICE
// netlist carries none of them either. Ports keep the CDL's order. Throws wudel::Error naming the
// card for anything else in a chosen cell (resistors, diodes, subckt calls, an M card without w or
// l, mult other than 1) and for a cell the CDL does not hold.
std::string cdlCellsAsSpice(const std::string& cdlText, const std::vector<std::string>& cells,
                            const std::string& sourceName);

}  // namespace wudel
