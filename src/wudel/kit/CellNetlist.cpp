#include "wudel/kit/CellNetlist.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <sstream>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

double parseSpiceNumber(const std::string& s) {
  char* end = nullptr;
  double v = std::strtod(s.c_str(), &end);
  if (end == s.c_str()) throw Error("spice: not a number '" + s + "'");
  std::string suf;
  for (const char* p = end; *p; ++p) suf.push_back(static_cast<char>(std::tolower(static_cast<unsigned char>(*p))));
  if (suf.rfind("meg", 0) == 0) return v * 1e6;
  if (suf.empty()) return v;
  switch (suf[0]) {
    case 't': return v * 1e12;
    case 'g': return v * 1e9;
    case 'k': return v * 1e3;
    case 'm': return v * 1e-3;
    case 'u': return v * 1e-6;
    case 'n': return v * 1e-9;
    case 'p': return v * 1e-12;
    case 'f': return v * 1e-15;
    case 'a': return v * 1e-18;
    default: return v;
  }
}

bool Subckt::isSupply(const std::string& p) const {
  return p == "VPWR" || p == "VGND" || p == "VPB" || p == "VNB";
}

std::vector<std::string> Subckt::signalPorts() const {
  std::vector<std::string> out;
  for (auto& p : ports)
    if (!isSupply(p)) out.push_back(p);
  return out;
}

CellNetlist CellNetlist::fromCells(std::map<std::string, Subckt> cells) {
  CellNetlist n;
  n.cells_ = std::move(cells);
  return n;
}

CellNetlist CellNetlist::readFile(const std::string& path) { return parse(wudel::readFile(path), path); }

CellNetlist CellNetlist::parse(const std::string& text, const std::string& sourceName) {
  CellNetlist nl;
  std::istringstream in(text);
  std::string line;
  Subckt* cur = nullptr;
  int lineNo = 0;
  while (std::getline(in, line)) {
    ++lineNo;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::istringstream ls(line);
    std::vector<std::string> tok;
    for (std::string t; ls >> t;) tok.push_back(t);
    if (tok.empty() || tok[0][0] == '*') continue;
    std::string head = tok[0];
    std::transform(head.begin(), head.end(), head.begin(), ::tolower);
    if (head == ".subckt") {
      if (tok.size() < 2) throw Error("netlist: " + sourceName + ":" + std::to_string(lineNo) + ": .subckt without name");
      Subckt s;
      s.name = tok[1];
      for (size_t i = 2; i < tok.size() && tok[i].find('=') == std::string::npos; ++i) s.ports.push_back(tok[i]);
      cur = &nl.cells_[s.name];
      *cur = std::move(s);
      cur->text = line + "\n";
      continue;
    }
    if (!cur) continue;
    cur->text += line + "\n";
    if (head == ".ends") { cur = nullptr; continue; }
    if (head[0] == 'x' || head[0] == 'm') {
      // Xname d g s b model w=.. l=..
      std::vector<std::string> pos;
      std::map<std::string, std::string> par;
      for (size_t i = 1; i < tok.size(); ++i) {
        auto eq = tok[i].find('=');
        if (eq == std::string::npos) pos.push_back(tok[i]);
        else {
          std::string k = tok[i].substr(0, eq);
          std::transform(k.begin(), k.end(), k.begin(), ::tolower);
          par[k] = tok[i].substr(eq + 1);
        }
      }
      if (pos.size() != 5 || pos[4].find("fet") == std::string::npos) continue;  // not a transistor
      Transistor t;
      t.name = tok[0];
      t.drain = pos[0]; t.gate = pos[1]; t.source = pos[2]; t.bulk = pos[3]; t.model = pos[4];
      if (!par.count("w") || !par.count("l"))
        throw Error("netlist: " + sourceName + ":" + std::to_string(lineNo) + ": transistor without w/l");
      // The kit writes w=650000u meaning 0.65 um (its models take w, l in microns).
      t.wUm = parseSpiceNumber(par["w"]);
      t.lUm = parseSpiceNumber(par["l"]);
      cur->transistors.push_back(t);
    }
  }
  return nl;
}

const Subckt& CellNetlist::cell(const std::string& name) const {
  auto it = cells_.find(name);
  if (it == cells_.end()) throw Error("unknown cell " + name);
  return it->second;
}

std::vector<std::string> CellNetlist::names() const {
  std::vector<std::string> out;
  for (auto& kv : cells_) out.push_back(kv.first);
  return out;
}

}  // namespace wudel
