#pragma once
#include <map>
#include <string>
#include <vector>

namespace wudel {

using DeckVars = std::map<std::string, std::string>;

// A SPICE deck template under templates/: plain ngspice text with {{NAME}} placeholders,
// that runs alone with `ngspice -b` once they are filled in.
class DeckTemplate {
public:
  static DeckTemplate load(const std::string& name);  // "arc_nldm.sp" under templatesDir()
  static DeckTemplate fromText(std::string text, std::string name);

  // Throws wudel::Error naming the first placeholder that has no value.
  std::string render(const DeckVars& vars) const;
  std::vector<std::string> placeholders() const;
  const std::string& name() const { return name_; }
  const std::string& text() const { return text_; }

private:
  std::string name_, text_;
};

// $WUDEL_TEMPLATES, else <source tree>/templates.
std::string templatesDir();

}  // namespace wudel
