#include "wudel/kit/ParallelDevices.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <sstream>
#include <utility>
#include <vector>

namespace wudel {

namespace {

std::string lower(std::string s) {
  std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return s;
}

std::vector<std::string> tokens(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> t;
  for (std::string s; in >> s;) t.push_back(s);
  return t;
}

// Logical lines: a "+" line continues the one before it.
std::vector<std::string> logicalLines(const std::string& text) {
  std::vector<std::string> out;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    size_t first = line.find_first_not_of(" \t");
    if (first != std::string::npos && line[first] == '+' && !out.empty()) {
      out.back() += " " + line.substr(first + 1);
      continue;
    }
    out.push_back(line);
  }
  return out;
}

struct Device {
  std::string name, drain, gate, source, bulk, model;
  std::vector<std::pair<std::string, std::string>> params;  // as written, keys lower case
};

// A transistor line the merge may touch, else false.
bool parseDevice(const std::vector<std::string>& tok, Device& d) {
  if (tok.empty()) return false;
  const char head = static_cast<char>(std::tolower(static_cast<unsigned char>(tok[0][0])));
  if (head != 'x' && head != 'm') return false;
  std::vector<std::string> pos;
  for (size_t i = 1; i < tok.size(); ++i) {
    auto eq = tok[i].find('=');
    if (eq == std::string::npos) {
      if (!d.params.empty()) return false;  // a bare word after the parameters: not this form
      pos.push_back(tok[i]);
    } else {
      if (eq == 0 || eq + 1 == tok[i].size()) return false;  // "w = 1" spacing: left as written
      d.params.emplace_back(lower(tok[i].substr(0, eq)), tok[i].substr(eq + 1));
    }
  }
  if (pos.size() != 5 || lower(pos[4]).find("fet") == std::string::npos) return false;
  for (auto& [k, v] : d.params)
    if (k == "m" || k == "mult") return false;
  d.name = tok[0];
  d.drain = pos[0]; d.gate = pos[1]; d.source = pos[2]; d.bulk = pos[3]; d.model = pos[4];
  return true;
}

// "name n1 n2 n3 n4 model ..." with a model of a field-effect transistor.
bool isTransistorLine(const std::vector<std::string>& tok) {
  if (tok.empty()) return false;
  const char head = static_cast<char>(std::tolower(static_cast<unsigned char>(tok[0][0])));
  if (head != 'x' && head != 'm') return false;
  std::vector<std::string> pos;
  for (size_t n = 1; n < tok.size() && tok[n].find('=') == std::string::npos; ++n) pos.push_back(tok[n]);
  return pos.size() == 5 && lower(pos[4]).find("fet") != std::string::npos;
}

// True when nothing written on the device tells its drain from its source.
bool symmetric(const std::map<std::string, std::string>& p) {
  static const std::pair<const char*, const char*> kPairs[] = {{"ad", "as"}, {"pd", "ps"}, {"nrd", "nrs"}, {"sa", "sb"}};
  for (auto& [d, s] : kPairs) {
    auto a = p.find(d), b = p.find(s);
    if ((a == p.end()) != (b == p.end())) return false;
    if (a != p.end() && a->second != b->second) return false;
  }
  return true;
}

std::string groupKey(const Device& d) {
  std::map<std::string, std::string> p(d.params.begin(), d.params.end());
  std::string a = d.drain, b = d.source;
  if (symmetric(p) && b < a) std::swap(a, b);
  std::string key = lower(d.model) + "|" + d.gate + "|" + d.bulk + "|" + a + "|" + b;
  for (auto& [k, v] : p) key += "|" + k + "=" + v;
  return key;
}

}  // namespace

ParallelMerge mergeParallelDevices(const std::string& spiceText) {
  ParallelMerge out;
  const std::vector<std::string> lines = logicalLines(spiceText);
  size_t i = 0;
  while (i < lines.size()) {
    auto tok = tokens(lines[i]);
    if (tok.empty() || lower(tok[0]) != ".subckt") {
      out.text += lines[i++] + "\n";
      continue;
    }
    // One subckt: group its transistors, then write each group where its first finger stood.
    size_t end = i + 1;
    while (end < lines.size()) {
      auto t = tokens(lines[end]);
      if (!t.empty() && lower(t[0]) == ".ends") break;
      ++end;
    }
    std::map<std::string, std::vector<size_t>> groups;  // key -> line indices
    std::map<size_t, std::string> keyOf;
    for (size_t k = i + 1; k < end; ++k) {
      auto t = tokens(lines[k]);
      if (!isTransistorLine(t)) continue;
      ++out.devicesBefore;
      Device d;
      if (!parseDevice(t, d)) {
        ++out.devicesAfter;  // written as read
        continue;
      }
      const std::string key = groupKey(d);
      groups[key].push_back(k);
      keyOf[k] = key;
    }
    out.text += lines[i] + "\n";
    for (size_t k = i + 1; k < end; ++k) {
      auto it = keyOf.find(k);
      if (it == keyOf.end()) {
        out.text += lines[k] + "\n";
        continue;
      }
      const auto& members = groups[it->second];
      if (members.front() != k) continue;  // written with its group's first finger
      ++out.devicesAfter;
      if (members.size() == 1) {
        out.text += lines[k] + "\n";
        continue;
      }
      std::string names;
      for (size_t m : members) names += " " + tokens(lines[m])[0];
      out.text += "* parallel fingers" + names + ": one device, m=" + std::to_string(members.size()) + "\n";
      out.text += lines[k] + " m=" + std::to_string(members.size()) + "\n";
    }
    if (end < lines.size()) out.text += lines[end] + "\n";
    i = end + 1;
  }
  return out;
}

}  // namespace wudel
