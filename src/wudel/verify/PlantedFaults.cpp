#include "wudel/verify/PlantedFaults.h"

#include <cmath>
#include <regex>
#include <sstream>

#include "wudel/util/Error.h"

namespace wudel {

namespace {

double meanRiseFallGap(const ArcTables& a) {
  if (!a.tables.count("cell_rise") || !a.tables.count("cell_fall")) return 0;
  auto& r = a.tables.at("cell_rise");
  auto& f = a.tables.at("cell_fall");
  double s = 0;
  size_t n = 0;
  for (size_t i = 0; i < r.values.size(); ++i)
    for (size_t j = 0; j < r.values[i].size(); ++j)
      if (r.values[i][j].value && f.values[i][j].value) {
        s += std::fabs(std::log(*r.values[i][j].value / *f.values[i][j].value));
        ++n;
      }
  return n ? s / n : 0;
}

}  // namespace

const Arc& plantRiseFallSwap(std::vector<ArcTables>& tables) {
  ArcTables* worst = nullptr;
  for (auto& t : tables)
    if (!worst || meanRiseFallGap(t) > meanRiseFallGap(*worst)) worst = &t;
  if (!worst || !worst->tables.count("cell_rise") || !worst->tables.count("cell_fall"))
    throw Error("planted swap: no arc with both cell_rise and cell_fall");
  std::swap(worst->tables["cell_rise"], worst->tables["cell_fall"]);
  std::swap(worst->tables["rise_transition"], worst->tables["fall_transition"]);
  return worst->arc;
}

std::string plantA21oiA1DoubleLength(const std::string& text) {
  const std::string cell = "sky130_fd_sc_hd__a21oi_2";
  auto b = text.find(".subckt " + cell + " ");
  auto e = b == std::string::npos ? b : text.find(".ends", b);
  if (b == std::string::npos || e == std::string::npos) throw Error("planted length fault: no a21oi_2 subckt");
  std::string sub = text.substr(b, e - b);
  static const std::regex fet(R"(^X\d+ \S+ A1 \S+ VNB sky130_fd_pr__nfet_01v8 w=\S+ l=150000u\s*$)");
  std::string faulty;
  std::istringstream lines(sub);
  for (std::string line; std::getline(lines, line);) {
    if (std::regex_match(line, fet)) line.replace(line.rfind("l=150000u"), 9, "l=300000u");
    faulty += line + "\n";
  }
  if (faulty == sub) throw Error("planted length fault: no A1 nfet found in a21oi_2");
  return text.substr(0, b) + faulty + text.substr(e);
}

double worstHeldOutError(const std::vector<HeldOutPoint>& pts, const std::string& cell, const std::string& relatedPin) {
  double w = 0;
  for (auto& p : pts)
    if (p.measured && p.cell == cell && (relatedPin.empty() || p.relatedPin == relatedPin))
      w = std::max(w, std::fabs(p.relError()));
  return w;
}

}  // namespace wudel
