#include "wudel/mc/McReport.h"
#include "wudel/util/Csv.h"

#include <cstdio>
#include <sstream>

namespace wudel {

namespace {
std::string g(double v) { return csvNumber(v); }  // the CSV files' 6 digits
std::string opt(const std::optional<double>& v) { return v ? g(*v) : ""; }
std::string pct(double p) {
  char b[20];
  std::snprintf(b, sizeof b, "%g", p * 100);
  return b;
}
}  // namespace

std::string quantilesCsv(const std::vector<McCsvBlock>& blocks) {
  std::ostringstream s;
  s << "cell,corner,process,temp_c,vdd,related_pin,pin,timing_sense,quantity,slew_ns,load_pf,samples,flagged,"
       "mean_ns,sigma_ns,sigma_ci_lo,sigma_ci_hi,skewness";
  for (double p : reportedQuantileLevels()) s << ",q" << pct(p) << ",q" << pct(p) << "_ci_lo,q" << pct(p) << "_ci_hi";
  s << ",lvf_sigma_early_ns,lvf_sigma_late_ns,nominal_ns\n";
  for (auto& b : blocks) {
    const auto& r = b.run;
    size_t nl = r.grid.loads.size();
    for (size_t a = 0; a < r.arcs.size(); ++a)
      for (size_t p = 0; p < r.grid.points(); ++p)
        for (auto& [q, sum] : b.stats.summaries[a][p]) {
          const Arc& arc = r.arcs[a];
          size_t idx = r.pointIndex(a, p / nl, p % nl);
          double nominal = r.nominal[idx].values.at(q) * 1e9;
          s << r.cell << "," << r.corner.name() << "," << r.corner.process << "," << g(r.corner.tempC) << ","
            << g(r.corner.vdd) << "," << arc.relatedPin << "," << arc.pin << "," << arc.timingSense << "," << q << ","
            << g(r.grid.slews[p / nl]) << "," << g(r.grid.loads[p % nl]) << "," << sum.n << ","
            << b.stats.flagged[a][p].at(q) << "," << g(sum.m.mean) << "," << g(sum.m.stdDev) << ","
            << opt(sum.stdDevCi.lo) << "," << opt(sum.stdDevCi.hi) << "," << g(sum.m.skewness);
          for (size_t i = 0; i < sum.quantiles.size(); ++i)
            s << "," << g(sum.quantiles[i]) << "," << opt(sum.quantileCi[i].lo) << "," << opt(sum.quantileCi[i].hi);
          s << "," << g(sum.lvf.early) << "," << g(sum.lvf.late) << "," << g(nominal) << "\n";
        }
  }
  return s.str();
}

std::string samplesCsv(const McCellRun& r, double timeScale) {
  std::ostringstream s;
  s << "corner,cell,related_pin,pin,slew_ns,load_pf,seed,quantity,value_ns\n";
  size_t nl = r.grid.loads.size();
  for (size_t a = 0; a < r.arcs.size(); ++a)
    for (size_t p = 0; p < r.grid.points(); ++p) {
      size_t idx = r.pointIndex(a, p / nl, p % nl);
      for (size_t k = 0; k < r.samples.size(); ++k) {
        const auto& pt = r.samples[k][idx];
        for (auto& [q, v] : pt.values) {
          s << r.corner.name() << "," << r.cell << "," << r.arcs[a].relatedPin << "," << r.arcs[a].pin << ","
            << g(r.grid.slews[p / nl]) << "," << g(r.grid.loads[p % nl]) << "," << r.seeds[k] << "," << q << ","
            << g(v / timeScale) << "\n";
        }
      }
    }
  return s.str();
}

}  // namespace wudel
