#include "wudel/kit/CdlToSpice.h"

#include <cmath>
#include <map>
#include <sstream>

#include "wudel/kit/CellNetlist.h"
#include "wudel/util/Error.h"
#include "wudel/util/Text.h"

namespace wudel {

namespace {

struct Card {
  std::string text;
  size_t line = 0;
};

// A number as a SPICE card writes it back: shortest form that reads as the same value.
std::string number(double v) {
  std::ostringstream s;
  s.precision(12);
  s << v;
  return s.str();
}

std::map<std::string, std::string> params(const std::vector<std::string>& tok, size_t from) {
  std::map<std::string, std::string> p;
  for (size_t i = from; i < tok.size(); ++i) {
    auto eq = tok[i].find('=');
    if (eq != std::string::npos) p[lower(tok[i].substr(0, eq))] = tok[i].substr(eq + 1);
  }
  return p;
}

}  // namespace

std::string cdlCellsAsSpice(const std::string& text, const std::vector<std::string>& cells, const std::string& source) {
  std::vector<Card> cards;
  std::istringstream in(text);
  size_t lineNo = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineNo;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!line.empty() && line[0] == '+') {
      if (cards.empty()) throw Error(source + " line " + std::to_string(lineNo) + ": a continuation line before any card");
      cards.back().text += " " + line.substr(1);
    } else {
      cards.push_back({line, lineNo});
    }
  }
  // Each subckt's cards, by name.
  std::map<std::string, std::vector<const Card*>> bodies;
  std::map<std::string, std::string> heads;
  std::string open;
  for (auto& c : cards) {
    std::istringstream ls(c.text);
    std::string first;
    ls >> first;
    const std::string head = lower(first);
    if (head == ".subckt") {
      std::string name;
      ls >> name;
      open = name;
      heads[name] = c.text;
      bodies[name];
    } else if (head == ".ends") {
      open.clear();
    } else if (!open.empty() && !first.empty() && first[0] != '*') {
      bodies[open].push_back(&c);
    }
  }

  std::string out;
  for (auto& cell : cells) {
    auto h = heads.find(cell);
    if (h == heads.end()) throw Error(source + ": no subckt " + cell);
    std::istringstream hs(h->second);
    std::vector<std::string> htok;
    for (std::string t; hs >> t;) htok.push_back(t);
    out += ".subckt " + cell;
    for (size_t i = 2; i < htok.size(); ++i) out += " " + htok[i];
    out += "\n";
    for (const Card* c : bodies[cell]) {
      const std::string where = source + " line " + std::to_string(c->line) + " (" + cell + ")";
      std::istringstream ls(c->text);
      std::vector<std::string> tok;
      for (std::string t; ls >> t;) tok.push_back(t);
      if (lower(tok[0])[0] != 'm') throw Error(where + ": " + tok[0] + ": only M cards are converted");
      if (tok.size() < 6) throw Error(where + ": an M card needs drain gate source bulk model");
      auto p = params(tok, 6);
      if (!p.count("w") || !p.count("l")) throw Error(where + ": an M card without w= or l=");
      double m = p.count("m") ? parseSpiceNumber(p["m"]) : 1;
      double mult = p.count("mult") ? parseSpiceNumber(p["mult"]) : 1;
      if (!(m >= 1) || m != std::floor(m)) throw Error(where + ": m=" + p["m"] + " is not a whole count of fingers");
      if (mult != 1) throw Error(where + ": mult=" + p["mult"] + " (only 1 is converted)");
      const std::string model = tok[5].rfind("sky130_fd_pr__", 0) == 0 ? tok[5] : "sky130_fd_pr__" + tok[5];
      const std::string nodes = tok[1] + " " + tok[2] + " " + tok[3] + " " + tok[4];
      const std::string size = " w=" + number(parseSpiceNumber(p["w"])) + " l=" + number(parseSpiceNumber(p["l"]));
      const std::string name = "X" + tok[0];
      const int fingers = static_cast<int>(m);
      for (int k = 1; k <= fingers; ++k)
        out += (fingers == 1 ? name : name + "_" + std::to_string(k)) + " " + nodes + " " + model + size + "\n";
    }
    out += ".ends\n";
  }
  return out;
}

}  // namespace wudel
