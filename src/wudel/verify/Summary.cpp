#include "wudel/verify/Summary.h"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <mutex>
#include <sstream>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

std::vector<SummaryRow> readSummary(const std::string& path) {
  std::vector<SummaryRow> rows;
  if (!std::filesystem::exists(path)) return rows;
  std::istringstream in(readFile(path));
  std::string line;
  std::getline(in, line);  // header
  while (std::getline(in, line)) {
    if (line.empty()) continue;
    std::vector<std::string> f;
    std::stringstream ls(line);
    std::string cell;
    while (std::getline(ls, cell, ',')) f.push_back(cell);
    if (f.size() != 4) throw Error(path + ": malformed row: " + line);
    rows.push_back({f[0], std::strtod(f[1].c_str(), nullptr), std::strtod(f[2].c_str(), nullptr), f[3] == "true"});
  }
  return rows;
}

void upsertSummary(const std::string& path, const std::vector<SummaryRow>& rows) {
  static std::mutex mu;  // two parts of one process writing the file at once
  std::lock_guard<std::mutex> lock(mu);
  auto all = readSummary(path);
  for (auto& r : rows) {
    bool found = false;
    for (auto& a : all)
      if (a.name == r.name) { a = r; found = true; }
    if (!found) all.push_back(r);
  }
  std::string text = "name,figure,bound,pass\n";
  char buf[64];
  for (auto& r : all) {
    text += r.name + ",";
    std::snprintf(buf, sizeof buf, "%.6g,%.6g,", r.figure, r.bound);
    text += buf;
    text += r.pass ? "true\n" : "false\n";
  }
  auto dir = std::filesystem::path(path).parent_path();
  if (!dir.empty()) makeDirs(dir.string());
  writeFileAtomic(path, text);
}

}  // namespace wudel
