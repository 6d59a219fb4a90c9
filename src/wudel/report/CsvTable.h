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
};

// Missing file -> empty table.
CsvTable readCsv(const std::string& path);

// A markdown table of the chosen columns (all when empty), rows filtered by `keep`.
std::string markdownTable(const CsvTable& t, const std::vector<std::string>& columns,
                          bool (*keep)(const CsvTable&, size_t) = nullptr, size_t maxRows = 200);

}  // namespace wudel
