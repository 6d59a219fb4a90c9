#include "wudel/verify/GateRows.h"

#include <cmath>

#include "wudel/config/Spec.h"

namespace wudel {

SummaryRow judgedRow(const std::string& name, double figure, double bound) {
  return {name, figure, bound, summaryJudgement(figure, bound, summaryComparison(name))};
}

SummaryRow countRow(const std::string& name, double count) { return judgedRow(name, count, spec().bounds.problems); }

SummaryRow heldOutRow(const std::string& base, const std::vector<double>& relErrors) {
  // The worst of either sign: a table too fast is as wrong as one too slow. No point is no figure:
  // a failing count of one, never a worst of zero.
  if (relErrors.empty()) return countRow(base + "_no_points", 1);
  double worst = 0;
  for (double e : relErrors) worst = std::isnan(e) || std::isnan(worst) ? NAN : std::max(worst, std::fabs(e));
  if (std::isnan(worst)) return countRow(base + "_no_figure", 1);
  return judgedRow(base + "_worst_abs_rel_error", worst, spec().bounds.heldOutWorst);
}

SummaryRow path4Row(const std::string& corner, const std::string& edge, double relError) {
  return judgedRow("path4_" + corner + "_" + edge + "_abs_rel_error", std::fabs(relError), spec().bounds.pathWorst);
}

SummaryRow mult4PathRow(const std::string& corner, const std::string& edge, double relError) {
  return judgedRow("mult4_path_" + corner + "_" + edge + "_rel_error", std::fabs(relError), spec().bounds.pathWorst);
}

SummaryRow sideExcursionRow(const std::string& corner, double excursion) {
  return judgedRow("mult4_path_" + corner + "_side_input_excursion", excursion, spec().bounds.sideInputExcursion);
}

SummaryRow pocvRow(const std::string& name, const std::string& label, double relError) {
  return judgedRow(name + "_" + label + "_abs_rel_error", std::fabs(relError), spec().bounds.pocv);
}

SummaryRow lvfNominalRow(const std::string& corner, const std::string& cell, double worstRelError) {
  return judgedRow("lvf_nominal_" + corner + "_" + cell + "_worst_abs_rel_error", worstRelError, spec().bounds.lvfNominal);
}

SummaryRow netlistRow(const std::string& name, double widthDifferenceUm) {
  return judgedRow(name, widthDifferenceUm, spec().bounds.netlistWidthDifferenceUm);
}

SummaryRow yosysCellsRow(const std::string& corner, int cells) {
  return judgedRow("yosys_maps_adder4_" + corner + "_cells", cells, spec().bounds.yosysMapCellsMin);
}

}  // namespace wudel
