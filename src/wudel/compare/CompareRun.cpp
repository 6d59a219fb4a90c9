#include "wudel/compare/CompareRun.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "wudel/config/Corner.h"
#include "wudel/logic/Arcs.h"
#include "wudel/util/Error.h"
#include "wudel/util/Text.h"

namespace wudel {

const std::vector<std::string>& inverterChainCells() {
  static const std::vector<std::string> cells = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2",
                                                 "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_8",
                                                 "sky130_fd_sc_hd__inv_16"};
  return cells;
}

namespace {
}  // namespace

std::vector<ChainSpec> chainSpecs(const std::string& cell, const CellNetlist& netlist, const std::string& process,
                                  double tempC, const std::vector<double>& vdds) {
  const Subckt& sub = netlist.cell(cell);
  auto arcs = enumerateArcs(sub, deriveFunctions(sub));
  std::vector<ChainSpec> out;
  std::set<std::pair<std::string, std::string>> kinds;
  for (auto& a : arcs) {
    if (a.timingSense == "non_unate") continue;  // a chain of non-unate stages has no defined edge
    if (!kinds.insert({a.pin, a.timingSense}).second) continue;
    ChainSpec s;
    s.arc = a;
    s.name = shortCellName(cell);
    if (arcs.size() > 1) s.name += "." + a.relatedPin + "-" + a.pin + (a.timingSense == "positive_unate" ? "+" : "-");
    s.process = process;
    s.tempC = tempC;
    s.vdds = vdds;
    out.push_back(s);
  }
  return out;
}

EdgeDevice edgeDevice(const std::vector<DeviceResult>& devices, const Subckt& cell, bool nmos,
                      const std::string& process, double tempC) {
  std::string model;
  std::vector<double> widths;
  for (auto& t : cell.transistors)
    if (t.isNmos() == nmos) {
      if (model.empty()) model = t.model;
      if (t.model == model) widths.push_back(t.wUm);
    }
  if (model.empty()) throw Error("compare: " + cell.name + " has no " + (nmos ? "nfet" : "pfet"));
  std::sort(widths.begin(), widths.end());
  double w = widths[widths.size() / 2];
  const DeviceResult* best = nullptr;
  for (auto& d : devices)
    if (d.sweep.model == model && d.sweep.process == process && std::fabs(d.sweep.tempC - tempC) < 1e-9 &&
        (!best || std::fabs(d.sweep.wUm - w) < std::fabs(best->sweep.wUm - w)))
      best = &d;
  if (!best) throw Error("compare: no device sweep of " + model + " at " + process + " " + tempName(tempC));
  if (!best->ok) throw Error("compare: " + model + " w=" + std::to_string(best->sweep.wUm) + " failed: " + best->reason);
  EdgeDevice e;
  e.model = model;
  e.vthRegion = best->params.vth;
  e.vthShockley = best->fits.shockley.vth;
  e.vthAlpha = best->fits.alphaPower.vth;
  e.alpha = best->fits.alphaPower.alpha;
  e.m = best->params.m;
  e.dibl = best->params.dibl;
  e.sub = best->fits.subthreshold;
  e.diag = best->sweep.idDiag;
  return e;
}

std::vector<ErrorPoint> chainErrors(const ChainOutcome& chain, const EdgeDevice& fallDev, const EdgeDevice& riseDev,
                                    const Perturbation* pert) {
  std::vector<ErrorPoint> out;
  const auto& spec = chain.spec;
  std::vector<std::string> models;
  for (DelayModel m : allDelayModels()) models.push_back(delayModelName(m));
  if (pert) models.push_back("thesis_pvt");
  for (const std::string edge : {"fall", "rise"}) {
    bool fall = edge == "fall";
    const EdgeDevice& dev = fall ? fallDev : riseDev;
    auto delayOf = [&](const ChainPoint& p) { return fall ? p.tphl : p.tplh; };
    for (size_t mi = 0; mi < models.size(); ++mi) {
      bool thesisPvt = mi == allDelayModels().size();
      DelayModel model = thesisPvt ? DelayModel::Subthreshold : allDelayModels()[mi];
      // The calibration point: the measured grid VDD nearest the model's reference.
      const ChainPoint* ref = nullptr;
      std::string refReason;
      if (!pert) {
        double target = referenceVdd(model);
        for (auto& p : chain.points)
          if (!ref || std::fabs(p.vdd - target) < std::fabs(ref->vdd - target)) ref = &p;
        if (ref && !ref->ok) {
          refReason = "reference point " + std::to_string(ref->vdd) + " V flagged: " + ref->reason;
          ref = nullptr;
        }
        // A law is calibrated inside the region it claims, or not at all.
        if (ref && !lawRegion(model).empty() && vddRegion(ref->vdd, dev.vthRegion) != lawRegion(model)) {
          refReason = "reference point " + std::to_string(ref->vdd) + " V lies in the " + vddRegion(ref->vdd, dev.vthRegion) +
                      " region, not in the " + lawRegion(model) + " region the model claims";
          ref = nullptr;
        }
      }
      for (size_t i = 0; i < chain.points.size(); ++i) {
        const auto& p = chain.points[i];
        if (!p.ok) continue;  // flagged: no measured delay to compare
        ErrorPoint e;
        e.chain = spec.name;
        e.cell = spec.arc.cell;
        e.arc = spec.arc.relatedPin + "->" + spec.arc.pin;
        e.corner = Corner{spec.process, spec.tempC, p.vdd}.name();
        e.tag = spec.tag;
        e.vdd = p.vdd;
        e.edge = edge;
        e.region = vddRegion(p.vdd, dev.vthRegion);
        e.measured = delayOf(p);
        e.model = models[mi];
        if (!pert) {
          if (!ref) {
            e.reason = refReason;
          } else {
            e.referenceVdd = ref->vdd;
            e.calibration = &p == ref;
            e.predicted = predictDelay(model, dev, p.vdd, ref->vdd, delayOf(*ref), spec.tempC);
          }
        } else {
          const auto& nomChain = *pert->nominal;
          // The twin point: same grid index (VDD perturbation: VDD +-50 mV), same VDD otherwise
          // (a colder chain may run on part of the grid).
          const ChainPoint* base = nullptr;
          if (pert->kind == Perturbation::Vdd) {
            if (i < nomChain.points.size()) base = &nomChain.points[i];
          } else {
            for (auto& q : nomChain.points)
              if (std::fabs(q.vdd - p.vdd) < 1e-9) base = &q;
          }
          if (base && !base->ok) base = nullptr;
          if (!base) {
            e.reason = "nominal point flagged or missing";
          } else {
            const EdgeDevice& nomDev = fall ? pert->fallNominal : pert->riseNominal;
            double tNom = nomChain.spec.tempC;
            e.referenceVdd = base->vdd;
            if (!thesisPvt) {
              e.predicted = predictPerturbed(model, nomDev, dev, base->vdd, p.vdd, tNom, spec.tempC, delayOf(*base));
            } else {
              double r = 1;
              if (pert->kind == Perturbation::Vdd) r = thesisVddRatio(base->vdd, p.vdd, nomDev.m, tNom);
              else if (pert->kind == Perturbation::Vth)
                r = thesisVthRatio(fall ? pert->dVthFall : pert->dVthRise, nomDev.m, tNom);
              else r = thesisTempRatio(tNom, spec.tempC, nomDev.vthRegion, p.vdd, nomDev.m);
              e.predicted = delayOf(*base) * r;
            }
          }
        }
        if (!e.predicted && e.reason.empty()) e.reason = "model has no value here (VDD <= its Vth, or the prediction under/overflows)";
        out.push_back(e);
      }
    }
  }
  return out;
}

}  // namespace wudel
