#pragma once
#include <optional>
#include <string>
#include <vector>

#include "wudel/char/CellData.h"
#include "wudel/verify/Summary.h"
#include "wudel/config/Spec.h"

namespace wudel {

// One NLDM table of a cell as the kit ships it.
struct ShippedTable {
  std::string relatedPin, pin, when, table;  // table: cell_rise, cell_fall, rise_transition, fall_transition
  std::string timingSense;  // the kit writes xor2's A->X twice: positive_unate and negative_unate
  std::vector<double> index1, index2;
  std::vector<std::vector<double>> values;
};

// Every combinational NLDM delay/transition table of `cell` in a shipped Liberty file. Only the
// cell's own group is parsed (the file holds every hd cell, 12 MB).
std::vector<ShippedTable> readShippedTables(const std::string& libertyPath, const std::string& cell);

// The cell's area attribute in a shipped Liberty file (a layout fact the writer copies).
double shippedCellArea(const std::string& libertyPath, const std::string& cell);

// The shipped table an arc is compared with: same related pin, output, table and timing sense (when
// both carry one), and the same `when` when one exists, else one whose `when` names exactly our
// side inputs' levels (sky130_fd_sc_hdll writes "(B)" on nand2_1's A->Y, where we write no `when`),
// else the one without `when`. Null when the kit has none.
// A `when` that is a conjunction of literals ("!A2&B1", "(B)") as pin -> level; nullopt for any
// other expression (| ^, a literal twice).
std::optional<std::map<std::string, bool>> whenLiterals(const std::string& when);

const ShippedTable* matchShipped(const std::vector<ShippedTable>& shipped, const ArcTables& arc,
                                 const std::string& table);

// Our table's value at (slew, load): bilinear in the grid, extrapolated linearly beyond it, as
// STA reads a table. Empty when a needed corner point is flagged.
std::optional<double> lookup(const NldmTable& t, double slew, double load);

struct ShippedComparison {
  std::string cell, table;      // arc type
  // The gated figure: the largest, over the cell's arcs, of each arc's median |ours - shipped| /
  // |shipped| over its shipped points. Pooled over all arcs, one arc that is wrong (a doubled
  // transistor length on one input: a21oi_2's A1 cell_fall 15 % pooled) hides behind the others.
  double medianRelError = 0;
  std::string worstArc;         // "A1->Y", with the sense or `when` where a pin has several arcs
  // The worst arc's median of (ours - shipped) / |shipped|: positive where our tables are slower.
  double worstArcSignedMedian = 0;
  double pooledMedianRelError = 0;  // the median over all arcs' points together, reported beside
  size_t points = 0, missing = 0;  // missing: no arc match or a flagged point
  double bound = 0;
  bool pass = false;            // every arc's median within bound and nothing missing
};

// The bound: the spec's for the netlist the tables were measured on (plain by default).
// Per arc type of `cell` (always the four), each arc's median |relative error| of our tables looked
// up at the shipped index points, and the worst of them. A unit slip in our index (loads x1000)
// shows as an error, not as a silent skip; a table kind none of our arcs has fails with no points.
std::vector<ShippedComparison> compareWithShipped(const std::string& cell, const std::vector<ArcTables>& ours,
                                                  const std::vector<ShippedTable>& shipped,
                                                  double bound = spec().bounds.shippedMedianPlain);

// Why a cell's model is withheld from the libraries: every table of its comparison that misses its
// bound, as "cell_fall 29.0 % (S0->X)", joined by ", " in the comparison's order; empty when every
// table passes. A table with points missing misses too (a comparison it could not make is no pass).
std::string shippedMissReason(const std::vector<ShippedComparison>& comparisons);

// The summary rows of one comparison, named `base`_<table>: the median against its bound when it
// has points, and a failing `_missing_points` row counting the points it could not take.
std::vector<SummaryRow> shippedComparisonRows(const std::string& base, const ShippedComparison& c);

}  // namespace wudel
