#pragma once
#include <map>
#include <string>

#include "wudel/kit/CellNetlist.h"

namespace wudel {

// An X line for a kit cell with its ports in the subckt's own order (it differs per cell).
// Supplies default to the deck's rails: VPWR/VPB -> vpwr, VGND/VNB -> vgnd. Throws wudel::Error
// when a signal port has no net.
std::string cellInstance(const Subckt& cell, const std::string& instName,
                         const std::map<std::string, std::string>& nets);

}  // namespace wudel
