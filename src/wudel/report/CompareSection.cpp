#include "wudel/report/CompareSection.h"

#include <cstdio>
#include <filesystem>
#include <algorithm>
#include <map>
#include <set>
#include <sstream>
#include <vector>

#include "wudel/report/CsvTable.h"

namespace wudel {

namespace {

const std::vector<std::string> kModels = {"oracle", "oracle_sub", "shockley", "alpha_power", "subthreshold", "subthreshold_thesis",
                                          "thesis_restored"};

// The figures of the thesis (Subthreshold Circuit Design and Optimization), on the thesis's
// process: quoted beside ours, never pass marks. Its eq. 5.6 is our subthreshold_thesis.
std::string thesisNominal(const std::string& model, const std::string& edge, const std::string& region) {
  if (model == "alpha_power" && region == "sub") return edge == "fall" ? "21 % avg" : "404 % avg";
  if (model == "alpha_power" && region == "super") return "< 5 % avg (sec. 5.8)";
  if (model == "subthreshold_thesis" && region == "sub") return edge == "fall" ? "15 % avg, 32 % max" : "15 % avg, 19 % max";
  if (model == "subthreshold_thesis" && region == "super" && edge == "rise") return "77 % max";
  return "";
}

std::string thesisPvt(const std::string& tag) {
  if (tag.rfind("vdd", 0) == 0) return "max 26 % (+-50 mV)";
  if (tag.rfind("vth", 0) == 0) return "fig. 5.14 (no figure quoted)";
  if (tag.find("->") != std::string::npos) return "max 3 % (5..25 C)";
  return "";
}

std::string percent(const std::string& v) {
  if (v.empty()) return "";
  char b[32];
  std::snprintf(b, sizeof b, "%.3g %%", 100 * std::stod(v));
  return b;
}

std::string factor(const std::string& v) {
  if (v.empty()) return "";
  char b[32];
  std::snprintf(b, sizeof b, "%.3g", std::stod(v));
  return b;
}

struct Row {
  std::string count, calibration, undefined, median, mean, worst, worstFactor, medianLog;
};

// Where each model was calibrated, from errors/points.csv's nominal calibration points:
// "model: 1.80 V (super) ..." per distinct VDD and region.
std::string calibrationLine(const std::string& o) {
  const std::string path = o + "/errors/points.csv";
  if (!std::filesystem::exists(path)) return "";
  CsvTable t = readCsv(path);
  std::map<std::string, std::set<std::string>> at;
  for (size_t r = 0; r < t.rows.size(); ++r)
    if (t.at(r, "perturbation").empty() && t.at(r, "calibration") == "true")
      at[t.at(r, "model")].insert(t.at(r, "vdd") + " V (" + t.at(r, "edge") + ", " + t.at(r, "region") + ")");
  std::string s;
  for (auto& m : kModels) {
    auto it = at.find(m);
    if (it == at.end()) continue;
    s += "- " + m + ":";
    for (auto& v : it->second) s += " " + v;
    s += "\n";
  }
  return s;
}

}  // namespace

std::string compareSection(const std::string& o) {
  const std::string path = o + "/errors/summary.csv";
  if (!std::filesystem::exists(path)) return "(not run: no errors/summary.csv)\n";
  CsvTable t = readCsv(path);
  // (perturbation, model, edge, region) -> row
  std::map<std::vector<std::string>, Row> rows;
  std::vector<std::string> tags;  // in file order
  std::set<std::string> models;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    std::string tag = t.at(r, "perturbation");
    if (!tag.empty() && std::find(tags.begin(), tags.end(), tag) == tags.end()) tags.push_back(tag);
    models.insert(t.at(r, "model"));
    rows[{tag, t.at(r, "model"), t.at(r, "edge"), t.at(r, "region")}] =
        Row{t.at(r, "count"), t.at(r, "calibration"), t.at(r, "undefined"), t.at(r, "median_abs_rel_error"),
            t.at(r, "mean_abs_rel_error"), t.at(r, "worst_abs_rel_error"), t.at(r, "worst_factor"),
            t.at(r, "median_abs_log_error")};
  }

  std::ostringstream md;
  md << "Nominal (no perturbation, reference temperature): |relative error| of predicted points only; "
        "`calib.` counts the points each model was calibrated on (they predict themselves and are left out), "
        "`undef.` the points where the model has no value (VDD at or below its Vth), left out of every statistic. "
        "`median |ln|` is the median of |ln(predicted/measured)|, which weighs x2 and /2 alike (0.69). "
        "`worst factor` is max(predicted/measured, measured/predicted): |error| cannot exceed 100 % for a "
        "prediction far below the measurement, the factor can. Regions: VDD against the constant-current Vth "
        "(100 nA x W/L) of the edge's device on its Vgs = Vds sweep (device/params.csv vth_v): sub below it, near "
        "up to 0.2 V above it, super above that. `oracle` is no law: delay ~ C V / Id(V, V) with the device's own "
        "simulated current, the floor any law of the current can reach, calibrated where the square and alpha-power "
        "laws are (`oracle_sub`: where the subthreshold laws are). `subthreshold_thesis` is the thesis's "
        "eq. 5.6 as written; `thesis_restored` is its eq. 5.4 with the current's own dependence on VDD kept (our "
        "restoration, not the thesis's). The thesis column quotes the thesis's own figures (Subthreshold Circuit "
        "Design and Optimization, sections 5.6 and 5.8, on the thesis's process): never pass marks.\n\n";
  md << "Each model is calibrated once per chain and edge, at the grid VDD nearest its reference, inside the region "
        "it claims (a reference outside it calibrates nothing), and predicts every other VDD:\n\n"
     << calibrationLine(o) << "\n";
  md << "| model | edge | region | count | calib. | undef. | median | median \\|ln\\| | mean | worst | worst factor | thesis |\n"
        "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (auto& m : kModels)
    for (const char* edge : {"fall", "rise"})
      for (const char* region : {"super", "near", "sub"}) {
        auto it = rows.find({"", m, edge, region});
        if (it == rows.end()) continue;
        const Row& x = it->second;
        md << "| " << m << " | " << edge << " | " << region << " | " << x.count << " | " << x.calibration << " | "
           << x.undefined << " | " << percent(x.median) << " | " << factor(x.medianLog) << " | " << percent(x.mean) << " | "
           << percent(x.worst) << " | "
           << factor(x.worstFactor) << " | " << thesisNominal(m, edge, region) << " |\n";
      }

  std::vector<std::string> pvtModels = kModels;
  pvtModels.push_back("thesis_pvt");
  md << "\nPVT (thesis section 5.7): median |relative error| fall / rise, per perturbation and region; "
        "`vdd`/`vth` perturb the inverter chains at the reference temperature and predict from the unperturbed "
        "twin, `temp A->B` predicts the chain at B from its twin at A, `temp B` calibrates each model at B "
        "itself. thesis_pvt is the thesis's analytic PVT expression. `-`: no predicted point.\n\n";
  md << "| perturbation | region |";
  for (auto& m : pvtModels) md << " " << m << " |";
  md << " thesis |\n|---|---|";
  for (size_t i = 0; i <= pvtModels.size(); ++i) md << "---|";
  md << "\n";
  auto cell = [&](const std::string& tag, const std::string& m, const char* edge, const char* region) {
    auto it = rows.find({tag, m, edge, region});
    if (it == rows.end() || it->second.median.empty()) return std::string("-");
    return percent(it->second.median);
  };
  for (auto& tag : tags)
    for (const char* region : {"sub", "super"}) {
      md << "| " << tag << " | " << region << " |";
      for (auto& m : pvtModels) md << " " << cell(tag, m, "fall", region) << " / " << cell(tag, m, "rise", region) << " |";
      md << " " << (std::string(region) == "sub" ? thesisPvt(tag) : "") << " |\n";
    }
  md << "\nEvery point: errors/points.csv; every (perturbation, model, edge, region) row: errors/summary.csv.\n";
  return md.str();
}

}  // namespace wudel
