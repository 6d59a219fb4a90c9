#pragma once
#include <cctype>
#include <string>

namespace wudel {

// ASCII lower case: ngspice folds every name to it (node and device names, `alter @...`).
inline std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// A kit cell's name without the library prefix (sky130_fd_sc_hd__inv_1 -> inv_1), as check names,
// CSV columns and configurations write it; other names are returned as they are.
inline std::string shortCellName(const std::string& cell) {
  const std::string prefix = "sky130_fd_sc_hd__";
  return cell.rfind(prefix, 0) == 0 ? cell.substr(prefix.size()) : cell;
}

}  // namespace wudel
