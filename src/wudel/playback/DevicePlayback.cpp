#include "wudel/playback/DevicePlayback.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "wudel/config/Corner.h"
#include "wudel/device/BiasRegion.h"
#include "wudel/playback/DeviceLaw.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/DeckTemplate.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"

namespace wudel {

double IvPlaybackPoint::formulaError() const { return formula / transistor - 1; }

std::optional<double> IvPlaybackPoint::playedError() const {
  if (!played || !mirror) return std::nullopt;
  double a = *played / transistor - 1, b = *mirror / transistor - 1;
  double f = formulaError();
  return std::fabs(a - f) >= std::fabs(b - f) ? a : b;
}

std::vector<IvPlaybackPoint> ivPlaybackPlan(DelayModel law, const DeviceResult& d) {
  if (!d.ok) throw Error("playback: the fit of " + d.sweep.model + " failed: " + d.reason);
  if (d.sweep.idVgs.empty()) throw Error("playback: " + d.sweep.model + " has no Id-Vgs curve");
  const IvCurve& sat = d.sweep.idVgs.back();
  const DeviceFits& f = d.fits;
  std::vector<IvPlaybackPoint> out;
  for (size_t i = 0; i < sat.x.size(); ++i) {
    const double vgs = sat.x[i], id = sat.id[i];
    if (vgs < f.vgsFloor || !(id >= f.floorCurrent)) continue;
    const std::string region = biasRegion(vgs, f.vth);
    if (law == DelayModel::Subthreshold && region == "super") continue;
    if (law == DelayModel::Shockley && vgs <= f.shockley.vth) continue;
    if (law == DelayModel::AlphaPower && vgs <= f.alphaPower.vth) continue;
    IvPlaybackPoint p;
    p.law = delayModelName(law);
    p.device = d.sweep.model;
    p.wUm = d.sweep.wUm;
    p.vgs = vgs;
    p.vds = sat.fixedV;
    p.region = region;
    p.transistor = id;
    p.formula = lawDeviceCurrent(law, f, vgs, p.vds, d.sweep.tempC);
    out.push_back(p);
  }
  return out;
}

std::vector<IvPlaybackPoint> runIvPlayback(const std::vector<const DeviceResult*>& devices, Engine& engine) {
  std::vector<std::vector<IvPlaybackPoint>> plans;
  std::vector<DeckJob> jobs;
  for (const DeviceResult* d : devices)
    for (DelayModel law : playedLaws()) {
      auto plan = ivPlaybackPlan(law, *d);
      if (plan.empty()) continue;
      // The device as an nfet at the sweep's own geometry (the instance names and nodes are the deck's).
      Transistor t;
      t.name = "X";
      t.drain = t.gate = t.source = "";
      t.model = "nfet";
      t.wUm = d->sweep.wUm;
      t.lUm = d->sweep.lUm;
      std::string inst = lawInstance(law, t, d->fits, d->sweep.wUm, d->sweep.lUm);
      inst = inst.substr(inst.find("law_"));
      std::string mirror = inst;
      mirror.replace(mirror.find(" pol=1"), 6, " pol=-1");
      std::vector<double> vgs, vds, forward;
      for (auto& p : plan) vgs.push_back(p.vgs), vds.push_back(p.vds), forward.push_back(1);
      DeckJob job;
      job.label = "playback iv " + delayModelName(law) + " " + d->sweep.model + " w=" + deckNumber(d->sweep.wUm) + " " +
                  tempName(d->sweep.tempC);
      job.deck = DeckTemplate::load("playback/law_iv.sp");
      job.vars = {{"LAW", lawSubckt(law)},     {"TEMP", deckNumber(d->sweep.tempC)}, {"INSTANCE_N", inst},
                  {"INSTANCE_P", mirror},      {"VGS", deckNumbers(vgs)},            {"VDS", deckNumbers(vds)},
                  {"FORWARD", deckNumbers(forward)}};
      job.points = static_cast<int>(plan.size());
      job.measures = {"id_n", "id_p"};
      jobs.push_back(job);
      plans.push_back(std::move(plan));
    }
  auto results = engine.runAll(jobs, "law playback devices");
  std::vector<IvPlaybackPoint> out;
  for (size_t j = 0; j < plans.size(); ++j)
    for (size_t i = 0; i < plans[j].size(); ++i) {
      IvPlaybackPoint p = plans[j][i];
      const auto& r = results.at(j).points;
      if (i < r.size() && r[i].ok) {
        p.played = r[i].values.at("id_n");
        p.mirror = r[i].values.at("id_p");
      } else {
        p.reason = i < r.size() ? r[i].reason : "not run";
      }
      out.push_back(p);
    }
  return out;
}

std::string ivPlaybackCsv(const std::vector<IvPlaybackPoint>& points) {
  auto g = [](const std::optional<double>& v) { return v ? csvNumber(*v) : std::string(); };
  std::ostringstream o;
  o << "law,device,w_um,region,vgs_v,vds_v,transistor_a,formula_a,played_a,played_mirror_a,formula_error,error,reason\n";
  for (auto& p : points)
    o << p.law << "," << p.device << "," << csvNumber(p.wUm) << "," << p.region << "," << csvNumber(p.vgs) << ","
      << csvNumber(p.vds) << "," << csvNumber(p.transistor) << "," << csvNumber(p.formula) << "," << g(p.played) << ","
      << g(p.mirror) << "," << csvNumber(p.formulaError()) << "," << g(p.playedError()) << "," << csvField(p.reason) << "\n";
  return o.str();
}

}  // namespace wudel
