#include "wudel/device/DeviceCsv.h"

#include <cstdio>
#include <sstream>

#include "wudel/util/Csv.h"

namespace wudel {

namespace {
std::string g(double v) { return csvNumber(v); }
std::string quoted(const std::string& s) { return csvField(s); }
std::string head(const DeviceResult& r) {
  const auto& s = r.sweep;
  return s.model + "," + s.process + "," + g(s.tempC) + "," + g(s.wUm) + "," + g(s.lUm) + ",";
}
}  // namespace

std::string deviceParamsCsv(const std::vector<DeviceResult>& results) {
  std::ostringstream o;
  o << "device,process,temp_c,w_um,l_um,i_crit_a,vth_v,vds_low_v,vds_high_v,vth_cc_low_v,vth_cc_high_v,vth_gm_v,"
       "swing_mv_per_dec,m,dibl_v_per_v,vt_v,flagged_points,status,reason\n";
  for (auto& r : results) {
    o << head(r);
    if (r.ok) {
      auto& p = r.params;
      o << g(p.iCrit) << "," << g(p.vth) << "," << g(p.vdsLow) << "," << g(p.vdsHigh) << "," << g(p.vthCcLow) << ","
        << g(p.vthCcHigh) << "," << g(p.vthGm) << "," << g(p.swing * 1e3) << "," << g(p.m) << "," << g(p.dibl) << ","
        << g(p.vt) << ",";
    } else {
      o << ",,,,,,,,,,,";
    }
    o << r.sweep.flaggedPoints << "," << (r.ok ? "ok" : "failed") << "," << quoted(r.reason) << "\n";
  }
  return o.str();
}

std::string deviceFitsCsv(const std::vector<DeviceResult>& results) {
  std::ostringstream o;
  // Region rows (sub, near, super) judge each law on the Vgs = Vds sweep, the bias the delay
  // formulas take; a fit row (fit, fit_vd0) on the fit's own points, with its window, point count
  // and the RMS of the residual it minimised.
  o << "device,process,temp_c,w_um,l_um,model,region,bias,vgs_lo_v,vgs_hi_v,points,median_rel_err,worst_rel_err,"
       "fit_window,fit_residual,fit_residual_rms,params,status,reason\n";
  for (auto& r : results) {
    if (!r.ok) {
      o << head(r) << ",,,,,,,,,,,,failed," << quoted(r.reason) << "\n";
      continue;
    }
    for (auto& m : r.fits.reports) {
      std::string params;
      for (auto& [k, v] : m.params) params += (params.empty() ? "" : ";") + k + "=" + g(v);
      for (auto& e : m.errors) {
        const FitWindow* w = nullptr;
        for (auto& x : m.windows)
          if (x.name == e.region) w = &x;
        o << head(r) << m.model << "," << e.region << ",";
        if (w) o << "fit points,,,";
        else o << "vgs=vds," << g(e.vgsLo) << "," << g(e.vgsHi) << ",";
        o << e.points << ",";
        if (e.points > 0) o << g(e.median) << "," << g(e.worst) << ",";
        else o << ",,";
        if (w) o << quoted(w->window) << "," << w->residual << "," << g(w->rms) << ",";
        else o << ",,,";
        o << params << ",ok,\n";
      }
    }
  }
  return o.str();
}

}  // namespace wudel
