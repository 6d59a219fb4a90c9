#include "wudel/spice/CellInstance.h"

#include "wudel/util/Error.h"

namespace wudel {

std::string cellInstance(const Subckt& cell, const std::string& instName,
                         const std::map<std::string, std::string>& nets) {
  std::string line = "X" + instName;
  for (auto& p : cell.ports) {
    auto it = nets.find(p);
    if (it != nets.end()) line += " " + it->second;
    else if (p == "VPWR" || p == "VPB") line += " vpwr";
    else if (p == "VGND" || p == "VNB") line += " vgnd";
    else throw Error("instance " + instName + " of " + cell.name + ": no net for port " + p);
  }
  return line + " " + cell.name;
}

}  // namespace wudel
