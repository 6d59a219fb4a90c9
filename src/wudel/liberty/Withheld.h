#pragma once
#include <string>
#include <vector>

namespace wudel {

// An entry of a library that its check has not passed, so the writer leaves it out and says why in
// a comment where it would have stood. The proof gives the list; a library never ships a value that
// its check found wrong or that no check has judged yet.
struct Withheld {
  std::string cell;    // sky130_fd_sc_hd__inv_1, or "*" for every cell
  std::string entry;   // "lvf": every ocv_* group of the cell; "lvf A->Y": those of one arc
  std::string corner;  // tt_025C_0v35, or "*" for every corner
  std::string reason;  // one line, written into the library's comment
};

// The first entry of `list` that withholds `entry` of `cell` at `corner`, or nullptr.
const Withheld* findWithheld(const std::vector<Withheld>& list, const std::string& cell, const std::string& entry,
                             const std::string& corner);

}  // namespace wudel
