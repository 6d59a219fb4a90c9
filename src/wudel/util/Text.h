#pragma once
#include <cctype>
#include <string>

namespace wudel {

// ASCII lower case: ngspice folds every name to it (node and device names, `alter @...`).
inline std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

}  // namespace wudel
