#include "wudel/compare/ErrorTables.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <sstream>
#include <tuple>

#include "wudel/util/Csv.h"

namespace wudel {

namespace {
std::string g(double v) { return csvNumber(v); }
std::string quoted(const std::string& s) { return csvField(s); }
std::vector<double> binEdges() {
  std::vector<double> e;
  for (int i = -10; i <= 10; ++i) e.push_back(i / 10.0);
  e.push_back(2);
  e.push_back(10);
  e.push_back(std::numeric_limits<double>::infinity());
  return e;
}
}  // namespace

std::string vddRegion(double vdd, double vth) { return biasRegion(vdd, vth); }

std::optional<double> ErrorPoint::relError() const {
  if (!predicted || !(measured > 0)) return std::nullopt;
  return (*predicted - measured) / measured;
}

std::optional<double> ErrorPoint::logError() const {
  if (!predicted || !(*predicted > 0) || !(measured > 0)) return std::nullopt;
  return std::fabs(std::log(*predicted / measured));
}

std::vector<ErrorSummary> summarise(const std::vector<ErrorPoint>& points) {
  using Key = std::tuple<std::string, std::string, std::string, std::string>;
  struct Acc {
    std::vector<double> errs, logs;
    double worstFactor = 0;
    int calibration = 0, undefined = 0;
  };
  std::map<Key, Acc> acc;
  for (auto& p : points) {
    for (const char* r : {"sub", "near", "super", "all"}) acc[Key{p.tag, p.model, p.edge, r}];
    for (const std::string& region : {p.region, std::string("all")}) {
      auto& a = acc[Key{p.tag, p.model, p.edge, region}];
      auto e = p.relError();
      auto l = p.logError();
      if (p.calibration) ++a.calibration;
      else if (!e || !l) ++a.undefined;
      else {
        a.errs.push_back(std::fabs(*e));
        a.logs.push_back(*l);
        double f = *p.predicted / p.measured;
        a.worstFactor = std::max(a.worstFactor, std::max(f, 1 / f));
      }
    }
  }
  std::vector<ErrorSummary> out;
  for (auto& [k, a] : acc) {
    ErrorSummary s;
    std::tie(s.tag, s.model, s.edge, s.region) = k;
    auto v = a.errs;
    s.count = static_cast<int>(v.size());
    s.calibration = a.calibration;
    s.undefined = a.undefined;
    s.worstFactor = a.worstFactor;
    if (!v.empty()) {
      std::sort(v.begin(), v.end());
      size_t n = v.size();
      s.median = n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
      double sum = 0;
      for (double x : v) sum += x;
      s.mean = sum / n;
      s.worst = v.back();
      auto l = a.logs;
      std::sort(l.begin(), l.end());
      s.medianLog = n % 2 ? l[n / 2] : 0.5 * (l[n / 2 - 1] + l[n / 2]);
      s.worstLog = l.back();
    }
    out.push_back(s);
  }
  return out;
}

std::optional<ErrorSummary> findSummary(const std::vector<ErrorSummary>& s, const std::string& model,
                                        const std::string& edge, const std::string& region, const std::string& tag) {
  for (auto& x : s)
    if (x.model == model && x.edge == edge && x.region == region && x.tag == tag) return x;
  return std::nullopt;
}

std::string pointsCsv(const std::vector<ErrorPoint>& points) {
  std::ostringstream o;
  o << "chain,cell,arc,corner,perturbation,vdd,edge,region,measured_s,model,reference_vdd,calibration,predicted_s,rel_error,"
       "abs_log_error,reason\n";
  for (auto& p : points) {
    o << p.chain << "," << p.cell << "," << p.arc << "," << p.corner << "," << p.tag << "," << g(p.vdd) << "," << p.edge
      << "," << p.region << "," << g(p.measured) << "," << p.model << "," << g(p.referenceVdd) << ","
      << (p.calibration ? "true" : "false") << ",";
    auto e = p.relError();
    auto l = p.logError();
    o << (p.predicted ? g(*p.predicted) : "") << "," << (e ? g(*e) : "") << "," << (l ? g(*l) : "") << "," << quoted(p.reason)
      << "\n";
  }
  return o.str();
}

std::string summaryCsv(const std::vector<ErrorSummary>& summary) {
  std::ostringstream o;
  // count: the predicted points the statistics are of; undefined: points where the model has no
  // value (left out of every statistic); calibration: the points a model was calibrated on.
  o << "perturbation,model,edge,region,count,calibration,undefined,median_abs_rel_error,mean_abs_rel_error,"
       "worst_abs_rel_error,worst_factor,median_abs_log_error,worst_abs_log_error\n";
  for (auto& s : summary) {
    o << s.tag << "," << s.model << "," << s.edge << "," << s.region << "," << s.count << "," << s.calibration << ","
      << s.undefined << ",";
    if (s.count)
      o << g(s.median) << "," << g(s.mean) << "," << g(s.worst) << "," << g(s.worstFactor) << "," << g(s.medianLog) << ","
        << g(s.worstLog) << "\n";
    else o << ",,,,,\n";
  }
  return o.str();
}

std::string histogramCsv(const std::vector<ErrorPoint>& points, const std::string& model) {
  auto edges = binEdges();
  using Key = std::tuple<std::string, std::string>;
  std::map<Key, std::vector<int>> counts;
  for (auto& p : points) {
    if (p.model != model || !p.tag.empty() || p.calibration) continue;
    auto e = p.relError();
    if (!e) continue;
    auto& c = counts[Key{p.edge, p.region}];
    c.resize(edges.size() - 1);
    for (size_t b = 0; b + 1 < edges.size(); ++b)
      if (*e >= edges[b] && *e < edges[b + 1]) { ++c[b]; break; }
  }
  std::ostringstream o;
  o << "model,edge,region,rel_error_lo,rel_error_hi,count\n";
  for (auto& [k, c] : counts)
    for (size_t b = 0; b < c.size(); ++b)
      o << model << "," << std::get<0>(k) << "," << std::get<1>(k) << "," << g(edges[b]) << "," << g(edges[b + 1]) << ","
        << c[b] << "\n";
  return o.str();
}

}  // namespace wudel
