#pragma once
#include <string>
#include <vector>

namespace wudel {

// One row of DIR/verify/summary.csv: a check's measured figure, its bound and whether it passed.
struct SummaryRow {
  std::string name;
  double figure = 0;
  double bound = 0;
  bool pass = false;
};

// Reads summary.csv (header name,figure,bound,pass); missing file -> no rows.
std::vector<SummaryRow> readSummary(const std::string& path);
// Replaces rows with the same name, appends the others, and writes the file atomically.
void upsertSummary(const std::string& path, const std::vector<SummaryRow>& rows);

}  // namespace wudel
