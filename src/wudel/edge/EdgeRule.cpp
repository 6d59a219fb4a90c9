#include "wudel/edge/EdgeRule.h"

#include <algorithm>
#include <cmath>
#include <future>
#include <limits>

#include "wudel/char/CellArcs.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"
#include "wudel/util/Text.h"

namespace wudel {

namespace {

const std::string kPrefix = "sky130_fd_sc_hd__";
const char* const kMedian = "median";
const char* const kChain = "inv_1_chain";

size_t levelAt(double fraction) {
  const auto& l = driverLevelsMeasured();
  for (size_t i = 0; i < l.size(); ++i)
    if (std::fabs(l[i] - fraction) < 1e-12) return i;
  throw Error("edge rule: level " + deckNumber(fraction) + " is not measured");
}

// A stand-in edge for a request row no observation reads (a linear ramp of the slew): every row of
// a request needs an edge, whether or not the rule looks at its result.
std::vector<double> linearEdge(double targetS) {
  const auto& l = driverLevelsMeasured();
  std::vector<double> t;
  for (double x : l) t.push_back((x - l.front()) * targetS / 0.6);
  return t;
}

}  // namespace

std::vector<EdgeMember> ruleFamily() {
  std::vector<EdgeMember> out;
  for (auto& m : edgeFamily()) {
    const std::string n = m.name();
    if (n.rfind("inv_4_", 0) == 0 || n.rfind("buf_1_", 0) == 0) continue;
    out.push_back(m);
  }
  return out;
}

std::vector<double> ruleSlews(const std::vector<double>& index) {
  if (index.empty()) throw Error("edge rule: an empty slew index");
  std::vector<double> out;
  for (size_t i = 0; i < index.size(); i += 4) out.push_back(index[i]);
  if ((index.size() - 1) % 4 != 0) out.push_back(index.back());
  return out;
}

std::vector<Arc> ruleSampleArcs(const CellNetlist& netlist) {
  std::vector<Arc> out;
  for (const char* cell : {"inv_1", "nand3_2"}) {
    bool found = false;
    for (auto& a : cellArcs(netlist.cell(kPrefix + cell)).arcs)
      if (a.relatedPin == "A" && !found) {
        if (a.timingSense != "negative_unate") throw Error(std::string("edge rule: ") + cell + " A is not negative_unate");
        out.push_back(a);
        found = true;
      }
    if (!found) throw Error(std::string("edge rule: ") + cell + " has no arc from A");
  }
  return out;
}

std::vector<double> ruleSampleLoads(const std::vector<double>& loads) {
  if (loads.empty()) throw Error("edge rule: an empty load index");
  if (loads.size() == 1) return {loads[0]};
  return {loads.front(), loads[loads.size() / 2]};
}

size_t minimaxCandidate(const std::vector<std::vector<double>>& errors) {
  if (errors.empty()) throw Error("edge rule: no candidate");
  size_t best = 0;
  double bestWorst = std::numeric_limits<double>::infinity();
  for (size_t c = 0; c < errors.size(); ++c) {
    if (errors[c].empty()) throw Error("edge rule: candidate " + std::to_string(c) + " has no observation");
    double w = 0;
    for (double e : errors[c]) w = std::max(w, std::fabs(e));
    if (w < bestWorst) bestWorst = w, best = c;
  }
  return best;
}

std::vector<double> scaledEdge(const std::vector<double>& t, double targetS) {
  if (t.size() != driverLevelsMeasured().size()) throw Error("edge rule: an edge of " + std::to_string(t.size()) + " levels");
  for (size_t i = 1; i < t.size(); ++i)
    if (!(t[i] > t[i - 1])) throw Error("edge rule: an edge whose level times do not increase");
  const double slew = t[levelAt(0.8)] - t[levelAt(0.2)];
  std::vector<double> out;
  for (double x : t) out.push_back((x - t.front()) * targetS / slew);
  return out;
}

std::vector<double> medianEdge(const std::vector<std::vector<double>>& times, double targetS) {
  if (times.empty()) throw Error("edge rule: a median of no edge");
  std::vector<std::vector<double>> scaled;
  for (auto& t : times) scaled.push_back(scaledEdge(t, targetS));
  std::vector<double> med;
  for (size_t l = 0; l < scaled.front().size(); ++l) {
    std::vector<double> v;
    for (auto& t : scaled) v.push_back(t[l]);
    std::sort(v.begin(), v.end());
    const size_t n = v.size();
    med.push_back(n % 2 ? v[n / 2] : (v[n / 2 - 1] + v[n / 2]) / 2);
  }
  return scaledEdge(med, targetS);
}

std::vector<std::vector<double>> declaredTimes(const std::vector<double>& at, const std::vector<std::vector<double>>& chosen,
                                               const std::vector<double>& slews) {
  if (at.empty() || at.size() != chosen.size()) throw Error("edge rule: no chosen edge to declare");
  for (size_t i = 1; i < at.size(); ++i)
    if (!(at[i] > at[i - 1])) throw Error("edge rule: rule slews not ascending");
  std::vector<std::vector<double>> out;
  for (double s : slews) {
    std::vector<double> t;
    if (s <= at.front() || s >= at.back()) {
      const size_t k = s <= at.front() ? 0 : at.size() - 1;
      for (double x : chosen[k]) t.push_back(x * s / at[k]);
    } else {
      size_t hi = 1;
      while (s > at[hi]) ++hi;
      const double a = (s - at[hi - 1]) / (at[hi] - at[hi - 1]);
      for (size_t l = 0; l < chosen[hi].size(); ++l) t.push_back(chosen[hi - 1][l] + a * (chosen[hi][l] - chosen[hi - 1][l]));
    }
    out.push_back(t);
  }
  return out;
}

double EdgeRuleChoice::chosenWorst() const {
  for (auto& [name, w] : worst)
    if (name == chosen) return w;
  return NAN;
}

DeclaredEdges chooseDeclaredEdges(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                                  const Corner& corner, const std::vector<double>& slewsIn,
                                  const std::vector<double>& loads, const std::optional<ReceiverLoad>& receivers) {
  std::vector<double> slews = slewsIn;
  std::sort(slews.begin(), slews.end());
  slews.erase(std::unique(slews.begin(), slews.end()), slews.end());
  const std::vector<double> at = ruleSlews(slews);
  const auto family = ruleFamily();
  const auto arcs = ruleSampleArcs(netlist);
  const auto sampleLoads = ruleSampleLoads(loads);
  const size_t nm = family.size(), ns = at.size();
  auto target = [&](size_t i) { return at[i] * h.timeScale * h.slewDerate; };

  DeclaredEdges out;
  out.waveforms.corner = corner;
  out.waveforms.slews = slews;
  std::string flag;

  // The family's edges and, beside them, the chain edge declared before (reported, never chosen).
  auto chainLater = std::async(std::launch::async, [&] { return captureDriverWaveforms(engine, kit, h, {{corner, at}}).at(0); });
  std::vector<EdgeFamilyResult> rows;
  try {
    rows = measureEdgeFamily(engine, kit, netlist, h, corner, family, at);
  } catch (...) {
    chainLater.wait();
    throw;
  }
  const DriverWaveforms chain = chainLater.get();
  auto row = [&](size_t k, size_t i, int e) -> const EdgeFamilyResult& { return rows.at((k * ns + i) * 2 + static_cast<size_t>(e)); };
  for (auto& r : rows)
    if (!r.flag.empty() && flag.empty()) flag = "edge rule: " + r.member + " " + r.edge + " at slew " + deckNumber(r.targetSlewNs) + ": " + r.flag;

  // Requests: each member, then the median, then the chain, each on every arc of the sample.
  auto edgesOf = [&](auto edgeAt) {
    InputEdges e;
    e.levels = driverLevelsWritten();
    for (size_t i = 0; i < ns; ++i) {
      e.rise.push_back(edgeAt(i, 0));
      e.fall.push_back(edgeAt(i, 1));
    }
    return e;
  };
  std::vector<std::vector<std::vector<double>>> median(ns, std::vector<std::vector<double>>(2));
  std::vector<std::vector<std::vector<size_t>>> reached(ns, std::vector<std::vector<size_t>>(2));
  std::vector<InputEdges> sets;
  if (flag.empty()) {
    for (size_t i = 0; i < ns; ++i)
      for (int e = 0; e < 2; ++e) {
        std::vector<std::vector<double>> t;
        for (size_t k = 0; k < nm; ++k)
          if (row(k, i, e).reached) {
            reached[i][e].push_back(k);
            t.push_back(row(k, i, e).times);
          }
        if (!t.empty()) median[i][e] = medianEdge(t, target(i));
      }
    for (size_t k = 0; k < nm; ++k)
      sets.push_back(edgesOf([&](size_t i, int e) { return scaledEdge(row(k, i, e).times, target(i)); }));
    sets.push_back(edgesOf([&](size_t i, int e) { return median[i][e].empty() ? linearEdge(target(i)) : median[i][e]; }));
    const bool chainOk = chain.flag().empty();
    if (chainOk) sets.push_back(edgesOf([&](size_t i, int e) { return chain.edge(at[i], e == 0).times; }));
  }
  std::vector<NldmRequest> req;
  for (auto& s : sets)
    for (auto& a : arcs) {
      NldmRequest r{a, corner, at, sampleLoads};
      r.edges = s;
      r.receivers = receivers;
      req.push_back(r);
    }
  std::vector<ArcTables> tables;
  if (flag.empty()) tables = characteriseNldm(engine, kit, netlist, h, req, "edge rule " + corner.name());

  // The delay and the output transition of set `s` on arc `a`, slew row i, load j, input edge e (a
  // rising input makes these negative_unate arcs' output fall).
  auto point = [&](size_t s, size_t a, size_t i, size_t j, int e, const char* what) -> double {
    const std::string edge = e == 0 ? "fall" : "rise";
    const std::string name = std::string(what) == "delay" ? "cell_" + edge : edge + "_transition";
    auto& t = tables.at(s * arcs.size() + a).tables.at(name);
    auto& p = t.values.at(i).at(j);
    if (!p.value) {
      if (flag.empty())
        flag = "edge rule: " + shortCellName(arcs[a].cell) + " " + name + " at slew " + deckNumber(at[i]) + ": " + p.flag;
      return NAN;
    }
    return *p.value;
  };

  std::vector<std::vector<double>> chosenAt[2];
  std::vector<double> chosenSlews[2];
  for (size_t i = 0; i < ns && flag.empty(); ++i)
    for (int e = 0; e < 2 && flag.empty(); ++e) {
      EdgeRuleChoice ch;
      ch.corner = corner;
      ch.slewNs = at[i];
      ch.rising = e == 0;
      ch.members = static_cast<int>(reached[i][e].size());
      if (reached[i][e].empty()) {
        out.choices.push_back(ch);
        continue;
      }
      // The errors of set s against every member that reached, on every arc and load.
      auto errors = [&](size_t s) {
        std::vector<double> v;
        for (size_t k : reached[i][e])
          for (size_t a = 0; a < arcs.size(); ++a)
            for (size_t j = 0; j < sampleLoads.size(); ++j) {
              double dm = point(k, a, i, j, e, "delay"), tr = point(k, a, i, j, e, "transition");
              double dc = point(s, a, i, j, e, "delay");
              v.push_back((dc - dm) / std::max(std::fabs(dm), tr));
            }
        return v;
      };
      std::vector<size_t> cand = reached[i][e];
      cand.push_back(nm);   // the median
      std::vector<std::vector<double>> err;
      for (size_t s : cand) err.push_back(errors(s));
      if (!flag.empty()) break;
      size_t best = minimaxCandidate(err);
      for (size_t c = 0; c < cand.size(); ++c) {
        double w = 0;
        for (double x : err[c]) w = std::max(w, std::fabs(x));
        ch.worst.push_back({cand[c] == nm ? std::string(kMedian) : family[cand[c]].name(), w});
      }
      ch.chosen = ch.worst[best].first;
      if (sets.size() > nm + 1) {
        double w = 0;
        for (double x : errors(nm + 1)) w = std::max(w, std::fabs(x));
        ch.worst.push_back({kChain, w});
      }
      chosenSlews[e].push_back(at[i]);
      chosenAt[e].push_back(cand[best] == nm ? median[i][e] : scaledEdge(row(cand[best], i, e).times, target(i)));
      out.choices.push_back(ch);
    }
  for (int e = 0; e < 2 && flag.empty(); ++e)
    if (chosenSlews[e].empty())
      flag = std::string("edge rule: no member of the family reached any rule slew of the ") + (e == 0 ? "rising" : "falling") +
             " edge at " + corner.name();
  std::vector<std::vector<double>> times[2];
  if (flag.empty())
    for (int e = 0; e < 2; ++e) times[e] = declaredTimes(chosenSlews[e], chosenAt[e], slews);
  for (size_t i = 0; i < slews.size(); ++i)
    for (int e = 0; e < 2; ++e) {
      DriverEdge d;
      d.measuredSlewS = slews[i] * h.timeScale * h.slewDerate;
      if (!flag.empty()) d.flag = flag;
      else d.times = times[e][i];
      (e == 0 ? out.waveforms.rise : out.waveforms.fall).push_back(d);
    }
  return out;
}

std::string edgeRuleCsv(const std::vector<EdgeRuleChoice>& choices) {
  std::string s = "corner,vdd,slew_ns,edge,members,candidate,worst_abs_delay_error,chosen\n";
  for (auto& c : choices) {
    const std::string head = csvField(c.corner.name()) + "," + csvNumber(c.corner.vdd) + "," + csvNumber(c.slewNs) + "," +
                             (c.rising ? "rise" : "fall") + "," + std::to_string(c.members) + ",";
    if (c.worst.empty()) s += head + ",,\n";
    for (auto& [name, w] : c.worst) s += head + csvField(name) + "," + csvNumber(w) + "," + (name == c.chosen ? "1" : "0") + "\n";
  }
  return s;
}

}  // namespace wudel
