#include "wudel/report/CsvTable.h"

#include <cmath>
#include <filesystem>
#include <sstream>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

int CsvTable::column(const std::string& name) const {
  for (size_t i = 0; i < header.size(); ++i)
    if (header[i] == name) return static_cast<int>(i);
  return -1;
}

std::string CsvTable::at(size_t row, const std::string& col) const {
  int c = column(col);
  if (c < 0 || row >= rows.size() || static_cast<size_t>(c) >= rows[row].size()) return "";
  return rows[row][static_cast<size_t>(c)];
}

namespace {
std::vector<std::string> splitLine(const std::string& line) {
  std::vector<std::string> out;
  std::string cur;
  bool q = false;
  for (size_t i = 0; i < line.size(); ++i) {
    char c = line[i];
    if (q) {
      if (c == '"' && i + 1 < line.size() && line[i + 1] == '"') { cur += '"'; ++i; }
      else if (c == '"') q = false;
      else cur += c;
    } else if (c == '"') q = true;
    else if (c == ',') { out.push_back(cur); cur.clear(); }
    else if (c != '\r') cur += c;
  }
  out.push_back(cur);
  return out;
}
}  // namespace

CsvTable readCsv(const std::string& path) {
  CsvTable t;
  if (!std::filesystem::is_regular_file(path)) return t;
  // Every writer ends each row with a newline and gives it the header's fields: a file that does
  // neither was cut short or damaged, and a digest of it would quietly leave rows out.
  const std::string text = readFile(path);
  if (!text.empty() && text.back() != '\n') throw Error(path + ": truncated (its last line has no newline)");
  std::istringstream in(text);
  std::string line;
  if (std::getline(in, line)) t.header = splitLine(line);
  size_t n = 1;
  while (std::getline(in, line)) {
    ++n;
    if (line.empty()) continue;
    t.rows.push_back(splitLine(line));
    if (t.rows.back().size() != t.header.size())
      throw Error(path + ":" + std::to_string(n) + ": " + std::to_string(t.rows.back().size()) + " fields where its header has " +
                  std::to_string(t.header.size()));
  }
  return t;
}

std::string markdownTable(const CsvTable& t, const std::vector<std::string>& columnsIn,
                          bool (*keep)(const CsvTable&, size_t), size_t maxRows) {
  if (t.rows.empty()) return "(none)\n";
  auto columns = columnsIn.empty() ? t.header : columnsIn;
  std::string s = "|";
  for (auto& c : columns) s += " " + c + " |";
  s += "\n|";
  for (size_t i = 0; i < columns.size(); ++i) s += "---|";
  s += "\n";
  size_t n = 0, skipped = 0;
  for (size_t r = 0; r < t.rows.size(); ++r) {
    if (keep && !keep(t, r)) continue;
    if (n++ >= maxRows) { ++skipped; continue; }
    s += "|";
    for (auto& c : columns) {
      // A Liberty function's "|" would split the markdown cell.
      std::string v = t.at(r, c);
      for (size_t k = v.find('|'); k != std::string::npos; k = v.find('|', k + 2)) v.replace(k, 1, "\\|");
      s += " " + v + " |";
    }
    s += "\n";
  }
  if (n == 0) return "(none)\n";
  if (skipped) s += "\n(" + std::to_string(skipped) + " more rows in the CSV)\n";
  return s;
}

double strictNumber(const std::string& s, const std::string& where) {
  size_t used = 0;
  double v = 0;
  try {
    v = std::stod(s, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (s.empty() || used != s.size() || !std::isfinite(v)) throw Error(where + " \"" + s + "\" is not a number");
  return v;
}

std::string CsvTable::text(size_t row, const std::string& col, const std::string& path) const {
  if (column(col) < 0) throw Error(path + ": no column " + col);
  return at(row, col);
}

double CsvTable::number(size_t row, const std::string& col, const std::string& path) const {
  return strictNumber(text(row, col, path), path + " row " + std::to_string(row + 2) + ": " + col);
}

}  // namespace wudel
