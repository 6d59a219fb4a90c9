#include "wudel/kit/LibertyAst.h"

#include <cctype>
#include <cstdlib>
#include <cstring>
#include <sstream>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

const LibertyStatement* LibertyGroup::find(const std::string& name) const {
  for (auto& s : statements)
    if (s.name == name) return &s;
  return nullptr;
}

std::string LibertyGroup::value(const std::string& name, const std::string& fallback) const {
  auto* s = find(name);
  return (s && !s->values.empty()) ? s->values[0] : fallback;
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& type) const {
  std::vector<const LibertyGroup*> out;
  for (auto& g : groups)
    if (g->type == type) out.push_back(g.get());
  return out;
}

const LibertyGroup* LibertyGroup::child(const std::string& type, const std::string& arg0) const {
  for (auto& g : groups)
    if (g->type == type && (arg0.empty() || (!g->args.empty() && g->args[0] == arg0))) return g.get();
  return nullptr;
}

namespace {

class Parser {
public:
  Parser(const std::string& text, const std::string& source, bool headerOnly)
      : s_(text), source_(source), headerOnly_(headerOnly) {}

  std::unique_ptr<LibertyGroup> parse() {
    skipSpace();
    size_t begin = p_;
    std::string type = ident();
    auto g = std::make_unique<LibertyGroup>();
    g->type = type;
    g->beginOffset = begin;
    skipSpace();
    expect('(');
    g->args = argList();
    skipSpace();
    expect('{');
    body(*g, true);
    return g;
  }

private:
  const std::string& s_;
  std::string source_;
  bool headerOnly_;
  size_t p_ = 0;
  int line_ = 1;
  bool stopped_ = false;

  [[noreturn]] void fail(const std::string& what) {
    throw Error("liberty: " + source_ + ":" + std::to_string(line_) + ": " + what);
  }

  void skipSpace() {
    while (p_ < s_.size()) {
      char c = s_[p_];
      if (c == '\n') { ++line_; ++p_; }
      else if (c == '\\' && p_ + 1 < s_.size() && (s_[p_ + 1] == '\n' || s_[p_ + 1] == '\r')) ++p_;
      else if (std::isspace(static_cast<unsigned char>(c))) ++p_;
      else if (c == '/' && p_ + 1 < s_.size() && s_[p_ + 1] == '*') {
        size_t e = s_.find("*/", p_ + 2);
        if (e == std::string::npos) fail("unterminated comment");
        for (size_t i = p_; i < e; ++i) if (s_[i] == '\n') ++line_;
        p_ = e + 2;
      } else if (c == '/' && p_ + 1 < s_.size() && s_[p_ + 1] == '/') {
        while (p_ < s_.size() && s_[p_] != '\n') ++p_;
      } else break;
    }
  }

  void expect(char c) {
    skipSpace();
    if (p_ >= s_.size() || s_[p_] != c) fail(std::string("expected '") + c + "'");
    ++p_;
  }

  std::string ident() {
    skipSpace();
    size_t b = p_;
    while (p_ < s_.size() && (std::isalnum(static_cast<unsigned char>(s_[p_])) || s_[p_] == '_' ||
                              s_[p_] == '.' || s_[p_] == '-' || s_[p_] == '+'))
      ++p_;
    if (b == p_) fail("expected a name");
    return s_.substr(b, p_ - b);
  }

  // One value: a quoted string (quotes removed) or a bare word up to a delimiter.
  std::string token(const char* stops) {
    skipSpace();
    if (p_ < s_.size() && s_[p_] == '"') {
      size_t e = p_ + 1;
      std::string out;
      while (e < s_.size() && s_[e] != '"') {
        if (s_[e] == '\\' && e + 1 < s_.size() && (s_[e + 1] == '\n' || s_[e + 1] == '\r')) { ++e; continue; }
        if (s_[e] == '\n') ++line_;
        out.push_back(s_[e]);
        ++e;
      }
      if (e >= s_.size()) fail("unterminated string");
      p_ = e + 1;
      return out;
    }
    size_t b = p_;
    while (p_ < s_.size() && !std::strchr(stops, s_[p_]) && s_[p_] != '\n') ++p_;
    std::string t = s_.substr(b, p_ - b);
    while (!t.empty() && std::isspace(static_cast<unsigned char>(t.back()))) t.pop_back();
    return t;
  }

  std::vector<std::string> argList() {
    std::vector<std::string> out;
    skipSpace();
    if (p_ < s_.size() && s_[p_] == ')') { ++p_; return out; }
    while (true) {
      out.push_back(token(",)"));
      skipSpace();
      if (p_ >= s_.size()) fail("unterminated argument list");
      if (s_[p_] == ',') { ++p_; continue; }
      if (s_[p_] == ')') { ++p_; break; }
      fail("bad argument list");
    }
    return out;
  }

  void body(LibertyGroup& g, bool top) {
    while (true) {
      skipSpace();
      if (p_ >= s_.size()) fail("unexpected end of file in group " + g.type);
      if (s_[p_] == '}') { g.endOffset = p_; ++p_; return; }
      size_t begin = p_;
      std::string name = ident();
      skipSpace();
      if (p_ < s_.size() && s_[p_] == ':') {
        ++p_;
        size_t b = p_;  // raw text keeps the kit's padding (" 80.00000000") for exact write-back
        std::string v = token(";");
        std::string raw = s_.substr(b, p_ - b);
        skipSpace();
        if (p_ < s_.size() && s_[p_] == ';') ++p_;
        LibertyStatement st{LibertyStatement::Kind::Simple, name, {v}, raw};
        g.order.push_back(static_cast<long>(g.statements.size()));
        g.statements.push_back(std::move(st));
      } else if (p_ < s_.size() && s_[p_] == '(') {
        ++p_;
        auto args = argList();
        skipSpace();
        if (p_ < s_.size() && s_[p_] == '{') {
          ++p_;
          if (top && headerOnly_ && name == "cell") { stopped_ = true; return; }
          auto child = std::make_unique<LibertyGroup>();
          child->type = name;
          child->args = std::move(args);
          child->beginOffset = begin;
          body(*child, false);
          g.order.push_back(~static_cast<long>(g.groups.size()));
          g.groups.push_back(std::move(child));
        } else {
          if (p_ < s_.size() && s_[p_] == ';') ++p_;
          LibertyStatement st{LibertyStatement::Kind::Complex, name, std::move(args), ""};
          g.order.push_back(static_cast<long>(g.statements.size()));
          g.statements.push_back(std::move(st));
        }
      } else {
        fail("expected ':' or '(' after " + name);
      }
    }
  }
};

}  // namespace

std::unique_ptr<LibertyGroup> parseLiberty(const std::string& text, const std::string& sourceName,
                                           bool headerOnly) {
  return Parser(text, sourceName, headerOnly).parse();
}

std::unique_ptr<LibertyGroup> parseLibertyFile(const std::string& path, bool headerOnly) {
  return parseLiberty(readFile(path), path, headerOnly);
}

std::vector<double> parseLibertyList(const std::string& s) {
  std::vector<double> out;
  const char* p = s.c_str();
  while (*p) {
    while (*p && (std::isspace(static_cast<unsigned char>(*p)) || *p == ',' || *p == '"' || *p == '\\')) ++p;
    if (!*p) break;
    char* e = nullptr;
    double v = std::strtod(p, &e);
    if (e == p) throw Error("liberty: not a number in list '" + s + "'");
    out.push_back(v);
    p = e;
  }
  return out;
}

}  // namespace wudel
