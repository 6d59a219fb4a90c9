#include "wudel/report/PlaybackSection.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>
#include <tuple>
#include <vector>

#include "wudel/config/Spec.h"
#include "wudel/report/CsvTable.h"

namespace wudel {

namespace {

std::string percent(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%+.3g %%", 100 * v);
  return b;
}

std::string percentOf(const std::string& v) { return v.empty() ? "-" : percent(std::stod(v)); }

std::string magnitude(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3g %%", 100 * v);
  return b;
}

double median(std::vector<double> v) {
  std::sort(v.begin(), v.end());
  size_t n = v.size();
  return n % 2 ? v[n / 2] : 0.5 * (v[n / 2 - 1] + v[n / 2]);
}

}  // namespace

std::string playbackSection(const std::string& o) {
  const std::string played = o + "/errors/playback.csv", judged = o + "/verify/playback.csv";
  if (!std::filesystem::exists(played)) return "(not run: no errors/playback.csv)\n";
  std::ostringstream md;
  md << "Each fitted law written as an ngspice device (templates/playback/: a B source between drain and source, "
        "both polarities) stands in for one network of the inv_1 chain (the nfets for the falling output, the pfets "
        "for the rising one; the other network keeps the kit's transistors), simulated over the compare VDD grid "
        "(templates/chain.sp) and calibrated at the formula's own reference VDD. Error = (played-back prediction - "
        "kit chain) / kit chain, beside the formula's error on the same kit chain delay. The gate (verify/playback.csv): "
        "played-back and formula predictions within a factor of 1 + "
     << spec().playback.delayFactor << ", the same sign where both |errors| reach " << spec().playback.signFloor
     << ", and a value in both or in neither.\n\n";

  CsvTable j = readCsv(judged);
  if (j.rows.empty()) {
    md << "(no verify/playback.csv: wudel verify has not judged the playback)\n";
    return md.str();
  }
  using Key = std::tuple<std::string, std::string, std::string>;
  struct Acc {
    std::vector<double> formula, play;
    double worst = 0;
    int points = 0, failed = 0;
  };
  std::map<Key, Acc> acc;
  std::vector<Key> order;
  for (size_t r = 0; r < j.rows.size(); ++r) {
    Key k{j.at(r, "law"), j.at(r, "edge"), j.at(r, "region")};
    if (!acc.count(k)) order.push_back(k);
    auto& a = acc[k];
    ++a.points;
    a.failed += j.at(r, "pass") != "true";
    if (!j.at(r, "formula_error").empty()) a.formula.push_back(std::fabs(std::stod(j.at(r, "formula_error"))));
    if (!j.at(r, "played_error").empty()) a.play.push_back(std::fabs(std::stod(j.at(r, "played_error"))));
    if (!j.at(r, "factor").empty()) a.worst = std::max(a.worst, std::stod(j.at(r, "factor")));
  }
  md << "Medians over the judged points of each row (where the law is played back, calibration left out).\n\n"
        "| law | edge | region | points | formula median \\|error\\| | played-back median \\|error\\| | worst factor - 1 | "
        "failing points |\n|---|---|---|---|---|---|---|---|\n";
  for (auto& k : order) {
    auto& a = acc[k];
    md << "| " << std::get<0>(k) << " | " << std::get<1>(k) << " | " << std::get<2>(k) << " | " << a.points << " | "
       << (a.formula.empty() ? "-" : magnitude(median(a.formula))) << " | "
       << (a.play.empty() ? "-" : magnitude(median(a.play))) << " | " << magnitude(a.worst) << " | " << a.failed << " |\n";
  }
  md << "\nEvery judged chain point (the calibration points predict themselves and are left out; the devices' "
        "points are in verify/playback.csv):\n\n"
        "| law | edge | region | VDD | formula error | played-back error | factor - 1 | pass |\n"
        "|---|---|---|---|---|---|---|---|\n";
  for (size_t r = 0; r < j.rows.size(); ++r)
    if (j.at(r, "kind") == "chain")
      md << "| " << j.at(r, "law") << " | " << j.at(r, "edge") << " | " << j.at(r, "region") << " | " << j.at(r, "vdd") << " | "
       << percentOf(j.at(r, "formula_error")) << " | " << percentOf(j.at(r, "played_error")) << " | "
       << percentOf(j.at(r, "factor")) << " | " << j.at(r, "pass") << " |\n";
  md << "\nDelays as simulated (kit chain and played-back chain, before calibration): errors/playback.csv.\n";
  return md.str();
}

}  // namespace wudel
