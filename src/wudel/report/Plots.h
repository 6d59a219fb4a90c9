#pragma once
#include <string>
#include <vector>

namespace wudel {

// The figures `wudel report` draws from the run's CSV files with scripts/plot_*.py and links from
// report.md.
enum class PlotKind { ErrorHistogram, DelayVsVdd, PlaybackHistogram, McDistributions, EnergyVsVdd };

struct Plot {
  PlotKind kind = PlotKind::ErrorHistogram;
  std::string title;    // the image's alt text
  std::string png;      // relative to the output folder, as report.md links it
  std::string input;    // relative to the output folder
  std::string script;   // under scripts/
  bool noRows = false;  // its input holds nothing to draw: no script run, no PNG
  std::string failure;  // the script's one-line error when it failed
};

// One plot per input that exists under outDir (a step that did not run has none): every
// errors/hist_<model>.csv (errors/hist_playback_<law>.csv: the law playback's), one per chain and
// edge of errors/points.csv's nominal points (delay against VDD, errors/delay_vdd_<chain>_<edge>.png),
// mc/samples/, energy/energy.csv.
std::vector<Plot> plannedPlots(const std::string& outDir);

// Runs each script that has rows to draw, after removing its old PNGs so that a stale one is
// never linked. A failing script marks its plots and the others still run; then the first
// failure is thrown as wudel::Error (one line naming the script). Logs: outDir/work/plots/.
void drawPlots(const std::string& outDir, std::vector<Plot>& plots);

// report.md lines for one kind: an image for each PNG that exists, one line for each plot that
// had nothing to draw or whose script failed.
std::string plotMarkdown(const std::string& outDir, const std::vector<Plot>& plots, PlotKind kind);

}  // namespace wudel
