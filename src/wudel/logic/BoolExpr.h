#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace wudel {

// A Liberty function string ("(A&!B) | (!A&B)", "!(A B)", "A'+B", "A^B") parsed into a tree.
// Precedence as the Liberty reference gives it: inversion (! prefix, ' postfix) first, then ^,
// then & (or juxtaposition / space), then | (or +). Constants 0 and 1.
class BoolExpr {
public:
  // Throws wudel::Error naming the position of a syntax error.
  static BoolExpr parse(const std::string& text);

  bool eval(const std::map<std::string, bool>& values) const;  // throws on an unassigned variable
  std::vector<std::string> variables() const;                  // sorted, unique
  // Bit i of the row index is inputs[i]; row r holds f at that assignment.
  std::vector<bool> truthTable(const std::vector<std::string>& inputs) const;
  const std::string& text() const { return text_; }

  struct Node;

private:
  std::shared_ptr<const Node> root_;
  std::string text_;
};

}  // namespace wudel
