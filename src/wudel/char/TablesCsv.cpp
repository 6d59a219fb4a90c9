#include "wudel/char/TablesCsv.h"

#include <cstdio>

#include "wudel/util/Csv.h"

namespace wudel {

namespace {
std::string quoted(const std::string& s) { return csvField(s); }
}  // namespace

std::string tablesCsv(const std::vector<CellData>& cells) {
  std::string out = "cell,corner,related_pin,pin,when,table,i1,i2,slew_ns,load_pf,value,flag\n";
  char buf[128];
  for (auto& c : cells)
    for (auto& a : c.arcs)
      for (auto* group : {&a.tables, &a.power})
      for (auto& [name, t] : *group)
        for (size_t i = 0; i < t.values.size(); ++i)
          for (size_t j = 0; j < t.values[i].size(); ++j) {
            auto& p = t.values[i][j];
            out += c.cell + "," + c.corner.name() + "," + a.arc.relatedPin + "," + a.arc.pin + "," +
                   quoted(a.arc.when) + "," + name + ",";
            std::snprintf(buf, sizeof buf, "%zu,%zu,%.7g,%.7g,", i, j, t.index1[i], t.index2[j]);
            out += buf;
            if (p.value) {
              std::snprintf(buf, sizeof buf, "%.7g", *p.value);
              out += buf;
            }
            out += "," + quoted(p.flag) + "\n";
          }
  return out;
}

}  // namespace wudel
