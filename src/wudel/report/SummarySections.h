#pragma once
#include <string>

#include "wudel/report/CsvTable.h"

namespace wudel {

// Short report sections built from the CSVs; the CSVs keep every row.

// Checks passed out of all, and the failing rows (name, figure, bound).
std::string checksAtAGlance(const CsvTable& summary);
// One row per corner and cell: the four tables' median |error| against the shipped library (%).
std::string shippedPivot(const CsvTable& shippedCompare);
// One row per corner and cell: off-grid points (verify/heldout.csv), flagged, median and worst
// |error| (%), and where the worst one lies (table, slew, load).
std::string heldOutDigest(const CsvTable& heldout);
// One row per corner and cell: the worst off-grid |error| with the declared edge (heldout.csv)
// beside the worst with the family member of verify/heldout_member.csv, its points and where its
// worst lies. Reported, not gated.
std::string heldOutMemberDigest(const CsvTable& heldout, const CsvTable& member);
// One row per corner, edge and rule slew of char/edge_rule.csv: members that reached it, the chosen
// candidate and its worst delay error over the family, the median's and the former chain edge's.
std::string edgeRuleDigest(const CsvTable& edgeRule);
// One row per corner of verify/paths_predriver.csv: the worst |error| with the path's own
// pre-driver (the gate) and over the whole family of pre-drivers, each with where it lies, and the
// flagged edges. The family's worst is a reported figure, not a gate.
std::string preDriverDigest(const CsvTable& predriver);
// Monte Carlo delays (cell_rise / cell_fall) per cell, arc and corner at the grid's middle point:
// nominal, mean, sigma with its confidence interval, skewness, q1 / q50 / q99 and q99/q50.
std::string mcDigest(const CsvTable& quantiles);
// A spec bound as the report prints it: "10 %" for a fraction of 0.10.
std::string boundPercent(double fraction);
// Which netlist the decks simulated and, for extracted ones, each cell's sign-off (extract/lvs.csv).
std::string netlistSection(const std::string& netlist, const CsvTable& lvs);
// The report's figures against decks of their own (independent_figure_ rows): per figure, the
// worst row, its bound and how many rows fail.
std::string figuresDigest(const CsvTable& summary);
// Rows of the summary whose name starts with `prefix`.
std::string summaryRowsStartingWith(const CsvTable& summary, const std::string& prefix);

}  // namespace wudel
