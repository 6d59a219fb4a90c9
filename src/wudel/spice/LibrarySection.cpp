#include "wudel/spice/LibrarySection.h"

#include <filesystem>
#include <map>
#include <mutex>
#include <sstream>
#include <vector>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/Text.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

std::vector<std::string> tokens(const std::string& line) {
  std::istringstream ls(line);
  std::vector<std::string> tok;
  for (std::string t; ls >> t;) tok.push_back(t);
  return tok;
}

std::string unquote(std::string s) {
  if (s.size() >= 2 && (s.front() == '"' || s.front() == '\'')) s = s.substr(1, s.size() - 2);
  return s;
}

std::string absolute(const std::string& p, const std::string& dir) {
  fs::path path(unquote(p));
  if (path.is_relative()) path = fs::path(dir) / path;
  return path.lexically_normal().string();
}

std::string expand(const std::string& text, const std::string& dir, int depth);

// The lines of `.lib section` ... `.endl` in `file`, paths made absolute (memoised: the kit's
// library does not change while wudel runs).
std::string section(const std::string& file, const std::string& name, int depth) {
  static std::mutex mu;
  static std::map<std::string, std::string> memo;
  const std::string key = file + "#" + lower(name);
  {
    std::lock_guard<std::mutex> lock(mu);
    auto it = memo.find(key);
    if (it != memo.end()) return it->second;
  }
  if (depth > 8) throw Error("model library " + file + ": .lib sections nested deeper than 8");
  std::string text;
  try {
    text = readFile(file);
  } catch (const Error&) {
    throw Error("deck reads a model library that cannot be read: " + file);
  }
  std::istringstream in(text);
  std::string line, body;
  bool inside = false, found = false;
  while (std::getline(in, line)) {
    auto tok = tokens(line);
    std::string head = tok.empty() ? "" : lower(tok[0]);
    if (!inside) {
      if (head == ".lib" && tok.size() == 2 && lower(tok[1]) == lower(name)) inside = found = true;
      continue;
    }
    if (head == ".endl") break;
    body += line + "\n";
  }
  if (!found) throw Error("model library " + file + " has no section " + name);
  body = expand(body, fs::path(file).parent_path().string(), depth + 1);
  std::lock_guard<std::mutex> lock(mu);
  memo[key] = body;
  return body;
}

std::string expand(const std::string& text, const std::string& dir, int depth) {
  std::istringstream in(text);
  std::string line, out;
  while (std::getline(in, line)) {
    auto tok = tokens(line);
    std::string head = tok.empty() ? "" : lower(tok[0]);
    if (head == ".lib" && tok.size() == 3) {
      std::string file = absolute(tok[1], dir);
      out += "* " + line + ": the section's lines in place (spice/LibrarySection.h)\n";
      out += section(file, tok[2], depth);
      out += "* .endl " + tok[2] + "\n";
    } else if ((head == ".include" || head == ".inc") && tok.size() == 2) {
      out += tok[0] + " " + absolute(tok[1], dir) + "\n";
    } else {
      out += line + "\n";
    }
  }
  return out;
}

}  // namespace

std::string inlineLibrarySections(const std::string& deckText) {
  // Only `.lib` lines change; a deck's own relative includes resolve against its work folder as before.
  std::istringstream in(deckText);
  std::string line, out;
  bool any = false;
  while (std::getline(in, line)) {
    auto tok = tokens(line);
    if (tok.size() == 3 && lower(tok[0]) == ".lib") {
      const std::string file = unquote(tok[1]);
      if (fs::path(file).is_relative()) throw Error("deck: .lib path " + file + " is not absolute");
      out += "* " + line + ": the section's lines in place (spice/LibrarySection.h)\n";
      out += section(file, tok[2], 0);
      out += "* .endl " + tok[2] + "\n";
      any = true;
    } else {
      out += line + "\n";
    }
  }
  if (!any) return deckText;
  if (!deckText.empty() && deckText.back() != '\n') out.pop_back();
  return out;
}

}  // namespace wudel
