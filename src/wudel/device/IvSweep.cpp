#include "wudel/device/IvSweep.h"

#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "wudel/kit/CellNetlist.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {
std::string num(double v) { return deckNumber(v); }
std::string list(const std::vector<double>& v) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : " ") + num(x);
  return s;
}
}  // namespace

int IvSweepPlan::pointsPerSweep() const { return static_cast<int>(std::lround(vmax / vstep)) + 1; }

std::vector<IvSweepPlan> devicePlans(const CellNetlist& netlist, const std::vector<std::string>& cells) {
  std::set<std::pair<double, double>> nGeo, pGeo;
  for (auto& c : cells)
    for (auto& t : netlist.cell(c).transistors) {
      // Rounded to the nm so that 0.65 and 0.6500000001 are one geometry.
      auto g = std::make_pair(std::round(t.wUm * 1000) / 1000, std::round(t.lUm * 1000) / 1000);
      if (t.model == "sky130_fd_pr__nfet_01v8") nGeo.insert(g);
      else if (t.model.find("pfet_01v8") != std::string::npos) pGeo.insert(g);
      else throw Error("device: cell " + c + " uses " + t.model + ", which the device sweeps do not cover");
    }
  if (nGeo.empty() || pGeo.empty()) throw Error("device: the cells contain no nfet or no pfet to sweep");
  std::vector<IvSweepPlan> plans(3);
  plans[0].model = "sky130_fd_pr__nfet_01v8";
  plans[1].model = "sky130_fd_pr__pfet_01v8";
  plans[2].model = "sky130_fd_pr__pfet_01v8_hvt";
  plans[0].geometries.assign(nGeo.begin(), nGeo.end());
  plans[1].geometries.assign(pGeo.begin(), pGeo.end());
  plans[2].geometries.assign(pGeo.begin(), pGeo.end());
  return plans;
}

DeckJob ivSweepJob(const IvSweepPlan& plan, const std::string& combinedLib, const std::string& process,
                   double tempC) {
  std::ostringstream dev, rep;
  for (size_t k = 0; k < plan.geometries.size(); ++k) {
    dev << "VM" << k << " d d" << k << " 0\n"
        << "XM" << k << " d" << k << " g 0 0 " << plan.model << " w=" << num(plan.geometries[k].first)
        << " l=" << num(plan.geometries[k].second) << (k + 1 < plan.geometries.size() ? "\n" : "");
    rep << "    let val = pol*vm" << k << "#branch[i]\n"
        << "    echo \"@@ $&p w" << k << " $&val\"" << (k + 1 < plan.geometries.size() ? "\n" : "");
  }
  DeckJob job;
  job.label = plan.model + " " + process + " " + num(tempC) + "C";
  job.deck = DeckTemplate::load("iv_sweep.sp");
  job.vars = {{"COMBINED_LIB", combinedLib},
              {"PROCESS", process},
              {"TEMP", num(tempC)},
              {"DEVICES", dev.str()},
              {"REPORT", rep.str()},
              {"POLARITY", plan.isPfet() ? "-1" : "1"},
              {"VMAX", num(plan.vmax)},
              {"VSTEP", num(plan.vstep)},
              {"NP", std::to_string(plan.pointsPerSweep())},
              {"VDS_LIST", list(plan.vdsList)},
              {"VGS_LIST", list(plan.vgsList)}};
  job.points = plan.pointsPerSweep() * plan.sweeps();
  for (size_t k = 0; k < plan.geometries.size(); ++k) job.measures.push_back("w" + std::to_string(k));
  return job;
}

std::vector<DeviceSweep> ivSweepResult(const IvSweepPlan& plan, const std::string& process, double tempC,
                                       const DeckResult& result) {
  const int np = plan.pointsPerSweep();
  const size_t nSweeps = plan.sweeps();
  if (result.points.size() != nSweeps * static_cast<size_t>(np))
    throw Error("device: " + plan.model + " deck returned " + std::to_string(result.points.size()) + " points, expected " +
                std::to_string(nSweeps * np));
  std::vector<DeviceSweep> out;
  for (size_t k = 0; k < plan.geometries.size(); ++k) {
    DeviceSweep s;
    s.model = plan.model;
    s.process = process;
    s.tempC = tempC;
    s.wUm = plan.geometries[k].first;
    s.lUm = plan.geometries[k].second;
    std::string name = "w" + std::to_string(k);
    for (size_t j = 0; j < nSweeps; ++j) {
      const size_t nv = plan.vdsList.size(), ng = plan.vgsList.size();
      IvCurve c;
      c.fixedV = j < nv ? plan.vdsList[j] : j < nv + ng ? plan.vgsList[j - nv] : 0;
      for (int i = 0; i < np; ++i) {
        const auto& p = result.points[j * np + i];
        if (!p.ok) {
          if (s.flaggedPoints++ == 0) s.flagReason = p.reason;
          continue;
        }
        c.x.push_back(i * plan.vstep);
        c.id.push_back(p.values.at(name));
      }
      if (j < nv) s.idVgs.push_back(std::move(c));
      else if (j < nv + ng) s.idVds.push_back(std::move(c));
      else s.idDiag = std::move(c);
    }
    out.push_back(std::move(s));
  }
  return out;
}

}  // namespace wudel
