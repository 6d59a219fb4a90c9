#include "wudel/char/CellData.h"

namespace wudel {

bool NldmTable::complete() const {
  for (auto& row : values)
    for (auto& p : row)
      if (!p.value) return false;
  return !values.empty();
}

std::vector<std::string> CellData::flags() const {
  std::vector<std::string> out;
  if (!belowFloor.empty()) out.push_back(cell + " " + corner.name() + ": " + belowFloor);
  for (auto& a : arcs)
    for (auto* group : {&a.tables, &a.power})
      for (auto& [name, t] : *group)
        for (size_t i = 0; i < t.values.size(); ++i)
          for (size_t j = 0; j < t.values[i].size(); ++j)
            if (!t.values[i][j].value)
              out.push_back(cell + " " + corner.name() + " " + a.arc.relatedPin + "->" + a.arc.pin +
                            (a.arc.when.empty() ? "" : " when " + a.arc.when) + " " + name + "[" +
                            std::to_string(i) + "][" + std::to_string(j) + "]: " + t.values[i][j].flag);
  for (auto& c : pinCaps)
    if (!c.rise || !c.fall) out.push_back(cell + " " + corner.name() + " pin " + c.pin + " capacitance: " + c.flag);
  for (auto& l : leakage)
    if (!l.value) out.push_back(cell + " " + corner.name() + " leakage when " + l.when + ": " + l.flag);
  return out;
}

}  // namespace wudel
