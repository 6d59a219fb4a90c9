#include "wudel/mc/Lvf.h"

#include <cstdio>

#include "wudel/liberty/LibertyText.h"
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

McCellStats analyse(const McCellRun& run, double timeScale) {
  McCellStats st;
  size_t per = run.grid.points(), nl = run.grid.loads.size();
  for (size_t a = 0; a < run.arcs.size(); ++a) {
    st.summaries.emplace_back(per);
    st.flagged.emplace_back(per);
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
        if (!why.empty()) {
          for (auto& [g, t] : lvf.tables)
            if (g.find(q) != std::string::npos) set(g, std::nullopt, why);
          if (v.size() >= 3) st.summaries[a][p][q] = summarize(v);
          continue;
        }
        Summary s = summarize(v);
        st.summaries[a][p][q] = s;
        bool transition = q.find("transition") != std::string::npos;
        double nominal = run.nominal.at(idx).values.at(q) * (transition ? run.slewDerate : 1.0) / timeScale;
        set("ocv_sigma_" + q + "/early", s.lvf.early, "");
        set("ocv_sigma_" + q + "/late", s.lvf.late, "");
        set("ocv_mean_shift_" + q, s.m.mean - nominal, "");
        set("ocv_std_dev_" + q, s.m.stdDev, "");
        set("ocv_skewness_" + q, s.m.skewness, "");
      }
    }
    st.lvf.push_back(lvf);
  }
  return st;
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
