#include "wudel/spice/DeckTemplate.h"

#include <cstdlib>
#include <set>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/SourceDir.h"

namespace wudel {

std::string templatesDir() {
  const char* e = std::getenv("WUDEL_TEMPLATES");
  return (e && *e) ? e : sourceDir() + "/templates";
}

DeckTemplate DeckTemplate::load(const std::string& name) {
  std::string path = templatesDir() + "/" + name;
  std::string text;
  try {
    text = readFile(path);
  } catch (const Error&) {
    throw Error("deck template " + path + " cannot be read");
  }
  return fromText(std::move(text), name);
}

DeckTemplate DeckTemplate::fromText(std::string text, std::string name) {
  DeckTemplate t;
  t.text_ = std::move(text);
  t.name_ = std::move(name);
  // Fail on a malformed placeholder at load time, not at the first render.
  t.placeholders();
  return t;
}

std::vector<std::string> DeckTemplate::placeholders() const {
  std::vector<std::string> out;
  std::set<std::string> seen;
  size_t p = 0;
  while ((p = text_.find("{{", p)) != std::string::npos) {
    size_t e = text_.find("}}", p + 2);
    if (e == std::string::npos) throw Error("deck template " + name_ + ": unterminated {{");
    std::string key = text_.substr(p + 2, e - p - 2);
    if (key.empty() || key.find_first_of(" \n{") != std::string::npos)
      throw Error("deck template " + name_ + ": malformed placeholder {{" + key + "}}");
    if (seen.insert(key).second) out.push_back(key);
    p = e + 2;
  }
  return out;
}

std::string DeckTemplate::render(const DeckVars& vars) const {
  std::string out;
  out.reserve(text_.size() + 256);
  size_t p = 0;
  while (true) {
    size_t b = text_.find("{{", p);
    if (b == std::string::npos) { out.append(text_, p, std::string::npos); break; }
    size_t e = text_.find("}}", b + 2);
    out.append(text_, p, b - p);
    std::string key = text_.substr(b + 2, e - b - 2);
    auto it = vars.find(key);
    if (it == vars.end()) throw Error("deck template " + name_ + ": no value for {{" + key + "}}");
    out += it->second;
    p = e + 2;
  }
  return out;
}

}  // namespace wudel
