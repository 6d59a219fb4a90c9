#include "wudel/logic/BoolExpr.h"

#include <cctype>
#include <set>

#include "wudel/util/Error.h"

namespace wudel {

struct BoolExpr::Node {
  enum class Op { Var, Const, Not, And, Or, Xor } op;
  std::string name;
  bool value = false;
  std::shared_ptr<const Node> a, b;
};

namespace {

using NodeP = std::shared_ptr<const BoolExpr::Node>;
using Op = BoolExpr::Node::Op;

NodeP make(Op op, NodeP a = nullptr, NodeP b = nullptr) {
  auto n = std::make_shared<BoolExpr::Node>();
  n->op = op;
  n->a = std::move(a);
  n->b = std::move(b);
  return n;
}

class Parser {
public:
  explicit Parser(const std::string& s) : s_(s) {}

  NodeP parseAll() {
    NodeP n = parseOr();
    skip();
    if (pos_ != s_.size()) fail("unexpected '" + std::string(1, s_[pos_]) + "'");
    return n;
  }

private:
  void skip() {
    while (pos_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[pos_]))) ++pos_;
  }
  [[noreturn]] void fail(const std::string& why) const {
    throw Error("function \"" + s_ + "\": " + why + " at column " + std::to_string(pos_ + 1));
  }
  bool startsOperand() {
    skip();
    if (pos_ >= s_.size()) return false;
    char c = s_[pos_];
    return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }
  NodeP parseOr() {
    NodeP n = parseAnd();
    for (;;) {
      skip();
      if (pos_ < s_.size() && (s_[pos_] == '|' || s_[pos_] == '+')) {
        ++pos_;
        n = make(Op::Or, n, parseAnd());
      } else {
        return n;
      }
    }
  }
  NodeP parseAnd() {
    NodeP n = parseXor();
    for (;;) {
      skip();
      if (pos_ < s_.size() && (s_[pos_] == '&' || s_[pos_] == '*')) {
        ++pos_;
        n = make(Op::And, n, parseXor());
      } else if (startsOperand()) {  // juxtaposition: "A B" is A&B in Liberty
        n = make(Op::And, n, parseXor());
      } else {
        return n;
      }
    }
  }
  NodeP parseXor() {
    NodeP n = parseUnary();
    for (;;) {
      skip();
      if (pos_ < s_.size() && s_[pos_] == '^') {
        ++pos_;
        n = make(Op::Xor, n, parseUnary());
      } else {
        return n;
      }
    }
  }
  NodeP parseUnary() {
    skip();
    if (pos_ >= s_.size()) fail("missing operand");
    NodeP n;
    char c = s_[pos_];
    if (c == '!') {
      ++pos_;
      n = make(Op::Not, parseUnary());
    } else if (c == '(') {
      ++pos_;
      n = parseOr();
      skip();
      if (pos_ >= s_.size() || s_[pos_] != ')') fail("missing ')'");
      ++pos_;
    } else if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
      size_t b = pos_;
      while (pos_ < s_.size() && (std::isalnum(static_cast<unsigned char>(s_[pos_])) || s_[pos_] == '_' ||
                                  s_[pos_] == '[' || s_[pos_] == ']'))
        ++pos_;
      std::string id = s_.substr(b, pos_ - b);
      auto v = std::make_shared<BoolExpr::Node>();
      if (id == "0" || id == "1") {
        v->op = Op::Const;
        v->value = id == "1";
      } else {
        if (std::isdigit(static_cast<unsigned char>(id[0]))) fail("bad name '" + id + "'");
        v->op = Op::Var;
        v->name = id;
      }
      n = v;
    } else {
      fail("unexpected '" + std::string(1, c) + "'");
    }
    for (;;) {  // postfix inversion A'
      skip();
      if (pos_ < s_.size() && s_[pos_] == '\'') {
        ++pos_;
        n = make(Op::Not, n);
      } else {
        return n;
      }
    }
  }

  const std::string& s_;
  size_t pos_ = 0;
};

bool evalNode(const BoolExpr::Node& n, const std::map<std::string, bool>& v) {
  switch (n.op) {
    case Op::Const: return n.value;
    case Op::Var: {
      auto it = v.find(n.name);
      if (it == v.end()) throw Error("function: no value for pin " + n.name);
      return it->second;
    }
    case Op::Not: return !evalNode(*n.a, v);
    case Op::And: return evalNode(*n.a, v) && evalNode(*n.b, v);
    case Op::Or: return evalNode(*n.a, v) || evalNode(*n.b, v);
    case Op::Xor: return evalNode(*n.a, v) != evalNode(*n.b, v);
  }
  return false;
}

void collect(const BoolExpr::Node& n, std::set<std::string>& out) {
  if (n.op == Op::Var) out.insert(n.name);
  if (n.a) collect(*n.a, out);
  if (n.b) collect(*n.b, out);
}

}  // namespace

BoolExpr BoolExpr::parse(const std::string& text) {
  BoolExpr e;
  e.text_ = text;
  e.root_ = Parser(text).parseAll();
  return e;
}

bool BoolExpr::eval(const std::map<std::string, bool>& values) const { return evalNode(*root_, values); }

std::vector<std::string> BoolExpr::variables() const {
  std::set<std::string> s;
  collect(*root_, s);
  return {s.begin(), s.end()};
}

std::vector<bool> BoolExpr::truthTable(const std::vector<std::string>& inputs) const {
  for (auto& v : variables()) {
    bool found = false;
    for (auto& i : inputs) found |= i == v;
    if (!found) throw Error("function \"" + text_ + "\": pin " + v + " is not an input of the cell");
  }
  std::vector<bool> t(size_t(1) << inputs.size());
  for (size_t r = 0; r < t.size(); ++r) {
    std::map<std::string, bool> m;
    for (size_t i = 0; i < inputs.size(); ++i) m[inputs[i]] = (r >> i) & 1;
    t[r] = eval(m);
  }
  return t;
}

}  // namespace wudel
