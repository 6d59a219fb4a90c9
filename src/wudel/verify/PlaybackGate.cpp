#include "wudel/verify/PlaybackGate.h"

#include <algorithm>
#include <cmath>
#include <initializer_list>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "wudel/config/Spec.h"
#include "wudel/playback/DeviceLaw.h"
#include "wudel/report/CsvTable.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"
#include "wudel/verify/GateRows.h"

namespace wudel {

PlaybackJudgement judgePlayback(std::optional<double> formulaError, std::optional<double> playedError) {
  return judgePlayback(formulaError, playedError, spec().playback.delayFactor, spec().playback.signFloor);
}

PlaybackJudgement judgePlayback(std::optional<double> fe, std::optional<double> pe, double delayFactor, double signFloor) {
  PlaybackJudgement j;
  j.formulaError = fe;
  j.playedError = pe;
  if (fe.has_value() != pe.has_value()) {
    j.valueMissing = true;
    j.why = fe ? "the formula predicts, the played-back chain has no delay" : "the played-back chain has a delay, the formula none";
    return j;
  }
  if (!fe) {
    j.pass = true;
    j.why = "neither has a value";
    return j;
  }
  const double p = 1 + *pe, f = 1 + *fe;
  if (!(p > 0) || !(f > 0) || !std::isfinite(p) || !std::isfinite(f)) {
    j.valueMissing = true;
    j.why = "a predicted delay that is not positive";
    return j;
  }
  j.factor = std::max(p / f, f / p) - 1;
  j.signDiffers = std::fabs(*fe) >= signFloor && std::fabs(*pe) >= signFloor && (*fe > 0) != (*pe > 0);
  bool within = *j.factor <= delayFactor;
  j.pass = within && !j.signDiffers;
  if (j.signDiffers) j.why = "the errors differ in sign";
  if (!within) j.why += std::string(j.why.empty() ? "" : "; ") + "the predictions differ by more than the bound";
  return j;
}

std::vector<SummaryRow> playbackRows(const std::vector<PlaybackJudgement>& judged) {
  using Key = std::tuple<std::string, std::string, std::string>;
  struct Acc {
    std::optional<double> worst;
    int sign = 0, missing = 0;
    bool device = false;
  };
  std::map<Key, Acc> acc;
  std::vector<Key> order;
  for (auto& j : judged) {
    Key k{j.law, j.edge, j.region};
    if (!acc.count(k)) order.push_back(k);
    auto& a = acc[k];
    a.device = j.device;
    if (j.factor) a.worst = std::max(a.worst.value_or(0), *j.factor);
    a.sign += j.signDiffers;
    a.missing += j.valueMissing;
  }
  std::vector<SummaryRow> rows;
  for (auto& k : order) {
    auto& a = acc[k];
    const std::string base = "playback_" + std::get<0>(k) + "_" + std::get<1>(k) + "_" + std::get<2>(k);
    if (a.worst && !std::isfinite(*a.worst))
      rows.push_back(countRow(base + "_factor_not_finite", 1));  // a factor past any double: no figure to write
    else if (a.worst)
      rows.push_back(a.device ? judgedRow(base + "_worst_current_factor", *a.worst, spec().playback.currentFactor)
                              : judgedRow(base + "_worst_delay_factor", *a.worst, spec().playback.delayFactor));
    rows.push_back(countRow(base + "_sign_disagreements", a.sign));
    rows.push_back(countRow(base + "_points_without_value", a.missing));
  }
  return rows;
}

namespace {

std::optional<double> optionalNumber(const std::string& text, const std::string& what) {
  if (text.empty()) return std::nullopt;
  char* end = nullptr;
  double v = std::strtod(text.c_str(), &end);
  if (end != text.c_str() + text.size() || !std::isfinite(v)) throw Error(what + ": not a number (" + text + ")");
  return v;
}

double number(const std::string& text, const std::string& what) {
  auto v = optionalNumber(text, what);
  if (!v) throw Error(what + ": no value");
  return *v;
}

// errors/playback_iv.csv: the device's current (the worse of its two polarities) against the
// law's stated current, both against the kit transistor's; from the currents, not from the written
// errors, whose six digits lose a factor near -1.
std::vector<PlaybackJudgement> judgeIvFile(const std::string& ivPath) {
  CsvTable iv = readCsv(ivPath);
  for (const char* c : {"law", "device", "region", "vgs_v", "transistor_a", "formula_a", "played_a", "played_mirror_a", "reason"})
    if (iv.column(c) < 0) throw Error(ivPath + ": no column " + c);
  if (iv.rows.empty()) throw Error(ivPath + ": no played-back device point");
  std::vector<PlaybackJudgement> out;
  for (size_t r = 0; r < iv.rows.size(); ++r) {
    const std::string what = ivPath + " row " + std::to_string(r + 2);
    const double t = number(iv.at(r, "transistor_a"), what), f = number(iv.at(r, "formula_a"), what);
    if (!(t > 0) || !(f > 0)) throw Error(what + ": a current that is not positive");
    auto a = optionalNumber(iv.at(r, "played_a"), what), b = optionalNumber(iv.at(r, "played_mirror_a"), what);
    std::optional<double> pe;
    if (a && b) pe = std::fabs(*a / f - 1) >= std::fabs(*b / f - 1) ? *a / t - 1 : *b / t - 1;
    auto j = judgePlayback(f / t - 1, pe, spec().playback.currentFactor, spec().playback.signFloor);
    // The factor from the currents themselves: (p/t) / (f/t) loses nothing to the subtraction.
    if (a && b && *a > 0 && *b > 0) {
      double worst = std::max({*a / f, f / *a, *b / f, f / *b}) - 1;
      j.factor = worst;
      j.valueMissing = false;  // both currents are there, however far apart
      j.why = j.signDiffers ? "the errors differ in sign" : "";
      j.pass = !j.signDiffers && worst <= spec().playback.currentFactor;
      if (!j.pass && j.why.empty()) j.why = "the device's current differs from the law's by more than the bound";
    }
    std::string device = iv.at(r, "device");
    if (device.rfind("sky130_fd_pr__", 0) == 0) device = device.substr(14);
    j.device = true;
    j.law = iv.at(r, "law");
    j.edge = device + "_iv";
    j.region = iv.at(r, "region");
    j.vdd = number(iv.at(r, "vgs_v"), what);  // the bias: Vgs at the sweep's Vds
    if (j.valueMissing && !iv.at(r, "reason").empty()) j.why += ": " + iv.at(r, "reason");
    out.push_back(j);
  }
  return out;
}

}  // namespace

std::vector<PlaybackJudgement> judgePlaybackFiles(const std::string& errorsDir) {
  const std::string pointsPath = errorsDir + "/points.csv", playbackPath = errorsDir + "/playback.csv",
                    ivPath = errorsDir + "/playback_iv.csv";
  for (auto& path : {pointsPath, playbackPath, ivPath})
    if (!std::filesystem::is_regular_file(path)) throw Error("no " + path + " (wudel compare writes it)");
  CsvTable formula = readCsv(pointsPath);
  CsvTable played = readCsv(playbackPath);
  for (const char* c : {"chain", "model", "perturbation", "edge", "region", "vdd", "calibration", "rel_error"})
    if (formula.column(c) < 0) throw Error(pointsPath + ": no column " + c);
  for (const char* c : {"law", "chain", "edge", "region", "vdd", "calibration", "error", "reason"})
    if (played.column(c) < 0) throw Error(playbackPath + ": no column " + c);
  if (played.rows.empty()) throw Error(playbackPath + ": no played-back point");
  // (law, chain, edge, vdd in microvolts) -> the formula's error and region
  using Key = std::tuple<std::string, std::string, std::string, long>;
  auto microvolts = [](double v) { return std::lround(v * 1e6); };
  std::map<Key, std::pair<std::optional<double>, std::string>> f;
  for (size_t r = 0; r < formula.rows.size(); ++r) {
    if (!formula.at(r, "perturbation").empty() || formula.at(r, "calibration") != "false") continue;
    const std::string what = pointsPath + " row " + std::to_string(r + 2);
    f[{formula.at(r, "model"), formula.at(r, "chain"), formula.at(r, "edge"), microvolts(number(formula.at(r, "vdd"), what))}] = {
        optionalNumber(formula.at(r, "rel_error"), what), formula.at(r, "region")};
  }
  std::vector<PlaybackJudgement> out;
  for (size_t r = 0; r < played.rows.size(); ++r) {
    const std::string cal = played.at(r, "calibration");
    if (cal != "true" && cal != "false") throw Error(playbackPath + " row " + std::to_string(r + 2) + ": calibration " + cal);
    if (cal == "true") continue;  // predicts itself, as in the comparison
    const std::string what = playbackPath + " row " + std::to_string(r + 2);
    double vdd = number(played.at(r, "vdd"), what);
    Key k{played.at(r, "law"), played.at(r, "chain"), played.at(r, "edge"), microvolts(vdd)};
    auto it = f.find(k);
    if (it == f.end())
      throw Error(what + ": the comparison has no " + std::get<0>(k) + " point of " + std::get<1>(k) + " " + std::get<2>(k) +
                  " at " + played.at(r, "vdd") + " V");
    if (it->second.second != played.at(r, "region")) throw Error(what + ": region differs from the comparison's");
    auto j = judgePlayback(it->second.first, optionalNumber(played.at(r, "error"), what));
    j.law = std::get<0>(k);
    j.edge = std::get<2>(k);
    j.region = played.at(r, "region");
    j.vdd = vdd;
    if (j.valueMissing && !played.at(r, "reason").empty()) j.why += ": " + played.at(r, "reason");
    out.push_back(j);
  }
  auto devices = judgeIvFile(ivPath);
  out.insert(out.end(), devices.begin(), devices.end());
  return out;
}

std::vector<SummaryRow> playbackGateRows(const std::string& errorsDir, std::vector<PlaybackJudgement>& judged,
                                         std::string& why) {
  judged.clear();
  why.clear();
  try {
    judged = judgePlaybackFiles(errorsDir);
  } catch (const Error& e) {
    judged.clear();
    why = e.what();
    return {countRow("playback_inputs_unreadable", 1)};
  }
  auto rows = playbackRows(judged);
  // A law and edge with no judged point has not been checked: a failing row, never a silent pass.
  std::set<std::string> seen;
  for (auto& j : judged) seen.insert(j.law + "_" + (j.device ? std::string("iv") : j.edge));
  for (DelayModel law : playedLaws())
    for (const char* edge : {"fall", "rise", "iv"})
      if (!seen.count(delayModelName(law) + "_" + edge))
        rows.push_back(countRow("playback_" + delayModelName(law) + "_" + edge + "_no_judged_points", 1));
  return rows;
}

std::string playbackJudgementsCsv(const std::vector<PlaybackJudgement>& judged) {
  auto g = [](const std::optional<double>& v) { return v ? csvNumber(*v) : std::string(); };
  std::ostringstream o;
  o << "kind,law,edge,region,vdd,formula_error,played_error,factor,sign_differs,value_missing,pass,detail\n";
  for (auto& j : judged)
    o << (j.device ? "device" : "chain") << "," << j.law << "," << j.edge << "," << j.region << "," << csvNumber(j.vdd) << "," << g(j.formulaError) << ","
      << g(j.playedError) << "," << g(j.factor) << "," << (j.signDiffers ? "true" : "false") << ","
      << (j.valueMissing ? "true" : "false") << "," << (j.pass ? "true" : "false") << "," << csvField(j.why) << "\n";
  return o.str();
}

}  // namespace wudel
