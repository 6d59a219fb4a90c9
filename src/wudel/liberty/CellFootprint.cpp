#include "wudel/liberty/CellFootprint.h"

#include <cctype>

#include "wudel/util/Error.h"

namespace wudel {

std::string cellFootprint(const std::string& cell) {
  const size_t us = cell.rfind('_');
  bool digits = us != std::string::npos && us + 1 < cell.size() && us > 0 && cell[us - 1] != '_';
  for (size_t i = us + 1; digits && i < cell.size(); ++i) digits = std::isdigit(static_cast<unsigned char>(cell[i])) != 0;
  if (!digits) throw Error("liberty: " + cell + ": no drive-strength suffix (_<digits>) to take its footprint from");
  return cell.substr(0, us);
}

}  // namespace wudel
