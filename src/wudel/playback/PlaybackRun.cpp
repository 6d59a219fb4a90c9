#include "wudel/playback/PlaybackRun.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "wudel/compare/ChainDeck.h"
#include "wudel/config/Corner.h"
#include "wudel/kit/Kit.h"
#include "wudel/playback/DeviceLaw.h"
#include "wudel/playback/PlayedCell.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"
#include "wudel/util/Text.h"

namespace wudel {

std::optional<double> PlaybackPoint::error() const {
  if (!predicted || !transistor || !(*transistor > 0)) return std::nullopt;
  return (*predicted - *transistor) / *transistor;
}

std::vector<double> playedVdds(DelayModel law, const EdgeDevice& dev, const std::vector<double>& grid, double tempC) {
  std::vector<double> out;
  for (double v : grid) {
    if (law == DelayModel::Subthreshold) {
      if (vddRegion(v, dev.vthRegion) == "super") continue;
    } else if (!delayShape(law, dev, v, tempC)) {
      continue;  // at or below the law's Vth: no current, and no formula either
    }
    out.push_back(v);
  }
  // One VDD is the calibration point alone, which predicts nothing (and a one-value `compose` is a
  // scalar that chain.sp cannot index).
  if (out.size() < 2) out.clear();
  return out;
}

std::vector<PlaybackPoint> playbackPoints(DelayModel law, const std::string& edge, const ChainOutcome& kitChain,
                                          const EdgeDevice& dev, const std::vector<double>& vdds,
                                          const std::vector<ChainPoint>& played) {
  if (played.size() != vdds.size()) throw Error("playback: " + std::to_string(played.size()) + " points for " +
                                                std::to_string(vdds.size()) + " VDDs");
  const bool fall = edge == "fall";
  auto delayOf = [&](const ChainPoint& p) { return fall ? p.tphl : p.tplh; };
  // The calibration point as the comparison takes it (CompareRun.cpp): the kit chain's grid VDD
  // nearest the law's reference VDD.
  const ChainPoint* ref = nullptr;
  for (auto& p : kitChain.points)
    if (!ref || std::fabs(p.vdd - referenceVdd(law)) < std::fabs(ref->vdd - referenceVdd(law))) ref = &p;
  const ChainPoint* playedRef = nullptr;
  std::string refReason;
  if (!ref) refReason = "the kit chain has no point";
  else if (!ref->ok) refReason = "the kit chain's reference point flagged: " + ref->reason;
  else {
    for (size_t i = 0; i < vdds.size(); ++i)
      if (std::fabs(vdds[i] - ref->vdd) < 1e-9) playedRef = &played[i];
    if (!playedRef) refReason = "the law is not played back at its reference VDD";
    else if (!playedRef->ok) refReason = "the played-back reference point flagged: " + playedRef->reason;
  }

  std::vector<PlaybackPoint> out;
  const auto& spec = kitChain.spec;
  for (size_t i = 0; i < vdds.size(); ++i) {
    PlaybackPoint p;
    p.law = delayModelName(law);
    p.chain = spec.name;
    p.cell = spec.arc.cell;
    p.edge = edge;
    p.vdd = vdds[i];
    p.corner = Corner{spec.process, spec.tempC, p.vdd}.name();
    p.region = vddRegion(p.vdd, dev.vthRegion);
    if (ref) p.referenceVdd = ref->vdd;
    p.calibration = ref && std::fabs(p.vdd - ref->vdd) < 1e-9;
    for (auto& k : kitChain.points)
      if (std::fabs(k.vdd - p.vdd) < 1e-9) {
        if (k.ok) p.transistor = delayOf(k);
        else p.reason = "kit chain flagged: " + k.reason;
      }
    if (played[i].ok) p.played = delayOf(played[i]);
    else p.reason += (p.reason.empty() ? "" : "; ") + std::string("played-back chain flagged: ") + played[i].reason;
    if (p.played && playedRef && playedRef->ok && ref && ref->ok) p.predicted = delayOf(*ref) * *p.played / delayOf(*playedRef);
    else if (p.played && !refReason.empty()) p.reason += (p.reason.empty() ? "" : "; ") + refReason;
    out.push_back(p);
  }
  return out;
}

namespace {

// The sweep of the transistor's model nearest in width (as edgeDevice picks the edge's device).
const DeviceResult& nearestSweep(const std::vector<DeviceResult>& devices, const Transistor& t, const std::string& process,
                                 double tempC) {
  const DeviceResult* best = nullptr;
  for (auto& d : devices)
    if (d.sweep.model == t.model && d.sweep.process == process && std::fabs(d.sweep.tempC - tempC) < 1e-9 &&
        (!best || std::fabs(d.sweep.wUm - t.wUm) < std::fabs(best->sweep.wUm - t.wUm)))
      best = &d;
  if (!best) throw Error("playback: no device sweep of " + t.model + " at " + process + " " + tempName(tempC));
  return *best;
}

}  // namespace

std::vector<PlaybackPoint> runPlayback(const std::vector<ChainOutcome>& kitChains, const std::vector<DeviceResult>& devices,
                                       const CellNetlist& netlist, const Kit& kit, Engine& engine) {
  struct Planned {
    const ChainOutcome* chain;
    DelayModel law;
    std::string edge;
    EdgeDevice dev;
    std::vector<double> vdds;
  };
  std::vector<Planned> plan;
  std::vector<DeckJob> jobs;
  for (auto& c : kitChains) {
    const Subckt& cell = netlist.cell(c.spec.arc.cell);
    auto fitOf = [&](const Transistor& t) -> const DeviceResult& { return nearestSweep(devices, t, c.spec.process, c.spec.tempC); };
    for (DelayModel law : playedLaws())
      for (const std::string edge : {"fall", "rise"}) {
        const bool nmos = edge == "fall";
        EdgeDevice dev = edgeDevice(devices, cell, nmos, c.spec.process, c.spec.tempC);
        Planned p{&c, law, edge, dev, playedVdds(law, dev, c.spec.vdds, c.spec.tempC)};
        plan.push_back(p);
        if (p.vdds.empty()) continue;
        PlayedCell played = playedCell(cell, law, nmos, fitOf);
        ChainSpec spec = c.spec;
        spec.vdds = p.vdds;
        DeckJob job = chainJob(spec, played.cell, kit, played.text);
        job.label = "playback " + delayModelName(law) + " " + (nmos ? "nfet" : "pfet") + " " + spec.name + " " +
                    spec.process + " " + tempName(spec.tempC);
        jobs.push_back(job);
      }
  }
  auto results = engine.runAll(jobs, "law playback");
  std::vector<PlaybackPoint> out;
  size_t j = 0;
  for (auto& p : plan) {
    if (p.vdds.empty()) continue;
    ChainSpec spec = p.chain->spec;
    spec.vdds = p.vdds;
    auto pts = playbackPoints(p.law, p.edge, *p.chain, p.dev, p.vdds, chainPoints(spec, results.at(j++)));
    out.insert(out.end(), pts.begin(), pts.end());
  }
  return out;
}

std::vector<const DeviceResult*> playedDevices(const std::vector<ChainOutcome>& kitChains,
                                               const std::vector<DeviceResult>& devices, const CellNetlist& netlist) {
  std::vector<const DeviceResult*> out;
  for (auto& c : kitChains)
    for (auto& t : netlist.cell(c.spec.arc.cell).transistors) {
      const DeviceResult* d = &nearestSweep(devices, t, c.spec.process, c.spec.tempC);
      if (std::find(out.begin(), out.end(), d) == out.end()) out.push_back(d);
    }
  return out;
}

std::string playbackCsv(const std::vector<PlaybackPoint>& points) {
  auto g = [](const std::optional<double>& v) { return v ? csvNumber(*v) : std::string(); };
  std::ostringstream o;
  o << "law,cell,chain,corner,edge,vdd,region,reference_vdd,calibration,transistor_delay_s,played_delay_s,"
       "played_predicted_s,error,reason\n";
  for (auto& p : points)
    o << p.law << "," << p.cell << "," << p.chain << "," << p.corner << "," << p.edge << "," << csvNumber(p.vdd) << ","
      << p.region << "," << csvNumber(p.referenceVdd) << "," << (p.calibration ? "true" : "false") << "," << g(p.transistor)
      << "," << g(p.played) << "," << g(p.predicted) << "," << g(p.error()) << "," << csvField(p.reason) << "\n";
  return o.str();
}

std::string playbackHistogramCsv(const std::vector<PlaybackPoint>& points, DelayModel law) {
  // As ErrorPoints of a model named playback_<law>, so that the comparison's bins and plot serve.
  std::vector<ErrorPoint> e;
  const std::string model = "playback_" + delayModelName(law);
  for (auto& p : points) {
    if (p.law != delayModelName(law)) continue;
    ErrorPoint x;
    x.chain = p.chain;
    x.cell = p.cell;
    x.edge = p.edge;
    x.region = p.region;
    x.vdd = p.vdd;
    x.model = model;
    x.calibration = p.calibration;
    x.measured = p.transistor.value_or(0);
    x.predicted = p.predicted;
    e.push_back(x);
  }
  return histogramCsv(e, model);
}

}  // namespace wudel
