#include "wudel/wire/LayerRc.h"

#include <cctype>
#include <cmath>
#include <sstream>
#include <vector>

#include "wudel/config/Spec.h"
#include "wudel/kit/Kit.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/spice/DeckNumber.h"

namespace wudel {

namespace {

// One LEF statement: its words up to the ';', and the line it starts on.
struct Statement {
  std::vector<std::string> words;
  int line = 0;
};

// LEF's statements end with ';'; a block's header and end (LAYER met1, END met1, UNITS, END UNITS)
// stand alone on their line. Quoted strings (PROPERTY LEF58_... "...;") are one word, their ';' no end.
std::vector<Statement> statements(const std::string& text) {
  std::vector<Statement> out;
  Statement cur;
  std::string word;
  bool quoted = false, comment = false;
  int line = 1;
  auto endWord = [&] {
    if (word.empty()) return;
    if (cur.words.empty()) cur.line = line;
    cur.words.push_back(word);
    word.clear();
  };
  auto endStatement = [&] {
    endWord();
    if (!cur.words.empty()) out.push_back(cur);
    cur = {};
  };
  for (char ch : text) {
    if (ch == '\n') {
      comment = false;
      if (!quoted) {
        endWord();
        if (!cur.words.empty() && (cur.words[0] == "LAYER" || cur.words[0] == "END" || cur.words[0] == "UNITS")) endStatement();
      }
      ++line;
      continue;
    }
    if (comment) continue;
    if (quoted) {
      word += ch;
      if (ch == '"') quoted = false;
      continue;
    }
    if (ch == '#') comment = true;
    else if (ch == '"') word += ch, quoted = true;
    else if (ch == ';') endStatement();
    else if (std::isspace(static_cast<unsigned char>(ch))) endWord();
    else word += ch;
  }
  endStatement();
  return out;
}

double positive(const std::string& src, const Statement& s, size_t at) {
  std::string where = src + ":" + std::to_string(s.line) + ": " + s.words[0];
  if (s.words.size() != at + 1) throw Error(where + " has " + std::to_string(s.words.size() - 1) + " values, expected " + std::to_string(at));
  const std::string& w = s.words[at];
  size_t used = 0;
  double v = NAN;
  try {
    v = std::stod(w, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used != w.size() || !std::isfinite(v) || v <= 0) throw Error(where + " value '" + w + "' is not a positive number");
  return v;
}

}  // namespace

double LayerRc::ohmPerUm(double w) const {
  if (!(w >= defaultWidthUm)) throw Error(layer + ": width " + deckNumber(w) + " um is below the layer's " + deckNumber(defaultWidthUm) + " um");
  return rPerSquare / w;
}

double LayerRc::pfPerUm(double w) const {
  if (!(w >= defaultWidthUm)) throw Error(layer + ": width " + deckNumber(w) + " um is below the layer's " + deckNumber(defaultWidthUm) + " um");
  return cPerSquareUm * w + 2 * edgeCPerUm;
}

LayerRc parseLayerRc(const std::string& text, const std::string& src, const std::string& layer) {
  auto st = statements(text);
  // UNITS: the values below are read as ohms and picofarads; a file in other units is refused.
  bool inUnits = false, ohms = false, pf = false;
  for (auto& s : st) {
    if (s.words.size() == 1 && s.words[0] == "UNITS") inUnits = true;
    else if (s.words.size() == 2 && s.words[0] == "END" && s.words[1] == "UNITS") inUnits = false;
    else if (inUnits && s.words.size() >= 2 && s.words[0] == "RESISTANCE") ohms = s.words[1] == "OHMS";
    else if (inUnits && s.words.size() >= 2 && s.words[0] == "CAPACITANCE") pf = s.words[1] == "PICOFARADS";
  }
  if (!ohms || !pf) throw Error(src + ": no UNITS block stating RESISTANCE OHMS and CAPACITANCE PICOFARADS");
  LayerRc rc;
  rc.layer = layer;
  rc.source = src;
  size_t i = 0;
  while (i < st.size() && !(st[i].words.size() == 2 && st[i].words[0] == "LAYER" && st[i].words[1] == layer)) ++i;
  if (i == st.size()) throw Error(src + ": no LAYER " + layer);
  int startLine = st[i].line;
  bool width = false, r = false, c = false, edge = false, closed = false;
  auto once = [&](bool& seen, const Statement& s) {
    if (seen) throw Error(src + ":" + std::to_string(s.line) + ": LAYER " + layer + " states " + s.words[0] + " twice");
    seen = true;
  };
  for (++i; i < st.size(); ++i) {
    auto& s = st[i];
    auto& w = s.words;
    if (w.size() == 2 && w[0] == "END" && w[1] == layer) {
      closed = true;
      break;
    }
    // A layer holds no LAYER statement: one here is the next block, this one left unclosed.
    if (w[0] == "LAYER") break;
    if (w[0] == "WIDTH") once(width, s), rc.defaultWidthUm = positive(src, s, 1);
    else if (w[0] == "EDGECAPACITANCE") once(edge, s), rc.edgeCPerUm = positive(src, s, 1);
    else if (w[0] == "RESISTANCE") {
      if (w.size() < 2 || w[1] != "RPERSQ") throw Error(src + ":" + std::to_string(s.line) + ": RESISTANCE of " + layer + " is not RPERSQ");
      once(r, s), rc.rPerSquare = positive(src, s, 2);
    } else if (w[0] == "CAPACITANCE") {
      if (w.size() < 2 || w[1] != "CPERSQDIST") throw Error(src + ":" + std::to_string(s.line) + ": CAPACITANCE of " + layer + " is not CPERSQDIST");
      once(c, s), rc.cPerSquareUm = positive(src, s, 2);
    }
  }
  std::string where = src + ":" + std::to_string(startLine) + ": LAYER " + layer;
  if (!closed) throw Error(where + " has no END " + layer);
  if (!width) throw Error(where + " states no WIDTH");
  if (!r) throw Error(where + " states no RESISTANCE RPERSQ");
  if (!c) throw Error(where + " states no CAPACITANCE CPERSQDIST");
  if (!edge) throw Error(where + " states no EDGECAPACITANCE");
  return rc;
}

LayerRc readLayerRc(const std::string& path, const std::string& layer) {
  return parseLayerRc(readFile(path), path, layer);
}

std::string techLefPath(const Kit& kit, const std::string& rc) {
  if (rc != "min" && rc != "nom" && rc != "max") throw Error("RC corner '" + rc + "' is none of min, nom, max");
  return kit.pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__" + rc + ".tlef";
}

std::string rcCornerFor(const std::string& process) {
  auto& m = spec().rcCorner;
  auto it = m.find(process);
  if (it == m.end()) throw Error("the spec pairs no RC corner with process " + process + " (wires.rc_corner)");
  return it->second;
}

}  // namespace wudel
