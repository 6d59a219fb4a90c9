#include "wudel/report/CsvTable.h"
#include "wudel/verify/LvfNominal.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "wudel/util/Error.h"
#include "wudel/verify/GateRows.h"

namespace wudel {

namespace {
std::vector<std::string> fields(const std::string& line) {
  std::vector<std::string> out(1);
  bool quoted = false;
  for (char ch : line) {
    if (ch == '"') quoted = !quoted;
    else if (ch == ',' && !quoted) out.emplace_back();
    else out.back() += ch;
  }
  return out;
}
const independent::Table2* table(const independent::TimingGroup& g, const std::string& q) {
  if (q == "cell_rise") return &g.cellRise;
  if (q == "cell_fall") return &g.cellFall;
  if (q == "rise_transition") return &g.riseTransition;
  if (q == "fall_transition") return &g.fallTransition;
  return nullptr;
}
}  // namespace

std::vector<LvfNominalPoint> parseLvfNominal(const std::string& csv, const std::string& source) {
  std::istringstream in(csv);
  std::string line;
  const std::string header = "corner,cell,related_pin,pin,timing_sense,when,slew_ns,load_pf,quantity,nldm_window_ns,samples_window_ns";
  if (!std::getline(in, line) || line != header) throw Error(source + ": not the Monte Carlo's nominal list");
  std::vector<LvfNominalPoint> out;
  for (int n = 2; std::getline(in, line); ++n) {
    if (line.empty()) continue;
    auto f = fields(line);
    const std::string where = source + " line " + std::to_string(n);
    if (f.size() != 11) throw Error(where + ": " + std::to_string(f.size()) + " fields, not 11");
    strictNumber(f[10], where + ":");  // the samples' window: read for its form, judged by the mean shift's reference alone
    out.push_back({f[0], f[1], f[2], f[3], f[4], f[8], strictNumber(f[6], where + ":"), strictNumber(f[7], where + ":"), strictNumber(f[9], where + ":")});
  }
  if (out.empty()) throw Error(source + ": no point");
  return out;
}

const char* lvfNominalCsvHeader() { return "corner,cell,related_pin,pin,quantity,slew_ns,load_pf,mc_ns,table_ns,rel_error\n"; }

std::vector<SummaryRow> judgeLvfNominal(const std::vector<LvfNominalPoint>& points, const independent::LibraryCell& lib,
                                        const std::string& corner, const std::string& cellShort, std::string* detail) {
  double worst = -1;
  int missing = 0;
  for (auto& p : points) {
    if (p.corner != corner || p.cell != lib.name) continue;
    const independent::TimingGroup* g = nullptr;
    for (auto& t : lib.timing)
      if (t.relatedPin == p.relatedPin && t.pin == p.pin && t.sense == p.sense) g = &t;
    const independent::Table2* t = g ? table(*g, p.quantity) : nullptr;
    if (!t || t->empty()) {
      ++missing;
      continue;
    }
    // mc/nominal.csv is in the library's units (time, capacitance); the reader's tables in s and F.
    const double slew = p.slewNs * lib.timeUnit, load = p.loadPf * lib.capUnit;
    const double tv = t->at(slew, load) / lib.timeUnit;
    double scale = std::fabs(tv);
    if (p.quantity == "cell_rise" || p.quantity == "cell_fall") {
      const independent::Table2* tr = table(*g, p.quantity == "cell_rise" ? "rise_transition" : "fall_transition");
      if (tr && !tr->empty()) scale = std::max(scale, std::fabs(tr->at(slew, load) / lib.timeUnit));
    }
    const double err = scale > 0 ? (p.mcNs - tv) / scale : INFINITY;
    worst = std::max(worst, std::fabs(err));
    if (detail) {
      char b[400];
      std::snprintf(b, sizeof b, "%s,%s,%s,%s,%s,%.9g,%.9g,%.9g,%.9g,%.6g\n", corner.c_str(), cellShort.c_str(),
                    p.relatedPin.c_str(), p.pin.c_str(), p.quantity.c_str(), p.slewNs, p.loadPf, p.mcNs, tv, err);
      *detail += b;
    }
  }
  std::vector<SummaryRow> rows;
  const std::string base = "lvf_nominal_" + corner + "_" + cellShort;
  if (missing) rows.push_back(countRow(base + "_points_without_table", missing));
  if (worst < 0) rows.push_back(countRow(base + "_no_points", 1));
  else rows.push_back(lvfNominalRow(corner, cellShort, worst));
  return rows;
}

}  // namespace wudel
