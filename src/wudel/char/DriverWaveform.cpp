#include "wudel/char/DriverWaveform.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "wudel/char/ReceiverLoad.h"
#include "wudel/char/SlewRamp.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"

namespace wudel {

const std::vector<double>& driverLevelsMeasured() {
  static const std::vector<double> l = {0.001, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5,
                                        0.6,   0.7,  0.8,  0.9,  0.95, 0.98, 0.99, 0.999};
  return l;
}

const std::vector<double>& driverLevelsWritten() {
  static const std::vector<double> l = [] {
    auto w = driverLevelsMeasured();
    w.front() = 0;
    w.back() = 1;
    return w;
  }();
  return l;
}

std::string driverWaveformName(bool rising) { return rising ? "wudel_driver_rise" : "wudel_driver_fall"; }

std::string DriverWaveforms::flag() const {
  for (auto* list : {&rise, &fall})
    for (auto& e : *list)
      if (!e.flag.empty()) return e.flag;
  return "";
}

const DriverEdge& DriverWaveforms::edge(double slew, bool rising) const {
  for (size_t i = 0; i < slews.size(); ++i)
    if (std::fabs(slews[i] - slew) <= 1e-9 * std::max(std::fabs(slew), 1e-30))
      return rising ? rise.at(i) : fall.at(i);
  throw Error("driver waveform: slew " + deckNumber(slew) + " was not captured at " + corner.name());
}

namespace {

void sortUnique(std::vector<double>& slews) {
  std::sort(slews.begin(), slews.end());
  slews.erase(std::unique(slews.begin(), slews.end()), slews.end());
  if (slews.empty() || slews.front() <= 0) throw Error("driver waveform: slews must be positive");
}

}  // namespace

DeckJob driverWaveformDeck(const Kit& kit, const LibertyHeader& h, const Corner& c, std::vector<double> slews) {
  sortUnique(slews);
  std::vector<double> targets, ramps;
  for (double s : slews) {
    targets.push_back(s * h.timeScale * h.slewDerate);
    // The driver's own input: the ramp of the same slew; rising and falling thresholds of the
    // header are the same in the kit, the rising ones set the ramp.
    ramps.push_back(fullSwingRamp(s, h, true) * h.timeScale);
  }
  const auto& lev = driverLevelsMeasured();
  // The chain: xs1 (in -> n1) and xs2 (n1 -> pin), each node loaded by receiver xr<k> (scaled by f)
  // and its own load xq<k> (scaled by FANOUT f) on the receivers' supply.
  const CellNetlist netlist = CellNetlist::readFile(kit.cellNetlist());
  const Subckt& inv = netlist.cell(receiverCell());
  auto inst = [&](const std::string& name, const std::string& a, const std::string& y, const std::string& supply) {
    return receiverInstance(inv, name, a, y, supply);
  };
  const std::string chain = inst("S1", "in", "n1", "vdd") + "\n" + inst("R1", "n1", "r1", "vrcv") + "\n" +
                            inst("Q1", "r1", "q1", "vrcv") + "\n" + inst("S2", "n1", "pin", "vdd") + "\n" +
                            inst("R2", "pin", "r2", "vrcv") + "\n" + inst("Q2", "r2", "q2", "vrcv");
  const std::string scale = scaleInstanceLines(inv, "xr1", "fm", "      ") + scaleInstanceLines(inv, "xr2", "fm", "      ") +
                            scaleInstanceLines(inv, "xq1", "fqm", "      ") + scaleInstanceLines(inv, "xq2", "fqm", "      ");
  DeckJob j;
  j.label = "driver waveforms " + c.name();
  j.deck = DeckTemplate::load("driver_waveform.sp");
  j.vars = {{"COMBINED_LIB", kit.combinedLib()},
            {"PROCESS", c.process},
            {"CELL_NETLIST", kit.cellNetlist()},
            {"TEMP", deckNumber(c.tempC)},
            {"VDD", deckNumber(c.vdd)},
            {"NSLEWS", std::to_string(slews.size())},
            {"TARGETS", deckNumbers(targets)},
            {"RAMPS", deckNumbers(ramps)},
            {"LEVELS", deckNumbers(lev)},
            {"NLEVELS_M1", std::to_string(lev.size() - 1)},
            {"SLEW_TOL", deckNumber(kDriverSlewTolerance)},
            {"MAX_STEPS", std::to_string(kDriverMaxSteps)},
            {"MAX_DOUBLINGS", std::to_string(kDriverMaxDoublings)},
            {"SLEW_LO_RISE", deckNumber(h.slewLowerPctRise / 100)},
            {"SLEW_HI_RISE", deckNumber(h.slewUpperPctRise / 100)},
            {"SLEW_LO_FALL", deckNumber(h.slewLowerPctFall / 100)},
            {"SLEW_HI_FALL", deckNumber(h.slewUpperPctFall / 100)},
            {"FANOUT", std::to_string(kReceiverFanout)},
            {"CHAIN", chain},
            {"SCALE_LOAD", scale.substr(0, scale.size() - 1)},
            {"CHECK_DEVICE", receiverDeviceName("xr2", inv.transistors.front())}};
  j.points = static_cast<int>(2 * slews.size());
  std::vector<std::string> m = {"fanout", "slew", "reached"};
  for (size_t l = 0; l < lev.size(); ++l) m.push_back("t" + std::to_string(l));
  j.measures = m;
  return j;
}

DriverWaveforms parseDriverWaveforms(const DeckResult& r, const LibertyHeader& h, const Corner& c,
                                     std::vector<double> slews) {
  sortUnique(slews);
  DriverWaveforms w;
  w.corner = c;
  w.slews = slews;
  const size_t nlev = driverLevelsMeasured().size();
  for (size_t i = 0; i < slews.size(); ++i)
    for (int e = 0; e < 2; ++e) {
      DriverEdge d;
      const PointResult& p = r.points.at(2 * i + static_cast<size_t>(e));
      if (!p.ok) {
        d.flag = "no driver waveform at slew " + deckNumber(slews[i]) + ": " + p.reason;
      } else {
        auto& v = p.values;
        d.fanout = v.at("fanout");
        d.measuredSlewS = v.at("slew");
        d.reached = v.at("reached") > 0.5;
        double target = slews[i] * h.timeScale * h.slewDerate;
        double t0 = v.at("t0");
        for (size_t l = 0; l < nlev; ++l) d.times.push_back(v.at("t" + std::to_string(l)) - t0);
        bool increasing = true;
        for (size_t l = 1; l < nlev; ++l) increasing = increasing && d.times[l] > d.times[l - 1];
        if (!(d.measuredSlewS > 0) || !increasing || t0 < 0) {
          d.flag = "driver waveform at slew " + deckNumber(slews[i]) + " not monotonic in time (a level not crossed)";
          d.times.clear();
        } else if (d.reached && std::fabs(d.measuredSlewS / target - 1) > 2 * kDriverSlewTolerance) {
          // The search stops within kDriverSlewTolerance on its probe step; the final run's finer
          // step may move the slew a little, never this far.
          d.flag = "driver waveform at slew " + deckNumber(slews[i]) + ": final slew " + deckNumber(d.measuredSlewS) +
                   " s is off the target " + deckNumber(target) + " s";
          d.times.clear();
        } else {
          d.scale = target / d.measuredSlewS;
          for (double& t : d.times) t *= d.scale;
        }
      }
      (e == 0 ? w.rise : w.fall).push_back(std::move(d));
    }
  return w;
}

std::vector<DriverWaveforms> captureDriverWaveforms(Engine& engine, const Kit& kit, const LibertyHeader& h,
                                                    const std::vector<std::pair<Corner, std::vector<double>>>& requests) {
  std::vector<DeckJob> jobs;
  for (auto& [c, s] : requests) jobs.push_back(driverWaveformDeck(kit, h, c, s));
  auto results = engine.runAll(jobs, "driver waveforms");
  std::vector<DriverWaveforms> out;
  for (size_t i = 0; i < requests.size(); ++i)
    out.push_back(parseDriverWaveforms(results[i], h, requests[i].first, requests[i].second));
  return out;
}

std::vector<DriverWaveformTable> driverWaveformTables(const DriverWaveforms& w, const LibertyHeader& h) {
  std::vector<DriverWaveformTable> out;
  for (bool rising : {true, false}) {
    DriverWaveformTable t{driverWaveformName(rising), w.slews, driverLevelsWritten(), {}, {}};
    for (double s : w.slews) {
      std::vector<double> times;
      for (double x : w.edge(s, rising).times) times.push_back(x / h.timeScale);
      t.times.push_back(times);
    }
    out.push_back(t);
  }
  return out;
}

DriverWaveformTable rampWaveformTable(const std::vector<double>& slews, const LibertyHeader& h) {
  DriverWaveformTable t{"ramp", slews, {0, 0.5, 1}, {}, {}};
  for (double s : slews) {
    double ramp = fullSwingRamp(s, h, true);
    t.times.push_back({0, ramp / 2, ramp});
  }
  return t;
}

InputEdges inputEdges(const DriverWaveforms& w, const std::vector<double>& slews) {
  InputEdges e;
  e.levels = driverLevelsWritten();
  for (double s : slews) {
    const DriverEdge& r = w.edge(s, true);
    const DriverEdge& f = w.edge(s, false);
    if (e.flag.empty()) e.flag = !r.flag.empty() ? r.flag : f.flag;
    e.rise.push_back(r.times);
    e.fall.push_back(f.times);
  }
  return e;
}

std::vector<DriverWaveforms> attachDriverEdges(Engine& engine, const Kit& kit, const LibertyHeader& h,
                                               std::vector<NldmRequest>& requests, size_t count) {
  std::map<std::string, std::pair<Corner, std::vector<double>>> perCorner;
  std::vector<std::string> order;
  for (size_t i = 0; i < count; ++i) {
    auto& r = requests.at(i);
    auto [at, fresh] = perCorner.try_emplace(r.corner.name(), r.corner, std::vector<double>{});
    if (fresh) order.push_back(r.corner.name());
    at->second.second.insert(at->second.second.end(), r.slews.begin(), r.slews.end());
  }
  std::vector<std::pair<Corner, std::vector<double>>> asked;
  for (auto& name : order) {
    auto& [c, s] = perCorner.at(name);
    sortUnique(s);
    asked.push_back({c, s});
  }
  auto captured = captureDriverWaveforms(engine, kit, h, asked);
  std::map<std::string, const DriverWaveforms*> byCorner;
  for (auto& w : captured) byCorner[w.corner.name()] = &w;
  for (size_t i = 0; i < count; ++i) requests[i].edges = inputEdges(*byCorner.at(requests[i].corner.name()), requests[i].slews);
  return captured;
}

std::map<std::string, PinCapJob> receiverUnitJobs(const std::vector<NldmRequest>& requests, size_t count) {
  std::map<std::string, PinCapJob> jobs;
  for (size_t i = 0; i < count; ++i) {
    auto& r = requests.at(i);
    jobs.try_emplace(r.corner.name(), receiverUnitJob(r.corner, r.slews, r.loads));
  }
  return jobs;
}

void attachReceiverLoads(Engine& engine, const Kit& kit, const CellNetlist& netlist, const LibertyHeader& h,
                         std::vector<NldmRequest>& requests, size_t count,
                         const std::map<std::string, PinCapJob>& unitJobs) {
  std::vector<PinCapJob> jobs;
  std::map<std::string, size_t> at;
  for (size_t i = 0; i < count; ++i) {
    const std::string name = requests.at(i).corner.name();
    auto u = unitJobs.find(name);
    if (u == unitJobs.end()) throw Error("receiver load: no unit job for corner " + name);
    if (at.emplace(name, jobs.size()).second) jobs.push_back(u->second);
  }
  auto units = measureReceiverUnits(engine, kit, netlist, h, jobs);
  for (size_t i = 0; i < count; ++i) requests[i].receivers = units.at(at.at(requests[i].corner.name()));
}

}  // namespace wudel
