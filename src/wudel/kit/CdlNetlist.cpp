#include "wudel/kit/CdlNetlist.h"

#include <sstream>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/Text.h"

namespace wudel {

namespace {

// The value of `key` among a card's "key=value" tokens ("w=0.65" -> 0.65); `fallback` when absent
// and not `required`.
double param(const std::vector<std::string>& tok, const std::string& key, const std::string& where, double fallback,
             bool required) {
  for (auto& t : tok) {
    auto eq = t.find('=');
    if (eq != std::string::npos && lower(t.substr(0, eq)) == key) return parseSpiceNumber(t.substr(eq + 1));
  }
  if (required) throw Error(where + ": no " + key + "=");
  return fallback;
}

}  // namespace

std::map<std::string, Subckt> parseCdl(const std::string& text, const std::string& source) {
  // Join continuation lines ("+ ...") to their card first.
  std::vector<std::string> cards;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!line.empty() && line[0] == '+') {
      if (cards.empty()) throw Error(source + ": a continuation line before any card");
      cards.back() += " " + line.substr(1);
    } else {
      cards.push_back(line);
    }
  }
  std::map<std::string, Subckt> cells;
  Subckt* open = nullptr;
  for (size_t n = 0; n < cards.size(); ++n) {
    std::istringstream ls(cards[n]);
    std::vector<std::string> tok;
    for (std::string t; ls >> t;) tok.push_back(t);
    if (tok.empty() || tok[0][0] == '*') continue;
    const std::string head = lower(tok[0]), where = source + " card " + std::to_string(n + 1);
    if (head == ".subckt") {
      if (tok.size() < 2) throw Error(where + ": .SUBCKT without a name");
      Subckt s;
      s.name = tok[1];
      s.ports.assign(tok.begin() + 2, tok.end());
      open = &(cells[s.name] = s);
    } else if (head == ".ends") {
      open = nullptr;
    } else if (open && head[0] == 'm') {
      if (tok.size() < 6) throw Error(where + ": an M card needs drain gate source bulk model");
      Transistor t;
      t.name = tok[0];
      t.drain = tok[1];
      t.gate = tok[2];
      t.source = tok[3];
      t.bulk = tok[4];
      t.model = tok[5].rfind("sky130_fd_pr__", 0) == 0 ? tok[5] : "sky130_fd_pr__" + tok[5];
      t.wUm = param(tok, "w", where, 0, true) * param(tok, "m", where, 1, false);
      t.lUm = param(tok, "l", where, 0, true);
      open->transistors.push_back(t);
    }
  }
  return cells;
}

std::map<std::string, Subckt> readCdlFile(const std::string& path) { return parseCdl(readFile(path), path); }

}  // namespace wudel
