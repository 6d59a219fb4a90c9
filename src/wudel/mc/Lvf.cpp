#include "wudel/mc/Lvf.h"

#include <algorithm>
#include <cstdio>

#include "wudel/config/Spec.h"
#include "wudel/liberty/LibertyText.h"
#include "wudel/util/Error.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Csv.h"

namespace wudel {

namespace {
std::string fmt(double v) { return csvNumber(v); }  // the CSV files' 6 digits
NldmTable emptyTable(const McGrid& g) {
  NldmTable t;
  t.index1 = g.slews;
  t.index2 = g.loads;
  t.values.assign(g.slews.size(), std::vector<TablePoint>(g.loads.size()));
  return t;
}
}  // namespace

double lvfSigmaZ() { return spec().sta.pocvCheckedZ; }

McCellStats analyse(const McCellRun& run, double timeScale, double lvfZ) {
  McCellStats st;
  size_t per = run.grid.points(), nl = run.grid.loads.size();
  for (size_t a = 0; a < run.arcs.size(); ++a) {
    st.summaries.emplace_back(per);
    st.flagged.emplace_back(per);
    st.statistics.emplace_back(per);
    st.intervals.emplace_back(per);
    ArcLvf lvf;
    lvf.arc = run.arcs[a];
    for (auto& q : mcMeasures())
      for (const char* g : {"ocv_sigma_%s/early", "ocv_sigma_%s/late", "ocv_mean_shift_%s", "ocv_std_dev_%s",
                            "ocv_skewness_%s"}) {
        char name[80];
        std::snprintf(name, sizeof name, g, q.c_str());
        lvf.tables[name] = emptyTable(run.grid);
      }
    for (size_t p = 0; p < per; ++p) {
      size_t idx = run.pointIndex(a, p / nl, p % nl);
      for (auto& q : mcMeasures()) {
        int bad = 0;
        auto v = run.values(idx, q, timeScale, &bad);
        st.flagged[a][p][q] = bad;
        auto set = [&](const std::string& g, std::optional<double> val, const std::string& flag) {
          auto& tp = lvf.tables[g].values[p / nl][p % nl];
          tp.value = val;
          tp.flag = flag;
        };
        std::string why;
        if (v.size() < 3) why = "fewer than 3 measured samples";
        // A sample that never settled is the slow tail: dropping it would bias every quantile.
        else if (bad > 0) why = std::to_string(bad) + " of " + std::to_string(run.samples.size()) + " samples flagged";
        std::optional<Summary> s;
        LvfStatistics stats;
        LvfIntervals ci;
        if (v.size() >= 3) try {
          s = summarize(v, lvfZ);
          std::sort(v.begin(), v.end());
          const double nominal = run.nominal.at(idx).values.at(q) / timeScale;
          stats = lvfStatistics(v, nominal, lvfZ);
          ci = lvfBootstrap(v, nominal, lvfZ);
        } catch (const Error& e) {
          if (why.empty()) why = e.what();
        }
        if (s) st.summaries[a][p][q] = *s;
        if (!why.empty()) {
          for (auto& [g, t] : lvf.tables)
            if (g.find(q) != std::string::npos) set(g, std::nullopt, why);
          continue;
        }
        st.statistics[a][p][q] = stats;
        st.intervals[a][p][q] = ci;
        set("ocv_sigma_" + q + "/early", stats.early, "");
        set("ocv_sigma_" + q + "/late", stats.late, "");
        set("ocv_mean_shift_" + q, stats.meanShift, "");
        set("ocv_std_dev_" + q, stats.stdDev, "");
        set("ocv_skewness_" + q, stats.skewness, "");
      }
    }
    st.lvf.push_back(lvf);
  }
  return st;
}

std::string lvfIntervalsCsv(const std::vector<std::pair<const McCellRun*, const McCellStats*>>& runs, double timeScale) {
  (void)timeScale;
  std::string out = "corner,cell,related_pin,pin,quantity,slew_ns,load_pf,samples,statistic,value,ci_lo,ci_hi\n";
  for (auto& [r, st] : runs) {
    size_t nl = r->grid.loads.size();
    for (size_t a = 0; a < r->arcs.size(); ++a)
      for (size_t p = 0; p < r->grid.points(); ++p)
        for (auto& [q, v] : st->statistics[a][p]) {
          const auto& ci = st->intervals[a][p].at(q);
          int bad = 0;
          size_t n = r->values(r->pointIndex(a, p / nl, p % nl), q, 1.0, &bad).size();
          const std::pair<const char*, double> rows[] = {{"ocv_sigma_early", v.early}, {"ocv_sigma_late", v.late},
                                                         {"ocv_std_dev", v.stdDev}, {"ocv_mean_shift", v.meanShift},
                                                         {"ocv_skewness", v.skewness}};
          const double lo[] = {ci.lo.early, ci.lo.late, ci.lo.stdDev, ci.lo.meanShift, ci.lo.skewness};
          const double hi[] = {ci.hi.early, ci.hi.late, ci.hi.stdDev, ci.hi.meanShift, ci.hi.skewness};
          for (int k = 0; k < 5; ++k)
            out += r->corner.name() + "," + r->cell + "," + r->arcs[a].relatedPin + "," + r->arcs[a].pin + "," + q + "," +
                   fmt(r->grid.slews[p / nl]) + "," + fmt(r->grid.loads[p % nl]) + "," + std::to_string(n) + "," +
                   rows[k].first + "," + fmt(rows[k].second) + "," + fmt(lo[k]) + "," + fmt(hi[k]) + "\n";
        }
  }
  return out;
}

std::string outliersCsv(const std::vector<const McCellRun*>& runs, double timeScale) {
  std::string out = "corner,cell,related_pin,pin,slew_ns,load_pf,seed,quantity,value_ns,median_ns,scale_ns,tighter_ns,verdict\n";
  for (auto* r : runs) {
    size_t nl = r->grid.loads.size(), per = r->grid.points();
    for (auto& o : r->outliers) {
      const Arc& a = r->arcs[o.point / per];
      size_t p = o.point % per;
      out += r->corner.name() + "," + r->cell + "," + a.relatedPin + "," + a.pin + "," + fmt(r->grid.slews[p / nl]) + "," +
             fmt(r->grid.loads[p % nl]) + "," + std::to_string(o.seed) + "," + o.quantity + "," + fmt(o.value / timeScale) +
             "," + fmt(o.median / timeScale) + "," + fmt(o.scale / timeScale) + "," + (o.tighter ? fmt(*o.tighter / timeScale) : "") + ",\"" + o.verdict + "\"\n";
    }
  }
  return out;
}

std::string nominalCsv(const std::vector<const McCellRun*>& runs, double timeScale) {
  // Full digits: verify holds the NLDM deck's window's values to the written tables within 0.5 %.
  std::string out = "corner,cell,related_pin,pin,timing_sense,when,slew_ns,load_pf,quantity,nldm_window_ns,samples_window_ns\n";
  for (auto* r : runs) {
    size_t nl = r->grid.loads.size();
    for (size_t a = 0; a < r->arcs.size(); ++a)
      for (size_t p = 0; p < r->grid.points(); ++p) {
        size_t idx = r->pointIndex(a, p / nl, p % nl);
        for (auto& q : mcMeasures())
          out += r->corner.name() + "," + r->cell + "," + r->arcs[a].relatedPin + "," + r->arcs[a].pin + "," +
                 r->arcs[a].timingSense + ",\"" + r->arcs[a].when + "\"," + deckNumber(r->grid.slews[p / nl]) + "," +
                 deckNumber(r->grid.loads[p % nl]) + "," + q + "," + deckNumber(r->nldmNominal.at(idx).values.at(q) / timeScale) +
                 "," + deckNumber(r->nominal.at(idx).values.at(q) / timeScale) + "\n";
      }
  }
  return out;
}

std::string lvfLibertyGroups(const ArcLvf& lvf, const std::string& templateName, const std::string& indent) {
  std::string out;
  for (auto& [key, t] : lvf.tables) {
    if (!t.complete()) {
      std::string why = "a point has no measured value";
      for (size_t i = 0; i < t.values.size(); ++i)
        for (size_t j = 0; j < t.values[i].size(); ++j)
          if (!t.values[i][j].value && why.find(':') == std::string::npos)
            why = "slew " + fmt(t.index1[i]) + " load " + fmt(t.index2[j]) + ": " +
                  (t.values[i][j].flag.empty() ? "no value" : t.values[i][j].flag);
      out += indent + "/* " + libCommentSafe(key + " left out: " + why) + " */\n";
      continue;
    }
    auto slash = key.find('/');
    std::string group = key.substr(0, slash);
    out += indent + group + " (" + templateName + ") {\n";
    if (slash != std::string::npos) out += indent + "  sigma_type : " + key.substr(slash + 1) + ";\n";
    auto list = [](const std::vector<double>& v) {
      std::string s;
      for (double x : v) s += (s.empty() ? "" : ", ") + fmt(x);
      return s;
    };
    out += indent + "  index_1 (\"" + list(t.index1) + "\");\n";
    out += indent + "  index_2 (\"" + list(t.index2) + "\");\n";
    out += indent + "  values (";
    for (size_t i = 0; i < t.values.size(); ++i) {
      std::vector<double> row;
      for (auto& p : t.values[i]) row.push_back(*p.value);
      out += (i ? ", \\\n" + indent + "          " : "") + std::string("\"") + list(row) + "\"";
    }
    out += ");\n" + indent + "}\n";
  }
  return out;
}

}  // namespace wudel
