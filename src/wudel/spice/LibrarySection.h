#pragma once
#include <string>

namespace wudel {

// A deck's `.lib FILE SECTION` lines replaced by that section's own lines, their relative
// .include / .lib paths made absolute against FILE's folder: what ngspice does with them, done
// before it runs. Why: ngspice 45 reads every section's includes of FILE to find one section, and
// the kit's combined/sky130.lib.spice has 19 sections that each include the 2 MB models_fet.spice
// (a deck that loads the tt section and one inv_1: 4.4 s of CPU through `.lib`, 0.36 s with the
// section's lines in place). The models read, and so every value, are the same.
// A FILE that cannot be read or has no such section is an error naming both.
std::string inlineLibrarySections(const std::string& deckText);

}  // namespace wudel
