#include "wudel/char/InputWave.h"

#include "wudel/char/SlewRamp.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/util/Error.h"

namespace wudel {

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
  const size_t n = e.levels.size();
  if (e.rise.size() != rows || e.fall.size() != rows) throw Error("input edges: one row per slew needed");
  std::string rt, ft, wave = "0 0";
  for (size_t i = 0; i < rows; ++i)
    for (size_t m = 0; m < n; ++m) {
      rt += (rt.empty() ? "" : " ") + deckNumber(e.rise.at(i).at(m));
      ft += (ft.empty() ? "" : " ") + deckNumber(e.fall.at(i).at(m));
    }
  for (size_t m = 0; m < n; ++m) wave += " 0 " + deckNumber(vdd * e.levels[m]);
  for (size_t m = 0; m < n; ++m) wave += " 0 " + deckNumber(vdd * (1 - e.levels[m]));
  v["WAVE_SETUP"] = "compose rt values " + rt + "\ncompose ft values " + ft + "\nlet nlev = " + std::to_string(n) +
                    "\ncompose wave values " + wave;
  v["FILL_RISE"] =
      "    let m = 0\n    while m < nlev\n      let wave[2 + 2*m] = td + rt[i*nlev + m]\n      let m = m + 1\n    end";
  v["FILL_FALL"] =
      "    let m = 0\n    while m < nlev\n      let wave[2 + 2*nlev + 2*m] = tf + ft[i*nlev + m]\n      let m = m + 1\n    end";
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
  const size_t n = e.levels.size();
  if (e.rise.size() != rows || e.fall.size() != rows) throw Error("input edges: one row per slew needed");
  std::string rt, ft, rwave = "0 0", fwave = "0 " + V;
  for (size_t i = 0; i < rows; ++i)
    for (size_t m = 0; m < n; ++m) {
      rt += (rt.empty() ? "" : " ") + deckNumber(e.rise.at(i).at(m));
      ft += (ft.empty() ? "" : " ") + deckNumber(e.fall.at(i).at(m));
    }
  for (size_t m = 0; m < n; ++m) {
    rwave += " 0 " + deckNumber(vdd * e.levels[m]);
    fwave += " 0 " + deckNumber(vdd * (1 - e.levels[m]));
  }
  v["WAVE_SETUP"] = "compose rt values " + rt + "\ncompose ft values " + ft + "\nlet nlev = " + std::to_string(n) +
                    "\ncompose rwave values " + rwave + "\ncompose fwave values " + fwave;
  v["FILL_RISE"] =
      "    let m = 0\n    while m < nlev\n      let rwave[2 + 2*m] = td + rt[i*nlev + m]\n      let m = m + 1\n    end";
  v["FILL_FALL"] =
      "    let m = 0\n    while m < nlev\n      let fwave[2 + 2*m] = td + ft[i*nlev + m]\n      let m = m + 1\n    end";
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
