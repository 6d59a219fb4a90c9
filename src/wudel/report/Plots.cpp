#include "wudel/report/Plots.h"

#include <algorithm>
#include <filesystem>

#include "wudel/report/CsvTable.h"
#include "wudel/report/PlotScript.h"
#include "wudel/util/Error.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

Plot plot(PlotKind kind, std::string title, std::string png, std::string input, std::string script, bool noRows) {
  Plot p;
  p.kind = kind;
  p.title = std::move(title);
  p.png = std::move(png);
  p.input = std::move(input);
  p.script = std::move(script);
  p.noRows = noRows;
  return p;
}

size_t measuredEnergyRows(const CsvTable& t) {
  size_t n = 0;
  for (size_t r = 0; r < t.rows.size(); ++r) n += t.at(r, "flag").empty();
  return n;
}

// The arguments each script takes (scripts/plot_*.py usage lines).
std::vector<std::string> scriptArgs(const std::string& outDir, const Plot& p) {
  switch (p.kind) {
    case PlotKind::ErrorHistogram:
    case PlotKind::DelayVsVdd:
    case PlotKind::PlaybackHistogram: return {outDir + "/errors"};
    case PlotKind::McDistributions: return {outDir + "/mc/samples", outDir + "/" + p.png};
    case PlotKind::EnergyVsVdd: return {outDir + "/energy"};
  }
  return {};
}

}  // namespace

std::vector<Plot> plannedPlots(const std::string& outDir) {
  std::vector<Plot> plots;
  const std::string errors = outDir + "/errors";
  if (fs::is_directory(errors)) {
    std::vector<std::string> names;
    for (auto& e : fs::directory_iterator(errors)) {
      std::string n = e.path().filename().string();
      if (n.rfind("hist_", 0) == 0 && e.path().extension() == ".csv") names.push_back(n);
    }
    std::sort(names.begin(), names.end());
    for (auto& n : names) {
      std::string stem = n.substr(0, n.size() - 4);
      bool playback = stem.rfind("hist_playback_", 0) == 0;
      plots.push_back(plot(playback ? PlotKind::PlaybackHistogram : PlotKind::ErrorHistogram,
                           (playback ? stem.substr(14) + " law played back:" : stem.substr(5)) + " delay error histogram",
                           "errors/" + stem + ".png", "errors/" + n, "plot_hist.py", readCsv(errors + "/" + n).rows.empty()));
    }
    if (fs::is_regular_file(errors + "/points.csv")) {
      // One figure per chain and edge of the nominal points, in file order.
      CsvTable t = readCsv(errors + "/points.csv");
      std::vector<std::pair<std::string, std::string>> seen;
      for (size_t r = 0; r < t.rows.size(); ++r) {
        if (!t.at(r, "perturbation").empty()) continue;
        std::pair<std::string, std::string> k{t.at(r, "chain"), t.at(r, "edge")};
        if (std::find(seen.begin(), seen.end(), k) != seen.end()) continue;
        seen.push_back(k);
        plots.push_back(plot(PlotKind::DelayVsVdd, k.first + " chain, " + k.second + " edge: delay against VDD",
                             "errors/delay_vdd_" + k.first + "_" + k.second + ".png", "errors/points.csv",
                             "plot_delay_vdd.py", false));
      }
      if (seen.empty())
        plots.push_back(plot(PlotKind::DelayVsVdd, "delay against VDD", "errors/delay_vdd.png", "errors/points.csv",
                             "plot_delay_vdd.py", true));
    }
  }
  const std::string samples = outDir + "/mc/samples";
  if (fs::is_directory(samples)) {
    size_t rows = 0;
    for (auto& e : fs::directory_iterator(samples))
      if (e.path().extension() == ".csv") rows += readCsv(e.path().string()).rows.size();
    plots.push_back(plot(PlotKind::McDistributions, "Monte Carlo delay distributions", "mc/delay_distributions.png",
                         "mc/samples/", "plot_mc.py", rows == 0));
  }
  const std::string energy = outDir + "/energy/energy.csv";
  if (fs::is_regular_file(energy)) {
    plots.push_back(plot(PlotKind::EnergyVsVdd, "energy per operation against VDD", "energy/energy.png",
                         "energy/energy.csv", "plot_energy.py", measuredEnergyRows(readCsv(energy)) == 0));
  }
  return plots;
}

void drawPlots(const std::string& outDir, std::vector<Plot>& plots) {
  for (auto& p : plots) fs::remove(outDir + "/" + p.png);
  std::string firstFailure;
  std::vector<std::string> ran;
  for (auto& p : plots) {
    if (p.noRows || std::find(ran.begin(), ran.end(), p.script) != ran.end()) continue;
    ran.push_back(p.script);
    std::string failure;
    try {
      runPlotScript(p.script, scriptArgs(outDir, p), outDir + "/work/plots");
    } catch (const Error& e) {
      failure = e.what();
    }
    // A script that exits 0 without the PNG it owes is as broken as one that fails.
    for (auto& q : plots) {
      if (q.script != p.script || q.noRows) continue;
      if (failure.empty() && !fs::exists(outDir + "/" + q.png))
        q.failure = "scripts/" + q.script + " exited 0 but wrote no " + q.png;
      else
        q.failure = failure;
      if (firstFailure.empty()) firstFailure = q.failure;
    }
  }
  if (!firstFailure.empty()) throw Error(firstFailure);
}

std::string plotMarkdown(const std::string& outDir, const std::vector<Plot>& plots, PlotKind kind) {
  std::string md;
  for (auto& p : plots) {
    if (p.kind != kind) continue;
    if (p.noRows)
      md += "\nNo plot of " + p.input + ": it has no " + (kind == PlotKind::EnergyVsVdd ? "measured " : "") + "rows.\n";
    else if (!p.failure.empty())
      md += "\nNo plot of " + p.input + ": " + p.failure + "\n";
    else if (fs::exists(outDir + "/" + p.png) && kind == PlotKind::DelayVsVdd)
      md += "- [" + p.title + "](" + p.png + ")\n";  // one per chain and edge: linked, not inlined
    else if (fs::exists(outDir + "/" + p.png))
      md += "\n![" + p.title + "](" + p.png + ")\n";
  }
  return md;
}

}  // namespace wudel
