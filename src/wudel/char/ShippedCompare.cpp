#include "wudel/char/ShippedCompare.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>

#include "wudel/kit/LibertyAst.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/GateRows.h"

namespace wudel {

namespace {

const char* kTables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

std::string normWhen(std::string s) {
  s.erase(std::remove_if(s.begin(), s.end(), [](char c) { return c == ' ' || c == '"' || c == '(' || c == ')'; }),
          s.end());
  return s;
}

}  // namespace

std::optional<std::map<std::string, bool>> whenLiterals(const std::string& when) {
  const std::string w = normWhen(when);
  std::map<std::string, bool> out;
  size_t at = 0;
  while (at <= w.size()) {
    size_t end = w.find('&', at);
    if (end == std::string::npos) end = w.size();
    std::string lit = w.substr(at, end - at);
    bool level = true;
    if (!lit.empty() && lit[0] == '!') level = false, lit = lit.substr(1);
    if (lit.empty()) return std::nullopt;
    for (char c : lit)
      if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return std::nullopt;
    if (out.count(lit)) return std::nullopt;
    out[lit] = level;
    at = end + 1;
  }
  return out;
}

namespace {

// The text of `cell ("name") { ... }` by brace matching.
std::string cellGroupText(const std::string& text, const std::string& cell, const std::string& path) {
  std::string key = "cell (\"" + cell + "\")";
  size_t at = text.find(key);
  if (at == std::string::npos) throw Error(path + ": no cell " + cell);
  size_t open = text.find('{', at);
  int depth = 0;
  for (size_t i = open; i < text.size(); ++i) {
    if (text[i] == '{') ++depth;
    else if (text[i] == '}' && --depth == 0) return text.substr(at, i + 1 - at);
  }
  throw Error(path + ": unterminated cell " + cell);
}

std::vector<double> interpWeights(const std::vector<double>& idx, double x, size_t& lo) {
  // Linear in the bracketing (or nearest end) interval.
  if (idx.size() == 1) { lo = 0; return {1.0, 0.0}; }
  lo = 0;
  while (lo + 2 < idx.size() && x > idx[lo + 1]) ++lo;
  double f = (x - idx[lo]) / (idx[lo + 1] - idx[lo]);
  return {1 - f, f};
}

}  // namespace

std::vector<ShippedTable> readShippedTables(const std::string& libertyPath, const std::string& cell) {
  std::string group = cellGroupText(readFile(libertyPath), cell, libertyPath);
  auto lib = parseLiberty("library (x) {\n" + group + "\n}\n", libertyPath + " cell " + cell);
  std::vector<ShippedTable> out;
  const LibertyGroup* c = lib->child("cell");
  if (!c) throw Error(libertyPath + ": cannot parse cell " + cell);
  for (auto* pin : c->children("pin"))
    for (auto* timing : pin->children("timing")) {
      if (timing->value("timing_type", "combinational") != "combinational") continue;
      for (auto* name : kTables) {
        auto* g = timing->child(name);
        if (!g) continue;
        ShippedTable t;
        t.relatedPin = timing->value("related_pin");
        t.pin = pin->args.empty() ? "" : pin->args[0];
        t.when = timing->value("when");
        t.timingSense = timing->value("timing_sense");
        t.table = name;
        auto* i1 = g->find("index_1");
        auto* i2 = g->find("index_2");
        auto* v = g->find("values");
        if (!i1 || !i2 || !v) continue;
        t.index1 = parseLibertyList(i1->values.at(0));
        t.index2 = parseLibertyList(i2->values.at(0));
        for (auto& row : v->values) t.values.push_back(parseLibertyList(row));
        out.push_back(std::move(t));
      }
    }
  return out;
}

double shippedCellArea(const std::string& libertyPath, const std::string& cell) {
  std::string group = cellGroupText(readFile(libertyPath), cell, libertyPath);
  auto lib = parseLiberty("library (x) {\n" + group + "\n}\n", libertyPath + " cell " + cell);
  const LibertyGroup* c = lib->child("cell");
  std::string a = c ? c->value("area") : "";
  if (a.empty()) throw Error(libertyPath + ": cell " + cell + " has no area");
  return std::stod(a);
}

const ShippedTable* matchShipped(const std::vector<ShippedTable>& shipped, const ArcTables& arc,
                                 const std::string& table) {
  const ShippedTable* noWhen = nullptr;
  const ShippedTable* sameSides = nullptr;
  for (auto& s : shipped) {
    if (s.relatedPin != arc.arc.relatedPin || s.pin != arc.arc.pin || s.table != table) continue;
    if (!s.timingSense.empty() && !arc.arc.timingSense.empty() && s.timingSense != arc.arc.timingSense) continue;
    if (normWhen(s.when) == normWhen(arc.arc.when)) return &s;
    if (s.when.empty() && !noWhen) noWhen = &s;
    // sky130_fd_sc_hdll writes a `when` on arcs that have one sensitising state (nand2_1's A->Y:
    // "(B)"), where we write none: the same arc when its literals are our side inputs' levels.
    if (!sameSides && !s.when.empty() && whenLiterals(s.when) == std::optional(arc.arc.sideInputs)) sameSides = &s;
  }
  return sameSides ? sameSides : noWhen;
}

std::optional<double> lookup(const NldmTable& t, double slew, double load) {
  if (t.index1.empty() || t.index2.empty()) return std::nullopt;
  size_t i, j;
  auto wi = interpWeights(t.index1, slew, i);
  auto wj = interpWeights(t.index2, load, j);
  double sum = 0;
  for (size_t a = 0; a < 2; ++a)
    for (size_t b = 0; b < 2; ++b) {
      if (wi[a] == 0 || wj[b] == 0) continue;
      auto& p = t.values.at(i + a).at(j + b).value;
      if (!p) return std::nullopt;
      sum += wi[a] * wj[b] * *p;
    }
  return sum;
}

namespace {

double median(std::vector<double> v) {
  std::sort(v.begin(), v.end());
  size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

std::string arcName(const ArcTables& a, const std::vector<ArcTables>& all) {
  std::string name = a.arc.relatedPin + "->" + a.arc.pin;
  size_t same = 0;
  for (auto& o : all) same += o.arc.relatedPin == a.arc.relatedPin && o.arc.pin == a.arc.pin ? 1 : 0;
  if (same > 1) name += " " + (a.arc.when.empty() ? a.arc.timingSense : a.arc.when);
  return name;
}

}  // namespace

std::vector<ShippedComparison> compareWithShipped(const std::string& cell, const std::vector<ArcTables>& ours,
                                                  const std::vector<ShippedTable>& shipped, double bound) {
  std::vector<ShippedComparison> out;
  for (auto* name : kTables) {
    ShippedComparison c;
    c.cell = cell;
    c.table = name;
    c.bound = bound;
    std::vector<double> all;
    bool any = false, worstSet = false;
    for (auto& a : ours) {
      auto ti = a.tables.find(name);
      if (ti == a.tables.end()) continue;
      any = true;
      const ShippedTable* s = matchShipped(shipped, a, name);
      if (!s) { ++c.missing; continue; }
      std::vector<double> errs, signedErrs;
      for (size_t i = 0; i < s->index1.size(); ++i)
        for (size_t j = 0; j < s->index2.size(); ++j) {
          auto v = lookup(ti->second, s->index1[i], s->index2[j]);
          double ref = s->values.at(i).at(j);
          if (!v || ref == 0) { ++c.missing; continue; }
          errs.push_back(std::fabs(*v - ref) / std::fabs(ref));
          signedErrs.push_back((*v - ref) / std::fabs(ref));
        }
      if (errs.empty()) continue;
      double m = median(errs);
      if (!worstSet || m > c.medianRelError) {
        c.medianRelError = m, c.worstArc = arcName(a, ours), worstSet = true;
        c.worstArcSignedMedian = median(signedErrs);
      }
      all.insert(all.end(), errs.begin(), errs.end());
    }
    if (!any) {
      // None of our arcs has this table: every shipped table of the kind goes unmatched.
      for (auto& s : shipped) c.missing += s.table == name ? 1 : 0;
      c.missing = std::max<size_t>(c.missing, 1);
    }
    c.points = all.size();
    if (!all.empty()) c.pooledMedianRelError = median(all);
    c.pass = worstSet && c.missing == 0 && summaryJudgement(c.medianRelError, bound, "le");
    out.push_back(c);
  }
  return out;
}

std::vector<SummaryRow> shippedComparisonRows(const std::string& base, const ShippedComparison& c) {
  std::vector<SummaryRow> rows;
  if (c.points > 0) rows.push_back(judgedRow(base + "_" + c.table, c.medianRelError, c.bound));
  if (c.missing > 0 || c.points == 0)
    rows.push_back(countRow(base + "_" + c.table + "_missing_points", static_cast<double>(std::max<size_t>(c.missing, 1))));
  return rows;
}

std::string shippedMissReason(const std::vector<ShippedComparison>& comparisons) {
  std::string out;
  for (auto& c : comparisons) {
    if (c.pass) continue;
    char why[160];
    std::snprintf(why, sizeof why, "%s %.1f %% (%s", c.table.c_str(), 100 * c.medianRelError,
                  c.worstArc.empty() ? "no arc" : c.worstArc.c_str());
    std::string part = why;
    if (c.missing) part += ", " + std::to_string(c.missing) + " points missing";
    out += (out.empty() ? "" : ", ") + part + ")";
  }
  return out;
}

}  // namespace wudel
