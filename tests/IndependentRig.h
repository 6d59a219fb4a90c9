#pragma once
// Planting faults into copies of written libraries and judging them with the independent check:
// the "runs" are the clean library's own values (OpenSTA's report_dcalc for timing, its tables
// and attributes for the rest), so the clean judgement has no error and every failure is the
// planted fault's. The decks themselves meet the clean libraries within the bounds of
// Tolerances.h (tests/independent_test.cpp, Inv1DecksMeetTheSampleLibrary, and the CI run's rows).
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <regex>
#include <string>

#include "TestPaths.h"
#include "wudel/logic/BoolExpr.h"
#include "wudel/util/Files.h"
#include "wudel/verify/independent/Judge.h"

namespace wudel::test {

using namespace wudel::independent;

// Every run of the arc decks' plan (arcs x off-grid points x vectors x input edges), measured as
// `truthPath` states it; `extraVectorScale` adds a second vector that many times slower.
inline CellMeasurement measuredAs(const std::string& truthPath, const std::string& cell, const std::string& dir,
                                  double extraVectorScale = 0) {
  auto lib = readLibraryCell(truthPath, cell);
  CellMeasurement m;
  m.corner = "c";
  m.cell = "x";
  m.arcs = arcsFromFunctions(lib);
  for (auto& a : m.arcs)
    for (auto& g : lib.timing)
      if (g.relatedPin == a.relatedPin && g.sense == a.sense)
        for (auto& p : offGridPoints(g.cellRise))
          for (bool in : {true, false}) {
            ArcRun r;
            r.relatedPin = a.relatedPin, r.pin = a.pin, r.sense = a.sense, r.sides = a.sides.front();
            r.inputRises = in, r.slew = p.slew, r.load = p.load;
            m.arcRuns.push_back(r);
          }
  auto sta = staLookup(truthPath, lib, m.arcRuns, dir + "/truth");
  // A clean judgement of the truth against itself, run by run, gives each run's library energy.
  const size_t n = m.arcRuns.size();
  for (size_t k = 0; k < n; ++k) {
    auto& r = m.arcRuns[k];
    EXPECT_TRUE(sta[k].found) << r.relatedPin << " " << r.sense;
    r.measured = true;
    r.delay = sta[k].delay;
    r.transition = sta[k].transition;
    const InternalPower* ip = internalPowerOf(lib, r.relatedPin, r.pin, r.sides);
    EXPECT_NE(ip, nullptr) << r.relatedPin << " " << r.sense;
    if (!ip) continue;
    r.energy = (r.outputRises() ? ip->risePower : ip->fallPower).at(r.slew, r.load);
    if (extraVectorScale > 0) {
      ArcRun slow = r;
      slow.sides["extra"] = true;
      slow.delay *= extraVectorScale;
      slow.transition *= extraVectorScale;
      m.arcRuns.push_back(slow);
    }
  }
  for (auto& p : lib.inputs()) {
    m.caps.push_back({p, true, true, "", lib.pin(p)->riseCapacitance});
    m.caps.push_back({p, false, true, "", lib.pin(p)->fallCapacitance});
  }
  // Every input state, its leakage the `when` that holds in it, its level the written function.
  const auto inputs = lib.inputs();
  auto f = BoolExpr::parse(lib.pin(lib.outputs().at(0))->function);
  for (unsigned s = 0; s < (1u << inputs.size()); ++s) {
    LeakageRun l;
    for (size_t k = 0; k < inputs.size(); ++k) l.state[inputs[k]] = (s >> k) & 1u;
    l.measured = true;
    for (auto& w : lib.leakage)
      if (BoolExpr::parse(w.when).eval(l.state)) l.watts = w.watts;
    l.level = f.eval(l.state) ? 1.0 : 0.0;
    m.leaks.push_back(l);
  }
  return m;
}

// The judgement of `libPath` against `m`, OpenSTA looking the library up afresh.
// The runs at the limits are made here, from the library judged: at each input's max_transition
// into its output's max_capacitance, the transition OpenSTA looks up in the library's tables (a
// planted limit moves the point, the clean tables under it stay the truth's; past the last load
// OpenSTA extrapolates the table's last interval).
inline Judgement judge(const std::string& libPath, const std::string& cell, CellMeasurement m, const std::string& dir) {
  auto lib = readLibraryCell(libPath, cell);
  m.sta = staLookup(libPath, lib, m.arcRuns, dir);
  m.limitRuns.clear();
  for (auto& a : m.arcs) {
    const Pin* in = lib.pin(a.relatedPin);
    const Pin* out = lib.pin(a.pin);
    if (!in || !out || !(in->maxTransition > 0) || !(out->maxCapacitance > 0)) continue;
    for (bool rises : {true, false}) {
      ArcRun r;
      r.relatedPin = a.relatedPin, r.pin = a.pin, r.sense = a.sense, r.sides = a.sides.front();
      r.inputRises = rises, r.slew = in->maxTransition, r.load = out->maxCapacitance;
      m.limitRuns.push_back(r);
    }
  }
  auto at = staLookup(libPath, lib, m.limitRuns, dir + "/limits");
  for (size_t k = 0; k < m.limitRuns.size(); ++k) {
    m.limitRuns[k].measured = k < at.size() && at[k].found;
    if (m.limitRuns[k].measured) m.limitRuns[k].transition = at[k].transition;
  }
  return judgeCell(lib, m);
}

inline const SummaryRow* findRow(const Judgement& j, const std::string& suffix) {
  for (auto& r : j.rows)
    if (r.name == "independent_c_x_" + suffix) return &r;
  return nullptr;
}

inline bool passes(const Judgement& j, const std::string& suffix) {
  auto r = findRow(j, suffix);
  EXPECT_NE(r, nullptr) << suffix;
  return r && r->pass;
}

inline std::string replaceAll(std::string text, const std::string& from, const std::string& to) {
  for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size())) text.replace(at, from.size(), to);
  return text;
}

inline std::string swapWords(const std::string& text, const std::string& a, const std::string& b) {
  return replaceAll(replaceAll(replaceAll(text, a, "@@SWAP@@"), b, a), "@@SWAP@@", b);
}

// The text of the group whose header `head` appears first at or after `from` (its braces balanced).
inline std::pair<size_t, size_t> groupSpan(const std::string& text, const std::string& head, size_t from = 0) {
  size_t at = text.find(head, from);
  EXPECT_NE(at, std::string::npos) << head;
  size_t open = text.find('{', at);
  int depth = 0;
  size_t k = open;
  for (; k < text.size(); ++k) {
    if (text[k] == '{') ++depth;
    if (text[k] == '}' && --depth == 0) break;
  }
  return {at, k + 1};
}

// Applies `f` to the values(...) rows of the group `head` found at or after `from`.
template <class F>
std::string editValues(std::string text, const std::string& head, F f, size_t from = 0) {
  auto [b0, e0] = groupSpan(text, head, from);
  size_t b = text.find("values(", b0), e = text.find(");", b);
  EXPECT_LT(e, e0);
  std::vector<std::vector<double>> rows;
  std::regex row("\"([^\"]*)\"");
  std::string body = text.substr(b, e - b);
  for (std::sregex_iterator it(body.begin(), body.end(), row), end; it != end; ++it) {
    std::vector<double> r;
    std::string s = (*it)[1];
    for (size_t p = 0; p < s.size();) {
      size_t q = s.find(',', p);
      r.push_back(std::stod(s.substr(p, q == std::string::npos ? std::string::npos : q - p)));
      if (q == std::string::npos) break;
      p = q + 1;
    }
    rows.push_back(r);
  }
  rows = f(rows);
  std::string out = "values(";
  for (size_t i = 0; i < rows.size(); ++i) {
    out += (i ? ", \"" : "\"");
    for (size_t j = 0; j < rows[i].size(); ++j) {
      char buf[40];
      std::snprintf(buf, sizeof buf, "%s%.10g", j ? ", " : "", rows[i][j]);
      out += buf;
    }
    out += "\"";
  }
  return text.replace(b, e - b, out);
}

inline std::string scaleGroup(const std::string& text, const std::string& head, double factor, size_t from = 0) {
  return editValues(text, head, [&](std::vector<std::vector<double>> r) {
    for (auto& row : r)
      for (auto& v : row) v *= factor;
    return r;
  }, from);
}

// Sets every `name : value;` attribute (whole word) to v.
inline std::string setAttribute(const std::string& text, const std::string& name, double v) {
  return std::regex_replace(text, std::regex("(\\s)" + name + " : [^;]*;"), "$1" + name + " : " + std::to_string(v) + ";");
}

inline std::string planted(const std::string& dir, const std::string& name, const std::string& text) {
  std::string p = dir + "/" + name + ".lib";
  writeFileAtomic(p, text);
  return p;
}

}  // namespace wudel::test
