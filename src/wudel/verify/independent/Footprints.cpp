#include "wudel/verify/independent/Footprints.h"

#include <regex>
#include <set>

namespace wudel::independent {

namespace {

// The cell's function as measured: its pins and, per input state, whether the output is high.
// Empty when a state was not measured or has no logic level.
std::string measuredFunction(const FootprintCell& c) {
  std::string f;
  for (auto& i : c.inputs) f += i + ",";
  f += "->";
  for (auto& o : c.outputs) f += o + ",";
  f += ":";
  for (auto& s : c.states) {
    if (!s.measured || (s.level > 0.1 && s.level < 0.9)) return "";
    std::string key;
    for (auto& [pin, high] : s.state) key += pin + (high ? "1" : "0");
    f += key + "=" + (s.level > 0.5 ? "1" : "0") + ";";
  }
  return c.states.empty() ? "" : f;
}

}  // namespace

std::vector<SummaryRow> judgeFootprints(const std::string& corner, const std::vector<FootprintCell>& cells, std::string* csv) {
  const std::string base = "independent_" + corner + "_cell_footprint_";
  int missing = 0, rule = 0, differences = 0, unmeasured = 0;
  // The rule, spelt here apart from the writer's: the name less a trailing _<digits>.
  static const std::regex drive("^(.+)_[0-9]+$");
  std::vector<std::string> functions;
  for (auto& c : cells) {
    std::smatch m;
    if (c.footprint.empty()) ++missing;
    else if (!std::regex_match(c.cell, m, drive) || c.footprint != m[1].str()) ++rule;
    functions.push_back(measuredFunction(c));
    if (functions.back().empty()) ++unmeasured;
  }
  for (size_t a = 0; a < cells.size(); ++a)
    for (size_t b = a + 1; b < cells.size(); ++b) {
      if (cells[a].footprint.empty() || cells[b].footprint.empty() || functions[a].empty() || functions[b].empty()) continue;
      const bool sameFootprint = cells[a].footprint == cells[b].footprint;
      const bool sameFunction = functions[a] == functions[b];
      // match_footprint swaps cells of one footprint: theirs must be one function. Cells of one
      // function may keep footprints apart (the kit's clkinv and inv), a swap the library forgoes.
      if (sameFootprint && !sameFunction) ++differences;
      if (csv)
        *csv += corner + "," + cells[a].cell + "," + cells[b].cell + "," + (sameFootprint ? "true" : "false") + "," +
                (sameFunction ? "true" : "false") + "\n";
    }
  return {{base + "missing", double(missing), 0, missing == 0},
          {base + "rule_differences", double(rule), 0, rule == 0},
          {base + "function_differences", double(differences), 0, differences == 0},
          {base + "truth_not_measured", double(unmeasured), 0, unmeasured == 0}};
}

SummaryRow judgeFootprintsAcrossCorners(const std::map<std::string, std::map<std::string, std::string>>& footprints) {
  int n = 0;
  for (auto& [cell, byCorner] : footprints) {
    std::set<std::string> seen;
    for (auto& [corner, f] : byCorner) seen.insert(f);
    if (seen.size() != 1) ++n;
  }
  return {"independent_cell_footprint_corner_differences", double(n), 0, n == 0};
}

}  // namespace wudel::independent
