#include "wudel/edge/EdgeFamily.h"

#include <algorithm>
#include <cmath>

#include "wudel/char/DriverWaveform.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LibertyDriverWaveform.h"
#include "wudel/mult/MultPathCheck.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"
#include "wudel/util/Text.h"

namespace wudel {

namespace {

const std::string kPrefix = "sky130_fd_sc_hd__";
constexpr double kSlewTolerance = 0.01;
constexpr int kMaxSteps = 16;
constexpr int kMaxDoublings = 12;
// The slowest ramp into the first stage, in target slews (inv_1 at fanout 1 needs 209 for 0.3 ns at
// 1.80 V, EdgeFamily tests): a buffer's edge hardly follows its input,
// and a search that kept slowing the ramp only grew its windows.
constexpr double kRampMaxShare = 1000;

size_t levelIndex(double fraction) {
  const auto& l = driverLevelsMeasured();
  for (size_t i = 0; i < l.size(); ++i)
    if (std::fabs(l[i] - fraction) < 1e-12) return i;
  throw Error("edge shape: level " + deckNumber(fraction) + " is not measured");
}

}  // namespace

std::string EdgeMember::name() const { return shortCellName(stage.cell) + "_fo" + std::to_string(fanout); }

std::vector<EdgeMember> edgeFamily() {
  std::vector<PathStage> stages = {{kPrefix + "inv_1", "A", "Y", {}, true},
                                   {kPrefix + "inv_4", "A", "Y", {}, true},
                                   {kPrefix + "buf_1", "A", "X", {}, false},
                                   {kPrefix + "nand2_1", "A", "Y", {{"B", true}}, true},
                                   {kPrefix + "nor2_1", "A", "Y", {{"B", false}}, true}};
  std::vector<EdgeMember> out;
  for (auto& s : stages)
    for (int f : {1, 2, 4, 8}) out.push_back({s, f});
  return out;
}

EdgeShape edgeShape(const std::vector<double>& t) {
  const auto& l = driverLevelsMeasured();
  if (t.size() != l.size()) throw Error("edge shape: " + std::to_string(t.size()) + " times for " + std::to_string(l.size()) + " levels");
  for (size_t i = 1; i < t.size(); ++i)
    if (!(t[i] > t[i - 1])) throw Error("edge shape: level times do not increase at level " + deckNumber(l[i]));
  auto at = [&](double f) { return t[levelIndex(f)]; };
  EdgeShape s;
  s.slewS = at(0.8) - at(0.2);
  s.head = (at(0.2) - at(0.01)) / s.slewS;
  s.tail = (at(0.99) - at(0.8)) / s.slewS;
  s.end = (at(0.999) - at(0.99)) / s.slewS;
  return s;
}

std::vector<EdgeFamilyResult> measureEdgeFamily(Engine& engine, const Kit& kit, const CellNetlist& cells,
                                                const LibertyHeader& h, const Corner& c,
                                                const std::vector<EdgeMember>& members, const std::vector<double>& slews) {
  auto deck = DeckTemplate::load("edge_family.sp");
  const auto& lev = driverLevelsMeasured();
  std::vector<double> targets;
  for (double s : slews) targets.push_back(s * h.timeScale * h.slewDerate);
  std::vector<DeckJob> jobs;
  for (auto& m : members) {
    // The pre-driver's two stages with a's last input added: a drives `fanout` copies of the cell.
    GateNetlist n = preDriverNetlist({m.stage, m.fanout});
    GateInstance last{m.stage.cell, "la_" + std::to_string(m.fanout), {{m.stage.input, "a"}, {m.stage.output, "ma_" + std::to_string(m.fanout)}}};
    for (auto& [pin, v] : m.stage.held) last.pins[pin] = v ? "tie1" : "tie0";
    n.instances.push_back(last);
    DeckJob j;
    j.label = "edge family " + c.name() + " " + m.name();
    j.deck = deck;
    j.vars = {{"COMBINED_LIB", kit.combinedLib()}, {"PROCESS", c.process}, {"CELL_NETLIST", kit.cellNetlist()},
              {"TEMP", deckNumber(c.tempC)}, {"VDD", deckNumber(c.vdd)}, {"CELL", m.stage.cell},
              {"FANOUT", std::to_string(m.fanout)}, {"NSLEWS", std::to_string(slews.size())},
              {"TARGETS", deckNumbers(targets)}, {"LEVELS", deckNumbers(lev)},
              {"NLEVELS_M1", std::to_string(lev.size() - 1)}, {"SLEW_TOL", deckNumber(kSlewTolerance)},
              {"MAX_STEPS", std::to_string(kMaxSteps)}, {"MAX_DOUBLINGS", std::to_string(kMaxDoublings)},
              {"RAMP_MAX_SHARE", deckNumber(kRampMaxShare)}, {"SLEW_LO_RISE", deckNumber(h.slewLowerPctRise / 100)}, {"SLEW_HI_RISE", deckNumber(h.slewUpperPctRise / 100)},
              {"SLEW_LO_FALL", deckNumber(h.slewLowerPctFall / 100)}, {"SLEW_HI_FALL", deckNumber(h.slewUpperPctFall / 100)},
              {"CHAIN", multInstances(n, cells)}};
    j.points = static_cast<int>(2 * slews.size());
    j.measures = {"slew", "reached", "ramp"};
    for (size_t l = 0; l < lev.size(); ++l) j.measures.push_back("t" + std::to_string(l));
    jobs.push_back(std::move(j));
  }
  auto results = engine.runAll(jobs, "edge family " + c.name());
  std::vector<EdgeFamilyResult> out;
  for (size_t k = 0; k < members.size(); ++k)
    for (size_t i = 0; i < slews.size(); ++i)
      for (int e = 0; e < 2; ++e) {
        EdgeFamilyResult r;
        r.corner = c;
        r.member = members[k].name();
        r.edge = e == 0 ? "rise" : "fall";
        r.targetSlewNs = slews[i];
        auto& p = results[k].points.at(2 * i + static_cast<size_t>(e));
        if (!p.ok) {
          r.flag = p.reason;
        } else {
          r.slewNs = p.values.at("slew") / h.timeScale / h.slewDerate;
          r.reached = p.values.at("reached") > 0.5;
          r.rampNs = p.values.at("ramp") / h.timeScale;
          std::vector<double> t;
          for (size_t l = 0; l < lev.size(); ++l) t.push_back(p.values.at("t" + std::to_string(l)));
          try {
            r.shape = edgeShape(t);
            for (double x : t) r.times.push_back(x - t.front());
          } catch (const Error& err) {
            r.flag = err.what();
          }
        }
        out.push_back(r);
      }
  return out;
}

std::vector<EdgeFamilyResult> declaredEdgeShapes(const std::string& lib, const LibertyHeader& h, const Corner& c,
                                                 const std::vector<double>& slews) {
  auto tables = readDriverWaveforms(lib);
  std::vector<EdgeFamilyResult> out;
  for (double s : slews)
    for (bool rising : {true, false}) {
      EdgeFamilyResult r;
      r.corner = c;
      r.member = "declared";
      r.edge = rising ? "rise" : "fall";
      r.targetSlewNs = s;
      r.slewNs = s;
      std::string name = pinDriverWaveform(lib, kPrefix + "inv_1", "A", rising);
      auto t = std::find_if(tables.begin(), tables.end(), [&](const DriverWaveformTable& x) { return x.name == name; });
      if (t == tables.end()) {
        r.flag = lib + ": inv_1 A declares no driver waveform table (" + name + ")";
      } else {
        std::vector<double> times;
        for (double x : waveformTimesAt(*t, s)) times.push_back(x * h.timeScale);
        try {
          r.shape = edgeShape(times);
        } catch (const Error& err) {
          r.flag = err.what();
        }
      }
      out.push_back(r);
    }
  return out;
}

std::string edgeFamilyCsv(const std::vector<EdgeFamilyResult>& rows) {
  std::string s = "corner,vdd,member,edge,target_slew_ns,slew_ns,reached,ramp_ns,head,tail,end,flag\n";
  for (auto& r : rows) {
    bool ok = r.flag.empty();
    auto n = [&](double v) { return ok ? csvNumber(v) : std::string(); };
    s += csvField(r.corner.name()) + "," + csvNumber(r.corner.vdd) + "," + csvField(r.member) + "," + r.edge + "," +
         csvNumber(r.targetSlewNs) + "," + n(r.slewNs) + "," + (ok ? (r.reached ? "1" : "0") : "") + "," +
         (ok && r.member != "declared" ? csvNumber(r.rampNs) : std::string()) + "," + n(r.shape.head) + "," +
         n(r.shape.tail) + "," + n(r.shape.end) + "," + csvField(r.flag) + "\n";
  }
  return s;
}

}  // namespace wudel
