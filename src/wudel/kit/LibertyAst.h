#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace wudel {

// A Liberty file as written: groups with simple attributes (name : value;), complex attributes
// (name(a, b, ...);) and child groups, each in file order. Values keep their text (quotes removed)
// so that a header can be written back exactly as read.
struct LibertyStatement {
  enum class Kind { Simple, Complex };
  Kind kind;
  std::string name;
  std::vector<std::string> values;  // one for Simple; the arguments for Complex
  std::string rawValue;             // the text between ':' and ';' (Simple) as written
};

struct LibertyGroup {
  std::string type;                 // library, cell, pin, timing, cell_rise, ...
  std::vector<std::string> args;    // ("sky130_fd_sc_hd__inv_1")
  std::vector<LibertyStatement> statements;
  std::vector<std::unique_ptr<LibertyGroup>> groups;
  // Order of statements and groups as they appeared: index into statements (>=0) or ~index into groups.
  std::vector<long> order;
  // Byte offsets in the parsed text: the group's type name and its closing '}' (for patching a
  // written file in place, e.g. adding LVF groups to a timing group).
  size_t beginOffset = 0, endOffset = 0;

  const LibertyStatement* find(const std::string& name) const;
  std::string value(const std::string& name, const std::string& fallback = "") const;
  std::vector<const LibertyGroup*> children(const std::string& type) const;
  const LibertyGroup* child(const std::string& type, const std::string& arg0 = "") const;
};

// Parses a whole Liberty file. headerOnly stops before the first cell group (fast path for the header).
// Throws wudel::Error with file and line on a syntax error.
std::unique_ptr<LibertyGroup> parseLiberty(const std::string& text, const std::string& sourceName,
                                           bool headerOnly = false);
std::unique_ptr<LibertyGroup> parseLibertyFile(const std::string& path, bool headerOnly = false);

// "0.1, 0.2, 0.3" -> {0.1, 0.2, 0.3}
std::vector<double> parseLibertyList(const std::string& s);

}  // namespace wudel
