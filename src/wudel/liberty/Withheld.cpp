#include "wudel/liberty/Withheld.h"

namespace wudel {

const Withheld* findWithheld(const std::vector<Withheld>& list, const std::string& cell, const std::string& entry,
                             const std::string& corner) {
  for (auto& w : list)
    if ((w.cell == "*" || w.cell == cell) && (w.corner == "*" || w.corner == corner) && w.entry == entry) return &w;
  return nullptr;
}

}  // namespace wudel
