#include "wudel/report/SummarySections.h"
#include "wudel/config/Spec.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <tuple>
#include <vector>

namespace wudel {

namespace {

std::string pct(double x) {
  if (std::isnan(x)) return "";
  char b[32];
  std::snprintf(b, sizeof b, "%.1f", 100 * x);
  return b;
}

double num(const std::string& s) {
  if (s.empty()) return NAN;
  try {
    return std::stod(s);
  } catch (...) {
    return NAN;
  }
}

}  // namespace

std::string checksAtAGlance(const CsvTable& summary) {
  if (summary.rows.empty()) return "(no verify/summary.csv)\n";
  size_t pass = 0;
  std::string failed;
  for (size_t r = 0; r < summary.rows.size(); ++r) {
    if (summary.at(r, "pass") == "true") ++pass;
    else failed += "| " + summary.at(r, "name") + " | " + summary.at(r, "figure") + " | " + summary.at(r, "bound") + " |\n";
  }
  std::string s = "Checks passed: " + std::to_string(pass) + " of " + std::to_string(summary.rows.size()) +
                  " (verify/summary.csv).\n";
  if (!failed.empty()) s += "\nFailing (never widened; reasons in the sections below):\n\n| check | figure | bound |\n|---|---|---|\n" + failed;
  return s;
}

std::string shippedPivot(const CsvTable& t) {
  if (t.rows.empty()) return "(none)\n";
  static const std::vector<std::string> tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
  // (corner, cell) -> table -> netlist -> text; a run on extracted netlists holds the plain
  // netlists' comparison too, and each table cell then reads "plain -> extracted".
  std::map<std::pair<std::string, std::string>, std::map<std::string, std::map<std::string, std::string>>> rows;
  std::vector<std::pair<std::string, std::string>> order;
  std::vector<std::string> netlists;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    auto key = std::make_pair(t.at(r, "corner"), t.at(r, "cell"));
    if (!rows.count(key)) order.push_back(key);
    const std::string netlist = t.at(r, "netlist").empty() ? "plain" : t.at(r, "netlist");
    if (std::find(netlists.begin(), netlists.end(), netlist) == netlists.end()) netlists.push_back(netlist);
    std::string v = pct(num(t.at(r, "worst_arc_median_rel_error"))) + " " + t.at(r, "worst_arc");
    // Which side of the kit's table: the worst arc's signed median.
    if (!t.at(r, "worst_arc_median_signed_rel_error").empty())
      v += num(t.at(r, "worst_arc_median_signed_rel_error")) >= 0 ? " slow" : " fast";
    if (t.at(r, "pass") != "true") v += " (fails)";
    rows[key][t.at(r, "table")][netlist] = v;
  }
  std::string s = "| corner | cell | cell_rise | cell_fall | rise_transition | fall_transition |\n|---|---|---|---|---|---|\n";
  for (auto& k : order) {
    s += "| " + k.first + " | " + k.second + " |";
    for (auto& name : tables) {
      std::string cell;
      for (auto& n : netlists) {
        auto& byNetlist = rows[k][name];
        cell += (cell.empty() ? "" : " → ") + (byNetlist.count(n) ? byNetlist[n] : std::string("-"));
      }
      s += " " + cell + " |";
    }
    s += "\n";
  }
  std::string kinds, bounds;
  for (auto& n : netlists) {
    kinds += (kinds.empty() ? "" : " → ") + n;
    bounds += (bounds.empty() ? "" : ", ") + n + " " +
              boundPercent(n == "extracted" ? spec().bounds.shippedMedianExtracted : spec().bounds.shippedMedianPlain);
  }
  return s + "\nMedian |error| in % of each cell's worst arc (named; slow or fast: the sign of its median error), netlists " +
             kinds + ", bound " + bounds + " on every arc (configs/spec.yaml; the extracted one is a goal, UNMET.md, "
             "no gate yet); char/shipped_compare.csv has the median over all arcs' points beside it.\n";
}

std::string netlistSection(const std::string& netlist, const CsvTable& lvs) {
  // A plain run of a library without a SPICE netlist (sky130_fd_sc_hdll) signs its converted CDL off too.
  if (netlist != "extracted" && lvs.rows.empty())
    return "Plain: the kit's schematic netlist (libs.ref/sky130_fd_sc_hd/spice), transistors only, no junction areas "
           "and no wiring.\n";
  if (netlist != "extracted")
    return "Plain: the library's CDL converted to the kit's device subckts (src/wudel/kit/CdlToSpice.h; netlist/"
           "schematic.spice), transistors only, no junction areas and no wiring, each cell signed off against Magic's "
           "extraction of the library's GDS (port order, Netgen LVS) before any deck used it. extract/lvs.csv:\n\n" +
           markdownTable(lvs, {"cell", "port_order_differences", "netgen_match", "layout_devices", "schematic_devices", "detail"});
  std::string s = "Extracted: Magic's extraction of the kit's layout (templates/extract/magic_extract.tcl; devices with "
                  "junction areas and perimeters, grounded and coupling capacitors), each cell's port order checked "
                  "against the kit's schematic netlist and LVS'd by Netgen (templates/extract/netgen_setup.tcl) "
                  "before any deck used it. extract/lvs.csv:\n\n";
  if (lvs.rows.empty()) return s + "(no extract/lvs.csv: the sign-off did not run)\n";
  return s + markdownTable(lvs, {"cell", "port_order_differences", "netgen_match", "layout_devices", "schematic_devices", "detail"});
}

std::string preDriverDigest(const CsvTable& t) {
  if (t.rows.empty()) return "(none: verify did not run the pre-driver paths)\n";
  struct Worst {
    double own = -1, family = -1;
    std::string ownAt, familyAt;
    size_t flagged = 0, edges = 0;
  };
  std::map<std::string, Worst> w;
  std::vector<std::string> order;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    const std::string c = t.at(r, "corner");
    if (!w.count(c)) order.push_back(c);
    auto& x = w[c];
    ++x.edges;
    double e = num(t.at(r, "rel_error"));
    if (!t.at(r, "flag").empty() || std::isnan(e)) {
      ++x.flagged;
      continue;
    }
    std::string at = t.at(r, "path") + " fo" + t.at(r, "fanout") + ", " + t.at(r, "driver") + ", " + t.at(r, "edge") +
                     " input, slew " + t.at(r, "slew_ns") + " ns: " + pct(e) + " %";
    if (t.at(r, "gated") == "1" && std::fabs(e) > x.own) x.own = std::fabs(e), x.ownAt = at;
    if (std::fabs(e) > x.family) x.family = std::fabs(e), x.familyAt = at;
  }
  std::string s = "| corner | edges | flagged | worst %, own pre-driver (gated) | at | worst %, whole family | at |\n"
                  "|---|---|---|---|---|---|---|\n";
  for (auto& c : order) {
    auto& x = w[c];
    s += "| " + c + " | " + std::to_string(x.edges) + " | " + std::to_string(x.flagged) + " | " +
         (x.own < 0 ? "" : pct(x.own)) + " | " + x.ownAt + " | " + (x.family < 0 ? "" : pct(x.family)) + " | " +
         x.familyAt + " |\n";
  }
  return s;
}

std::string heldOutDigest(const CsvTable& t) {
  if (t.rows.empty()) return "(none: verify did not run)\n";
  struct Acc {
    std::vector<double> e;
    size_t flagged = 0;
    double worst = -1;
    std::string where;
  };
  std::map<std::pair<std::string, std::string>, Acc> acc;
  std::vector<std::pair<std::string, std::string>> order;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    auto key = std::make_pair(t.at(r, "corner"), t.at(r, "cell"));
    if (!acc.count(key)) order.push_back(key);
    auto& a = acc[key];
    double e = std::fabs(num(t.at(r, "rel_error")));
    if (!t.at(r, "flag").empty() || std::isnan(e)) {
      ++a.flagged;
      continue;
    }
    a.e.push_back(e);
    if (e > a.worst) {
      a.worst = e;
      a.where = t.at(r, "related_pin") + "->" + t.at(r, "pin") + " " + t.at(r, "table") + " at " + t.at(r, "slew_ns") +
                " ns, " + t.at(r, "load_pf") + " pF";
    }
  }
  std::string s = "| corner | cell | points | flagged | median % | worst % | worst at |\n|---|---|---|---|---|---|---|\n";
  for (auto& k : order) {
    auto& a = acc[k];
    std::sort(a.e.begin(), a.e.end());
    double med = a.e.empty() ? NAN : a.e[a.e.size() / 2];
    s += "| " + k.first + " | " + k.second + " | " + std::to_string(a.e.size()) + " | " + std::to_string(a.flagged) +
         " | " + pct(med) + " | " + pct(a.e.empty() ? NAN : a.worst) + " | " + a.where + " |\n";
  }
  return s + "\nDirect ngspice runs at off-grid slews and loads (the interval midpoints on both diagonals of each arc's grid) "
             "against the library's bilinear lookup; bound " +
             boundPercent(spec().bounds.heldOutWorst) + " worst "
             "(verify/heldout.csv has every point).\n";
}

std::string heldOutMemberDigest(const CsvTable& declared, const CsvTable& member) {
  if (member.rows.empty()) return "(none: verify did not run it, or ran in ramp mode)\n";
  struct Acc {
    size_t points = 0;
    double worst = -1;
    std::string where, name;
  };
  auto fold = [](const CsvTable& t, std::map<std::pair<std::string, std::string>, Acc>& acc,
                 std::vector<std::pair<std::string, std::string>>* order) {
    for (size_t r = 0; r < t.rows.size(); ++r) {
      auto key = std::make_pair(t.at(r, "corner"), t.at(r, "cell"));
      if (order && !acc.count(key)) order->push_back(key);
      auto& a = acc[key];
      if (t.column("member") >= 0) a.name = t.at(r, "member");
      double e = std::fabs(num(t.at(r, "rel_error")));
      if (!t.at(r, "flag").empty() || std::isnan(e)) continue;
      ++a.points;
      if (e > a.worst) {
        a.worst = e;
        a.where = t.at(r, "related_pin") + "->" + t.at(r, "pin") + " " + t.at(r, "table") + " at " + t.at(r, "slew_ns") +
                  " ns, " + t.at(r, "load_pf") + " pF";
      }
    }
  };
  std::map<std::pair<std::string, std::string>, Acc> d, m;
  std::vector<std::pair<std::string, std::string>> order;
  fold(member, m, &order);
  fold(declared, d, nullptr);
  std::string s = "| corner | cell | declared edge worst % | member | points | member worst % | member worst at |\n"
                  "|---|---|---|---|---|---|---|\n";
  for (auto& k : order) {
    auto& x = m[k];
    double dw = d.count(k) && d[k].points ? d[k].worst : NAN;
    s += "| " + k.first + " | " + k.second + " | " + pct(dw) + " | " + x.name + " | " + std::to_string(x.points) + " | " +
         pct(x.points ? x.worst : NAN) + " | " + x.where + " |\n";
  }
  return s + "\nThe same off-grid points run again with a member of the family of real drivers in place of the "
             "declared edge (the member the rule never chose at that corner whose worst delay error as a candidate "
             "is the largest; points whose slew its edge does not reach left out), against the same lookups: "
             "reported, not gated (verify/heldout_member.csv has every point).\n";
}

std::string edgeRuleDigest(const CsvTable& t) {
  if (t.rows.empty()) return "(none: the chain edge is declared, declared_edge: chain, or char ran in ramp mode or did not run)\n";
  struct Acc {
    std::string members, chosen;
    double chosenWorst = NAN, median = NAN, chain = NAN;
  };
  std::map<std::tuple<std::string, std::string, double>, Acc> acc;
  std::vector<std::tuple<std::string, std::string, double>> order;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    auto key = std::make_tuple(t.at(r, "corner"), t.at(r, "edge"), num(t.at(r, "slew_ns")));
    if (!acc.count(key)) order.push_back(key);
    auto& a = acc[key];
    a.members = t.at(r, "members");
    const std::string c = t.at(r, "candidate");
    double w = num(t.at(r, "worst_abs_delay_error"));
    if (t.at(r, "chosen") == "1") a.chosen = c, a.chosenWorst = w;
    if (c == "median") a.median = w;
    if (c == "inv_1_chain") a.chain = w;
  }
  std::string s = "| corner | edge | slew ns | members | chosen | its worst % | median's % | former chain edge's % |\n"
                  "|---|---|---|---|---|---|---|---|\n";
  for (auto& k : order) {
    auto& a = acc[k];
    char slew[32];
    std::snprintf(slew, sizeof slew, "%.4g", std::get<2>(k));
    s += "| " + std::get<0>(k) + " | " + std::get<1>(k) + " | " + slew + " | " + a.members + " | " +
         (a.chosen.empty() ? "– (no member reached)" : a.chosen) + " | " + pct(a.chosenWorst) + " | " + pct(a.median) +
         " | " + pct(a.chain) + " |\n";
  }
  return s + "\nPer rule slew the candidate with the least worst delay error over the family on the sample arcs "
             "(README, \"Input edges and loads\"); char/edge_rule.csv has every candidate.\n";
}

std::string mcDigest(const CsvTable& t) {
  if (t.rows.empty()) return "(none)\n";
  std::map<std::string, std::vector<size_t>> groups;
  std::vector<std::string> order;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    auto q = t.at(r, "quantity");
    if (q != "cell_rise" && q != "cell_fall") continue;
    std::string key = t.at(r, "cell") + "|" + t.at(r, "corner") + "|" + t.at(r, "related_pin") + "->" + t.at(r, "pin") +
                      " " + t.at(r, "timing_sense") + "|" + q;
    if (!groups.count(key)) order.push_back(key);
    groups[key].push_back(r);
  }
  auto g = [](const std::string& v) {
    double x = num(v);
    if (std::isnan(x)) return std::string("");
    char b[32];
    std::snprintf(b, sizeof b, "%.4g", x);
    return std::string(b);
  };
  std::string s = "| cell | corner | arc | quantity | slew ns | load pF | n | nominal ns | mean ns | sigma ns (95 % CI) | "
                  "skew | q1 ns | q50 ns | q99 ns | q99/q50 |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (auto& key : order) {
    auto& rows = groups[key];
    size_t r = rows[rows.size() / 2];  // the grid's middle point (rows run slew-major)
    std::string arc = key.substr(0, key.rfind('|'));
    arc = arc.substr(arc.rfind('|') + 1);
    double q50 = num(t.at(r, "q50")), q99 = num(t.at(r, "q99"));
    char ratio[32];
    std::snprintf(ratio, sizeof ratio, "%.2f", q99 / q50);
    s += "| " + t.at(r, "cell") + " | " + t.at(r, "corner") + " | " + arc + " | " + t.at(r, "quantity") + " | " +
         g(t.at(r, "slew_ns")) + " | " + g(t.at(r, "load_pf")) + " | " + t.at(r, "samples") +
         (t.at(r, "flagged") != "0" ? " (" + t.at(r, "flagged") + " flagged)" : "") + " | " + g(t.at(r, "nominal_ns")) +
         " | " + g(t.at(r, "mean_ns")) + " | " + g(t.at(r, "sigma_ns")) + " (" + g(t.at(r, "sigma_ci_lo")) + " .. " +
         g(t.at(r, "sigma_ci_hi")) + ") | " + g(t.at(r, "skewness")) + " | " + g(t.at(r, "q1")) + " | " +
         g(t.at(r, "q50")) + " | " + g(t.at(r, "q99")) + " | " + ratio + " |\n";
  }
  return s + "\nEvery grid point, transition and quantile with its confidence interval: mc/quantiles.csv.\n";
}

std::string figuresDigest(const CsvTable& summary) {
  static const std::vector<std::pair<std::string, std::string>> kinds = {
      {"_energy_per_edge_abs_rel_error", "energy per output edge"},
      {"_energy_per_op_abs_rel_error", "energy per operation"},
      {"_delay_abs_rel_error", "delay at the energy point"},
      {"_slew_abs_rel_error", "stated slew of the energy point"},
      {"_min_energy_vdd_difference_v", "minimum-energy VDD (V)"},
      {"_min_energy_per_op_abs_rel_error", "energy per operation at the minimum"},
      {"_ref_energy_per_op_abs_rel_error", "energy per operation at the highest VDD"},
      {"_spice_delay_worst_abs_rel_error", "SPICE delay of the timed paths (path gates, path4)"},
      {"_error_figure_difference", "error figure of the timed paths (difference of the fractions)"}};
  const std::string prefix = "independent_figure_";
  struct Worst {
    double figure = -1, bound = 0;
    std::string where;
    int rows = 0, failing = 0;
  };
  std::map<std::string, Worst> worst;
  int other = 0;
  for (size_t r = 0; r < summary.rows.size(); ++r) {
    const std::string name = summary.at(r, "name");
    if (name.rfind(prefix, 0) != 0) continue;
    // The longest suffix that fits: _min_energy_per_op_... also ends like _energy_per_op_....
    std::string suffix;
    for (auto& k : kinds)
      if (name.size() > k.first.size() && name.compare(name.size() - k.first.size(), k.first.size(), k.first) == 0 &&
          k.first.size() > suffix.size())
        suffix = k.first;
    if (suffix.empty()) {
      if (summary.at(r, "pass") != "true") ++other;
      continue;
    }
    auto& w = worst[suffix];
    double f = num(summary.at(r, "figure"));
    ++w.rows;
    w.failing += summary.at(r, "pass") != "true";
    if (f > w.figure) {
      w.figure = f;
      w.bound = num(summary.at(r, "bound"));
      w.where = name.substr(prefix.size(), name.size() - prefix.size() - suffix.size());
    }
  }
  if (worst.empty() && !other) return "(none: verify did not judge them)\n";
  std::string s = "| figure | rows | failing | worst | bound | at |\n|---|---|---|---|---|---|\n";
  for (auto& [suffix, label] : kinds) {
    if (!worst.count(suffix)) continue;
    auto& w = worst[suffix];
    char b[64], c[64];
    std::snprintf(b, sizeof b, "%.4g", w.figure);
    std::snprintf(c, sizeof c, "%.4g", w.bound);
    s += "| " + label + " | " + std::to_string(w.rows) + " | " + std::to_string(w.failing) + " | " + b + " | " + c + " | " + w.where + " |\n";
  }
  if (other) s += "\n" + std::to_string(other) + " figure(s) could not be judged (no figure or no run): see \"At a glance\".\n";
  return s + "\nEach figure against a deck of its own (templates/verify/energy_figure.sp, path_figure.sp): relative errors "
             "unless a unit is named; every item in verify/figures.csv.\n";
}

std::string summaryRowsStartingWith(const CsvTable& summary, const std::string& prefix) {
  std::string s;
  for (size_t r = 0; r < summary.rows.size(); ++r)
    if (summary.at(r, "name").rfind(prefix, 0) == 0)
      s += "| " + summary.at(r, "name") + " | " + summary.at(r, "figure") + " | " + summary.at(r, "bound") + " | " +
           summary.at(r, "pass") + " |\n";
  return s.empty() ? "(none)\n" : "| check | figure | bound | pass |\n|---|---|---|---|\n" + s;
}

std::string boundPercent(double fraction) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.4g %%", 100 * fraction);
  return buf;
}

}  // namespace wudel
