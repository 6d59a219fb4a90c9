#pragma once
#include <string>

namespace wudel {

// A cell's cell_footprint: its function family, which every drive strength of one function shares,
// so that a resizer reading `in_place_swap_mode : match_footprint` (the kit's header) may swap them.
// The family is the cell's name without its drive-strength suffix ("_<digits>"), as the kit names
// its strengths: sky130_fd_sc_hd__a21oi_2 -> sky130_fd_sc_hd__a21oi. The characteriser refuses a
// footprint shared by cells whose extracted functions differ (footprintConflict), and the
// independent check judges it against the cells' own DC truth tables. Throws wudel::Error when the
// name ends in no drive strength.
std::string cellFootprint(const std::string& cell);

}  // namespace wudel
