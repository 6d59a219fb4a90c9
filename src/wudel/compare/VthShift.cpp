#include "wudel/compare/VthShift.h"

#include <cmath>
#include <cstdio>

#include "wudel/device/IvExtraction.h"
#include "wudel/device/IvSweep.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {
constexpr double kProbe = 0.01;

std::string paramLine(const std::string& model, double x) {
  char b[160];
  std::snprintf(b, sizeof b, ".param sw_vth0_%s = %.6g\n", model.c_str(), x);
  return b;
}

IvSweepPlan plan(const ShiftedDevice& d) {
  IvSweepPlan p;
  p.model = d.model;
  p.geometries = {{d.wUm, d.lUm}};
  p.vdsList = {0.05, 1.8};  // the two biases Vth and DIBL are read from
  p.vgsList = {0.9, 1.8};  // the deck indexes a list: two entries at least
  return p;
}

DeckJob job(const Kit& kit, const ShiftedDevice& d, const std::string& process, double tempC, double x) {
  auto j = ivSweepJob(plan(d), kit.combinedLib(), process, tempC);
  j.vars["DEVICES"] = paramLine(d.model, x) + j.vars["DEVICES"];
  j.label += " sw_vth0=" + std::to_string(x);
  return j;
}

DeviceSweep sweepOf(const ShiftedDevice& d, const std::string& process, double tempC, const DeckResult& r) {
  return ivSweepResult(plan(d), process, tempC, r).at(0);
}
double vthOf(const ShiftedDevice& d, const std::string& process, double tempC, const DeckResult& r) {
  return extractDeviceParams(sweepOf(d, process, tempC, r)).vth;
}
}  // namespace

std::vector<VthShift> measureVthShifts(const Kit& kit, Engine& engine, const std::vector<ShiftedDevice>& devices,
                                       const std::string& process, double tempC, const std::vector<double>& targets) {
  std::vector<DeckJob> probes;
  for (auto& d : devices) {
    probes.push_back(job(kit, d, process, tempC, 0));
    probes.push_back(job(kit, d, process, tempC, kProbe));
  }
  auto pr = engine.runAll(probes, "vth probe");
  std::vector<double> vth0, perUnit;
  for (size_t k = 0; k < devices.size(); ++k) {
    double v0 = vthOf(devices[k], process, tempC, pr[2 * k]);
    double v1 = vthOf(devices[k], process, tempC, pr[2 * k + 1]);
    if (std::fabs(v1 - v0) < 1e-5) throw Error("compare: sw_vth0 of " + devices[k].model + " does not move its Vth");
    vth0.push_back(v0);
    perUnit.push_back((v1 - v0) / kProbe);
  }
  std::vector<VthShift> out;
  std::vector<DeckJob> jobs;
  for (double t : targets) {
    VthShift s;
    s.target = t;
    for (size_t k = 0; k < devices.size(); ++k) {
      double x = t / perUnit[k];
      s.param[devices[k].model] = x;
      s.paramLines += paramLine(devices[k].model, x);
      jobs.push_back(job(kit, devices[k], process, tempC, x));
    }
    out.push_back(s);
  }
  auto res = engine.runAll(jobs, "vth shift");
  for (size_t i = 0; i < out.size(); ++i)
    for (size_t k = 0; k < devices.size(); ++k) {
      const auto& m = devices[k].model;
      out[i].real[m] = vthOf(devices[k], process, tempC, res[i * devices.size() + k]) - vth0[k];
      out[i].diagUnshifted[m] = sweepOf(devices[k], process, tempC, pr[2 * k]).idDiag;
      out[i].diagShifted[m] = sweepOf(devices[k], process, tempC, res[i * devices.size() + k]).idDiag;
    }
  return out;
}

}  // namespace wudel
