#pragma once
#include <string>
#include <vector>

namespace wudel {

// A CSV file as read (RFC-4180 quoting), for the report.
struct CsvTable {
  std::vector<std::string> header;
  std::vector<std::vector<std::string>> rows;
  int column(const std::string& name) const;  // -1 when absent
  std::string at(size_t row, const std::string& col) const;
  // The cell of a column that must be there; throws wudel::Error naming the file (path) otherwise.
  std::string text(size_t row, const std::string& col, const std::string& path) const;
  // The same as a finite number, the whole field read: "1.5x", "", "nan" throw, naming file, row
  // (as a spreadsheet counts it, the header being row 1) and column.
  double number(size_t row, const std::string& col, const std::string& path) const;
};

// A finite number written whole ("3e-12"), else wudel::Error `<where> "<s>" is not a number`.
double strictNumber(const std::string& s, const std::string& where);

// Missing file -> empty table.
CsvTable readCsv(const std::string& path);

// A markdown table of the chosen columns (all when empty), rows filtered by `keep`.
std::string markdownTable(const CsvTable& t, const std::vector<std::string>& columns,
                          bool (*keep)(const CsvTable&, size_t) = nullptr, size_t maxRows = 200);

}  // namespace wudel
