#include "wudel/verify/independent/LimitsReport.h"

#include <cstdio>
#include <map>

#include "wudel/config/Spec.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/util/Error.h"
#include "wudel/util/Text.h"

namespace wudel::independent {

namespace {

double attr(const LibertyGroup& g, const std::string& name) {
  auto s = g.find(name);
  return s && !s->values.empty() ? std::stod(s->values[0]) : 0;
}

}  // namespace

std::vector<LimitComparison> compareLimits(const std::string& corner, const LibraryCell& ours, const std::string& kitLibrary) {
  // The kit's file is read once per process: 12.8 MB.
  static std::map<std::string, std::unique_ptr<LibertyGroup>> kits;
  auto& kit = kits[kitLibrary];
  if (!kit) kit = parseLibertyFile(kitLibrary);
  // The kit states capacitance in pF and time in ns (its header); anything else is refused.
  if (kit->value("time_unit") != "1ns") throw Error("limits: " + kitLibrary + ": time_unit is not 1ns");
  const LibertyGroup* kc = kit->child("cell", ours.name);
  std::vector<LimitComparison> out;
  for (auto& o : ours.outputs()) {
    LimitComparison r{corner, shortCellName(ours.name), o};
    const Pin* p = ours.pin(o);
    r.maxCapacitancePf = p->maxCapacitance / 1e-12;
    r.maxTransitionNs = p->maxTransition / 1e-9;
    if (kc)
      for (auto* kp : kc->children("pin"))
        if (!kp->args.empty() && kp->args[0] == o) {
          r.kitMaxCapacitancePf = attr(*kp, "max_capacitance");
          r.kitMaxTransitionNs = attr(*kp, "max_transition");
        }
    out.push_back(r);
  }
  return out;
}

std::string limitsCsv(const std::vector<LimitComparison>& rows) {
  std::string s = "corner,cell,pin,max_capacitance_pf,kit_tt_025C_1v80_max_capacitance_pf,ratio_to_kit,max_transition_ns,"
                  "kit_tt_025C_1v80_max_transition_ns\n";
  for (auto& r : rows) {
    char b[400];
    std::snprintf(b, sizeof b, "%s,%s,%s,%.6g,%.6g,%.4g,%.6g,%.6g\n", r.corner.c_str(), r.cell.c_str(), r.pin.c_str(), r.maxCapacitancePf,
                  r.kitMaxCapacitancePf, r.kitMaxCapacitancePf > 0 ? r.maxCapacitancePf / r.kitMaxCapacitancePf : 0.0,
                  r.maxTransitionNs, r.kitMaxTransitionNs);
    s += b;
  }
  return s;
}

std::vector<SummaryRow> driveRatioRows(const std::vector<LimitComparison>& rows) {
  std::map<std::string, std::pair<double, double>> byCorner;  // corner -> (inv_1, buf_8), -1 until seen
  for (auto& r : rows) {
    if (r.cell != "inv_1" && r.cell != "buf_8") continue;
    auto it = byCorner.emplace(r.corner, std::make_pair(-1.0, -1.0)).first;
    (r.cell == "inv_1" ? it->second.first : it->second.second) = r.maxCapacitancePf;
  }
  std::vector<SummaryRow> out;
  const double bound = spec().limits.buf8OverInv1Min;
  for (auto& [corner, v] : byCorner) {
    if (v.first < 0 || v.second < 0) continue;  // the corner's library lacks one of them
    const std::string name = "limits_" + corner + "_max_capacitance_buf_8_over_inv_1";
    if (!(v.first > 0 && v.second > 0)) {
      out.push_back({name + "_not_written", 1, 0, false});
      continue;
    }
    const double ratio = v.second / v.first;
    out.push_back({name, ratio, bound, ratio >= bound});
  }
  return out;
}

}  // namespace wudel::independent
