#pragma once
#include <string>
#include <vector>

namespace wudel {

// One row of DIR/verify/summary.csv: a check's measured figure, its bound and whether it passed.
// A check that cannot measure its figure writes a row of its own that fails (a count of what is
// missing against a bound of 0), never a made-up figure.
struct SummaryRow {
  std::string name;
  double figure = 0;
  double bound = 0;
  bool pass = false;
};

// The comparison a row's pass stands for, written beside it so that CI judges every row from its
// figure and bound alone (scripts/unmet_check.sh): "le" (figure <= bound), "ge" or "gt".
std::string summaryComparison(const std::string& name);
// figure <comparison> bound.
bool summaryJudgement(double figure, double bound, const std::string& comparison);

// Reads summary.csv (header name,figure,bound,comparison,pass); missing file -> no rows. A row that
// does not parse (a garbled number, an unknown comparison or pass) throws wudel::Error.
std::vector<SummaryRow> readSummary(const std::string& path);
// Replaces rows with the same name, appends the others, and writes the file atomically. Throws
// wudel::Error for a row without a finite figure or bound, or whose pass disagrees with its figure.
void upsertSummary(const std::string& path, const std::vector<SummaryRow>& rows);


}  // namespace wudel
