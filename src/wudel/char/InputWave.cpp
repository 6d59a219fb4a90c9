#include "wudel/char/InputWave.h"

#include "wudel/char/SlewRamp.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"

namespace wudel {

namespace {

// The driver edges' breakpoint times as the vectors rt and ft (row-major, nlev per row).
std::string edgeTimesSetup(const InputEdges& e, size_t rows) {
  if (e.rise.size() != rows || e.fall.size() != rows) throw Error("input edges: one row per slew needed");
  std::string rt, ft;
  for (size_t i = 0; i < rows; ++i)
    for (size_t m = 0; m < e.levels.size(); ++m) {
      rt += (rt.empty() ? "" : " ") + deckNumber(e.rise.at(i).at(m));
      ft += (ft.empty() ? "" : " ") + deckNumber(e.fall.at(i).at(m));
    }
  return "compose rt values " + rt + "\ncompose ft values " + ft + "\nlet nlev = " + std::to_string(e.levels.size());
}

// FILL lines placing the edge `times` (rt or ft) of row i into `wave` from `start`, the first level at `first`.
std::string fillEdge(const std::string& wave, const std::string& first, const std::string& start, const std::string& times) {
  return "    let m = 0\n    while m < nlev\n      let " + wave + "[" + first + " + 2*m] = " + start + " + " + times +
         "[i*nlev + m]\n      let m = m + 1\n    end";
}

}  // namespace

DeckVars inputWaveVars(const std::optional<InputEdges>& edges, size_t rows, double vdd) {
  DeckVars v;
  const std::string V = deckNumber(vdd);
  if (!edges) {
    v["WAVE_SETUP"] = "compose wave values 0 0 0 0 0 " + V + " 0 " + V + " 0 0";
    v["FILL_RISE"] = "    let wave[2] = td\n    let wave[4] = td + rramps[i]";
    v["FILL_FALL"] = "    let wave[6] = tf\n    let wave[8] = tf + framps[i]";
    return v;
  }
  const InputEdges& e = *edges;
  std::string wave = "0 0";
  for (double l : e.levels) wave += " 0 " + deckNumber(vdd * l);
  for (double l : e.levels) wave += " 0 " + deckNumber(vdd * (1 - l));
  v["WAVE_SETUP"] = edgeTimesSetup(e, rows) + "\ncompose wave values " + wave;
  v["FILL_RISE"] = fillEdge("wave", "2", "td", "rt");
  v["FILL_FALL"] = fillEdge("wave", "2 + 2*nlev", "tf", "ft");
  return v;
}

DeckVars edgeRunWaveVars(const std::optional<InputEdges>& edges, size_t rows, double vdd) {
  DeckVars v;
  const std::string V = deckNumber(vdd);
  if (!edges) {
    v["WAVE_SETUP"] = "compose rwave values 0 0 0 0 0 " + V + "\ncompose fwave values 0 " + V + " 0 " + V + " 0 0";
    v["FILL_RISE"] = "    let rwave[2] = td\n    let rwave[4] = td + rramps[i]";
    v["FILL_FALL"] = "    let fwave[2] = td\n    let fwave[4] = td + framps[i]";
    return v;
  }
  const InputEdges& e = *edges;
  std::string rwave = "0 0", fwave = "0 " + V;
  for (double l : e.levels) {
    rwave += " 0 " + deckNumber(vdd * l);
    fwave += " 0 " + deckNumber(vdd * (1 - l));
  }
  v["WAVE_SETUP"] = edgeTimesSetup(e, rows) + "\ncompose rwave values " + rwave + "\ncompose fwave values " + fwave;
  v["FILL_RISE"] = fillEdge("rwave", "2", "td", "rt");
  v["FILL_FALL"] = fillEdge("fwave", "2", "td", "ft");
  return v;
}

EdgeSpans inputEdgeSpans(const std::optional<InputEdges>& edges, const std::vector<double>& slews,
                         const LibertyHeader& h) {
  EdgeSpans s;
  for (size_t i = 0; i < slews.size(); ++i) {
    s.rise.push_back(edges ? edges->rise.at(i).back() : fullSwingRamp(slews[i], h, true) * h.timeScale);
    s.fall.push_back(edges ? edges->fall.at(i).back() : fullSwingRamp(slews[i], h, false) * h.timeScale);
  }
  return s;
}

}  // namespace wudel
