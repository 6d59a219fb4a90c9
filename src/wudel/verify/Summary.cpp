#include "wudel/verify/Summary.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <mutex>
#include <sstream>

#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

namespace {

const char* kHeader = "name,figure,bound,comparison,pass";

// The shortest text that reads back as the same double: CI judges the written figure, so a figure
// rounded onto its bound would be judged otherwise than the check judged it.
std::string exactNumber(double v) { return roundTripNumber(v, 6); }

// A whole field as a finite number; anything else (empty, "abc", "0.1x", nan, inf) is not one.
bool parseNumber(const std::string& s, double& v) {
  if (s.empty()) return false;
  char* end = nullptr;
  v = std::strtod(s.c_str(), &end);
  return end == s.c_str() + s.size() && std::isfinite(v);
}

}  // namespace

// One table, by family, rather than a field each writer fills: what a family measures fixes the
// direction of its bound, and almost every row is an error or a count of problems (le); a Yosys map
// holds at least `bound` cells (ge).
std::string summaryComparison(const std::string& name) {
  auto ends = [&](const std::string& s) { return name.size() >= s.size() && name.compare(name.size() - s.size(), s.size(), s) == 0; };
  if (name.rfind("yosys_maps_", 0) == 0 && ends("_cells")) return "ge";
  if (name.rfind("limits_", 0) == 0 && ends("_max_capacitance_buf_8_over_inv_1")) return "ge";
  return "le";
}

bool summaryJudgement(double figure, double bound, const std::string& comparison) {
  if (comparison == "le") return figure <= bound;
  if (comparison == "ge") return figure >= bound;
  if (comparison == "gt") return figure > bound;
  throw Error("summary: unknown comparison " + comparison);
}

std::vector<SummaryRow> readSummary(const std::string& path) {
  std::vector<SummaryRow> rows;
  if (!std::filesystem::exists(path)) return rows;
  std::istringstream in(readFile(path));
  std::string line;
  if (!std::getline(in, line) || line != kHeader)
    throw Error(path + ": not a summary (header \"" + line + "\", expected \"" + kHeader + "\")");
  while (std::getline(in, line)) {
    std::vector<std::string> f;
    std::stringstream ls(line);
    std::string cell;
    while (std::getline(ls, cell, ',')) f.push_back(cell);
    SummaryRow r;
    if (f.size() != 5 || f[0].empty() || !parseNumber(f[1], r.figure) || !parseNumber(f[2], r.bound) ||
        (f[3] != "le" && f[3] != "ge" && f[3] != "gt") || (f[4] != "true" && f[4] != "false"))
      throw Error(path + ": a row that does not parse: \"" + line + "\"");
    r.name = f[0];
    r.pass = f[4] == "true";
    rows.push_back(r);
  }
  return rows;
}

void upsertSummary(const std::string& path, const std::vector<SummaryRow>& rows) {
  for (auto& r : rows) {
    if (r.name.empty() || r.name.find_first_of(",\n") != std::string::npos)
      throw Error("summary: a row named \"" + r.name + "\" cannot be written");
    if (!std::isfinite(r.figure) || !std::isfinite(r.bound))
      throw Error("summary row " + r.name + " has no figure (" + exactNumber(r.figure) + " against " +
                  exactNumber(r.bound) + "): a check that cannot measure writes a failing row of what is missing");
    std::string cmp = summaryComparison(r.name);
    if (summaryJudgement(r.figure, r.bound, cmp) != r.pass)
      throw Error("summary row " + r.name + ": pass " + (r.pass ? "true" : "false") + " disagrees with " +
                  exactNumber(r.figure) + " " + cmp + " " + exactNumber(r.bound));
  }
  static std::mutex mu;  // two parts of one process writing the file at once
  std::lock_guard<std::mutex> lock(mu);
  auto all = readSummary(path);
  for (auto& r : rows) {
    bool found = false;
    for (auto& a : all)
      if (a.name == r.name) { a = r; found = true; }
    if (!found) all.push_back(r);
  }
  std::string text = std::string(kHeader) + "\n";
  for (auto& r : all)
    text += r.name + "," + exactNumber(r.figure) + "," + exactNumber(r.bound) + "," + summaryComparison(r.name) + "," +
            (r.pass ? "true\n" : "false\n");
  auto dir = std::filesystem::path(path).parent_path();
  if (!dir.empty()) makeDirs(dir.string());
  writeFileAtomic(path, text);
}

}  // namespace wudel
