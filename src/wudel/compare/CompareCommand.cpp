// wudel compare: chains of five stages per cell and arc over the VDD grid, measured delays against
// the Shockley, alpha-power and subthreshold models, the thesis's eq. 5.6 (as written and restored)
// and the oracle, errors per model/edge/VDD region.
#include <algorithm>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <tuple>
#include <cmath>
#include <filesystem>

#include "wudel/cli/Command.h"
#include "wudel/compare/CompareRun.h"
#include "wudel/compare/VthShift.h"
#include "wudel/config/Corner.h"
#include "wudel/kit/Kit.h"
#include "wudel/playback/DeviceLaw.h"
#include "wudel/playback/DevicePlayback.h"
#include "wudel/playback/PlaybackRun.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

namespace {

constexpr double kVddPerturbation = 0.05;  // V, thesis section 5.7.2
// Chains colder than the reference temperature stop at this VDD: at -40 C the inv_1 chain's
// stage delay is ~25 ms at 0.35 V and its deck ran over 12 min at 0.30 V (2 workers), beyond the
// CI budget; down to 0.45 V both edges still have subthreshold points there.
constexpr double kColdChainFloor = 0.45;  // V
const std::vector<double> kVthShifts = {0.030, -0.030, 0.060, -0.060};  // V, of |Vth|

// The thesis's own figures, on the thesis's process, quoted for reading beside ours.
const char* kThesisNote =
    "# Thesis figures beside ours\n\n"
    "Quoted from the thesis (Subthreshold Circuit Design and Optimization, sections 5.6 and 5.8),\n"
    "measured on the thesis's process: quoted for reading beside ours, not as pass marks.\n\n"
    "| model | edge | region | thesis average error |\n|---|---|---|---|\n"
    "| variation-aware subthreshold (eq. 5.6) | fall (tPHL) | sub | 15 % (max 32 %) |\n"
    "| variation-aware subthreshold (eq. 5.6) | rise (tPLH) | sub | 15 % (max 19 %; 77 % super) |\n"
    "| alpha-power | fall (tPHL) | sub | 21 % |\n"
    "| alpha-power | rise (tPLH) | sub | 404 % |\n"
    "| thesis PVT: Vth shift eq. exp((Vt2-Vt1)/(n VT)) | - | sub | figure 5.14 |\n"
    "| thesis PVT: VDD +-50 mV, eq. (V1/V2) exp((V1-V2)/(n VT)) | - | sub | max 26 % |\n"
    "| thesis PVT: temperature 5..25 C, eq. (T1/T2)^(2+UTE) exp(...) | - | sub | max 3 % |\n\n"
    "Ours are in summary.csv (|rel_error| median/mean/worst and |ln(predicted/measured)| median/worst per\n"
    "perturbation, model, edge, region). subthreshold_thesis is eq. 5.6 as the thesis writes it: its step from\n"
    "eq. 5.4 to eq. 5.5 holds the current It = mu Cox W/L (m-1) VT^2 exp((VGS-Vth)/(m VT)) constant, though VGS =\n"
    "VDD. thesis_restored is eq. 5.4 with that dependence kept: our restoration, not the thesis's equation, and no\n"
    "thesis figure belongs to it.\n";

std::vector<double> shifted(const std::vector<double>& v, double d) {
  std::vector<double> o;
  for (double x : v) o.push_back(x + d);
  return o;
}

struct Planned {
  ChainSpec spec;
  int nominal = -1;               // index of the unperturbed twin, -1 for a nominal chain
  Perturbation::Kind kind = Perturbation::Vdd;
  const VthShift* shift = nullptr;
};

// The edge's device with its threshold moved by dv; its own Vgs = Vds current (the oracle's) moved
// by the ratio the shifted probe device's current has to the unshifted one's at each bias.
EdgeDevice shiftedBy(EdgeDevice d, double dv, const IvCurve& unshifted, const IvCurve& shifted) {
  d.vthRegion += dv;
  d.vthShockley += dv;
  d.vthAlpha += dv;
  d.sub.vth += dv;
  IvCurve moved;
  for (size_t i = 0; i < d.diag.x.size(); ++i)
    for (size_t j = 0; j < unshifted.x.size() && j < shifted.x.size(); ++j)
      if (std::fabs(unshifted.x[j] - d.diag.x[i]) < 1e-9 && std::fabs(shifted.x[j] - d.diag.x[i]) < 1e-9 &&
          unshifted.id[j] > 0) {
        moved.x.push_back(d.diag.x[i]);
        moved.id.push_back(d.diag.id[i] * shifted.id[j] / unshifted.id[j]);
      }
  d.diag = moved;
  return d;
}

// -40C, 25C, 125C: the perturbation tags as the report prints them.
std::string celsius(double t) {
  char b[16];
  std::snprintf(b, sizeof b, "%gC", t);
  return b;
}

double referenceTemp(const std::vector<double>& temps) {
  for (double t : temps)
    if (std::fabs(t - 25) < 1e-9) return t;
  return temps.front();
}

int runCompare(RunContext& ctx) {
  const Config& cfg = ctx.config;
  auto netlist = CellNetlist::readFile(ctx.kit->cellNetlist());
  std::vector<std::string> cells = inverterChainCells();
  for (auto& c : cfg.cells)
    if (std::find(cells.begin(), cells.end(), c) == cells.end()) cells.push_back(c);
  auto isInverterChain = [](const std::string& c) {
    auto& v = inverterChainCells();
    return std::find(v.begin(), v.end(), c) != v.end();
  };

  // Devices at every compare temperature (deviceTemps covers them): each chain's models take the
  // devices fitted at the chain's own temperature.
  Config devCfg = cfg;
  devCfg.cells = cells;
  auto devices = characteriseDevices(devCfg, *ctx.kit, *ctx.engine);
  const std::vector<double> temps = cfg.compareTemps();
  double tRef = referenceTemp(temps);

  // Vth shifts of the inverters' devices, measured per process at the reference temperature.
  const auto& inv = netlist.cell(inverterChainCells().front());
  std::vector<ShiftedDevice> shiftDevs;
  for (bool n : {true, false})
    for (auto& tr : inv.transistors)
      if (tr.isNmos() == n) { shiftDevs.push_back({tr.model, tr.wUm, tr.lUm}); break; }
  std::map<std::string, std::vector<VthShift>> shifts;
  for (auto& proc : cfg.processes)
    shifts[proc] = measureVthShifts(*ctx.kit, *ctx.engine, shiftDevs, proc, tRef, kVthShifts);

  // Every cell at the reference temperature, with the VDD and Vth perturbations on the inverter
  // chains; at the other compare temperatures the inverter chains only (the thesis's workload).
  std::vector<Planned> plan;
  std::map<std::tuple<std::string, std::string, double>, int> nominalIndex;  // (chain, process, temp)
  for (auto& proc : cfg.processes)
    for (double t : temps)
      for (auto& cell : cells) {
        bool atRef = std::fabs(t - tRef) < 1e-9;
        if (!atRef && !isInverterChain(cell)) continue;
        for (auto& s : chainSpecs(cell, netlist, proc, t, cfg.compareVdd.empty() ? cfg.vdd : cfg.compareVdd)) {
          int nom = static_cast<int>(plan.size());
          if (!atRef) s.tag = "temp " + celsius(t);  // each model calibrated at this temperature
          if (t < tRef)
            s.vdds.erase(std::remove_if(s.vdds.begin(), s.vdds.end(), [](double v) { return v < kColdChainFloor - 1e-9; }),
                         s.vdds.end());
          plan.push_back({s});
          nominalIndex[{s.name, proc, t}] = nom;
          if (!isInverterChain(cell) || !atRef) continue;
          for (double d : {kVddPerturbation, -kVddPerturbation}) {
            Planned p{s, nom, Perturbation::Vdd};
            p.spec.vdds = shifted(s.vdds, d);
            p.spec.tag = d > 0 ? "vdd+50mV" : "vdd-50mV";
            plan.push_back(p);
          }
          for (auto& sh : shifts[proc]) {
            Planned p{s, nom, Perturbation::Vth, &sh};
            p.spec.params = sh.paramLines;
            char tag[32];
            std::snprintf(tag, sizeof tag, "vth%+.0fmV", sh.target * 1e3);
            p.spec.tag = tag;
            plan.push_back(p);
          }
        }
      }

  std::vector<DeckJob> jobs;
  for (auto& p : plan) jobs.push_back(chainJob(p.spec, netlist.cell(p.spec.arc.cell), *ctx.kit));
  auto results = ctx.engine->runAll(jobs, "compare chains");

  std::vector<ChainOutcome> outcomes;
  for (size_t i = 0; i < plan.size(); ++i) outcomes.push_back({plan[i].spec, chainPoints(plan[i].spec, results[i])});
  // Temperature: an inverter chain at another compare temperature predicted from its twin at tRef.
  for (size_t i = 0, n = plan.size(); i < n; ++i) {
    const auto& s = plan[i].spec;
    if (plan[i].nominal >= 0 || !isInverterChain(s.arc.cell) || std::fabs(s.tempC - tRef) < 1e-9) continue;
    Planned p{s, nominalIndex.at({s.name, s.process, tRef}), Perturbation::Temp};
    p.spec.tag = "temp " + celsius(tRef) + "->" + celsius(s.tempC);
    plan.push_back(p);
    outcomes.push_back({p.spec, outcomes[i].points});
  }

  std::vector<ErrorPoint> points;
  std::ostringstream chainsCsv;
  chainsCsv << "chain,cell,arc,sense,corner,perturbation,vdd,tphl_s,tplh_s,stop_time_s,reason\n";
  int failures = 0;
  std::string firstFailure;
  for (size_t i = 0; i < outcomes.size(); ++i) {
    auto& o = outcomes[i];
    for (auto& p : o.points) {
      chainsCsv << o.spec.name << "," << o.spec.arc.cell << "," << o.spec.arc.relatedPin << "->" << o.spec.arc.pin << ","
                << o.spec.arc.timingSense << "," << Corner{o.spec.process, o.spec.tempC, p.vdd}.name() << "," << o.spec.tag
                << "," << p.vdd << ",";
      if (p.ok) chainsCsv << p.tphl << "," << p.tplh << "," << p.stopTime << ",\n";
      else chainsCsv << ",,,\"" << p.reason << "\"\n";
    }
    try {
      const Subckt& sub = netlist.cell(o.spec.arc.cell);
      auto fall = edgeDevice(devices, sub, true, o.spec.process, o.spec.tempC);
      auto rise = edgeDevice(devices, sub, false, o.spec.process, o.spec.tempC);
      if (plan[i].nominal < 0) {
        auto e = chainErrors(o, fall, rise);
        points.insert(points.end(), e.begin(), e.end());
        continue;
      }
      const auto& nomSpec = plan[plan[i].nominal].spec;
      Perturbation pert;
      pert.kind = plan[i].kind;
      pert.nominal = &outcomes[plan[i].nominal];
      pert.fallNominal = edgeDevice(devices, sub, true, nomSpec.process, nomSpec.tempC);
      pert.riseNominal = edgeDevice(devices, sub, false, nomSpec.process, nomSpec.tempC);
      if (pert.kind == Perturbation::Vth) {
        pert.dVthFall = plan[i].shift->real.at(fall.model);
        pert.dVthRise = plan[i].shift->real.at(rise.model);
        const VthShift& sh = *plan[i].shift;
        fall = shiftedBy(fall, pert.dVthFall, sh.diagUnshifted.at(fall.model), sh.diagShifted.at(fall.model));
        rise = shiftedBy(rise, pert.dVthRise, sh.diagUnshifted.at(rise.model), sh.diagShifted.at(rise.model));
      }
      auto e = chainErrors(o, fall, rise, &pert);
      points.insert(points.end(), e.begin(), e.end());
    } catch (const Error& e) {
      if (failures++ == 0) firstFailure = e.what();
    }
  }

  // The device laws played back in ngspice on the thesis's workload: the inv_1 chain at the
  // reference temperature, nominal (src/wudel/playback/).
  std::vector<ChainOutcome> playbackChains;
  for (size_t i = 0; i < plan.size(); ++i)
    if (plan[i].nominal < 0 && plan[i].spec.tag.empty() && plan[i].spec.arc.cell == inverterChainCells().front())
      playbackChains.push_back(outcomes[i]);
  std::vector<PlaybackPoint> playback;
  std::vector<IvPlaybackPoint> playbackIv;
  std::string playbackFailure;
  try {
    playbackIv = runIvPlayback(playedDevices(playbackChains, devices, netlist), *ctx.engine);
    playback = runPlayback(playbackChains, devices, netlist, *ctx.kit, *ctx.engine);
  } catch (const Error& e) {
    playbackFailure = e.what();  // no playback.csv: verify's playback rows fail for want of it
  }

  std::ostringstream shiftCsv;
  shiftCsv << "process,temp_c,device,target_v,sw_vth0_param,measured_shift_v\n";
  for (auto& [proc, list] : shifts)
    for (auto& s : list)
      for (auto& [model, x] : s.param)
        shiftCsv << proc << "," << tRef << "," << model << "," << s.target << "," << x << "," << s.real.at(model) << "\n";

  std::string dir = ctx.outDir + "/errors";
  makeDirs(dir);
  writeFileAtomic(dir + "/chains.csv", chainsCsv.str());
  writeFileAtomic(dir + "/vth_shifts.csv", shiftCsv.str());
  writeFileAtomic(dir + "/points.csv", pointsCsv(points));
  writeFileAtomic(dir + "/summary.csv", summaryCsv(summarise(points)));
  for (DelayModel m : allDelayModels())
    writeFileAtomic(dir + "/hist_" + delayModelName(m) + ".csv", histogramCsv(points, delayModelName(m)));
  writeFileAtomic(dir + "/thesis.md", kThesisNote);
  if (playbackFailure.empty()) {
    writeFileAtomic(dir + "/playback.csv", playbackCsv(playback));
    writeFileAtomic(dir + "/playback_iv.csv", ivPlaybackCsv(playbackIv));
    for (DelayModel m : playedLaws())
      writeFileAtomic(dir + "/hist_playback_" + delayModelName(m) + ".csv", playbackHistogramCsv(playback, m));
  } else {
    std::filesystem::remove(dir + "/playback.csv");
    std::filesystem::remove(dir + "/playback_iv.csv");
    std::fprintf(stderr, "wudel compare: the law playback failed: %s\n", playbackFailure.c_str());
  }
  if (failures || !playbackFailure.empty()) {
    if (failures) std::fprintf(stderr, "wudel compare: %d chains without device parameters; first: %s\n", failures, firstFailure.c_str());
    return 1;
  }
  return 0;
}

const CommandRegistrar reg(
    {"compare", "five-stage chains per cell/arc over the VDD grid against the delay models",
     "Writes DIR/errors/chains.csv (stage-3 tPHL/tPLH per chain and VDD), DIR/errors/points.csv (every "
     "measured delay against every model's prediction, |rel_error| and |ln(predicted/measured)|), DIR/errors/summary.csv "
     "(count, points without a value, median/mean/worst |error| and median/worst |ln| per model (the square, alpha-power "
     "and subthreshold laws, the thesis's eq. 5.6 as written and with its current's VDD term restored, and the oracle, "
     "the device's own current, calibrated at 1.80 and at 0.30 V), edge and VDD region (the one threshold), nominal and under VDD +-50 mV, Vth +-30/60 mV and at each compare temperature (calibrated there, and predicted from the 25 C twin), with the thesis's PVT expressions as model thesis_pvt), DIR/errors/vth_shifts.csv (the measured Vth shifts), DIR/errors/hist_<model>.csv and "
     "DIR/errors/thesis.md (the thesis's figures, for a different process); the device laws played back in ngspice "
     "on the inv_1 chain (templates/playback/): DIR/errors/playback.csv, DIR/errors/hist_playback_<law>.csv, and its "
     "devices at their sweeps' biases, DIR/errors/playback_iv.csv. "
     "Plot: scripts/plot_hist.py DIR/errors.",
     runCompare, 40});

}  // namespace

}  // namespace wudel
