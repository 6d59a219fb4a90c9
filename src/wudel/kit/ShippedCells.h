#pragma once
#include <string>
#include <vector>

#include "wudel/kit/LibertyAst.h"

namespace wudel {

// The combinational cells a shipped library times: every cell group that holds a timing group in
// one of its pins and no ff, latch, ff_bank, latch_bank or statetable group (those hold state and
// are timed by setup, hold and clock arcs the characteriser does not measure). Full names, in the
// library's order. A cell without any timing group (fill, tap, decap, diode, the tie conb_1) is none.
std::vector<std::string> shippedCombinationalCells(const LibertyGroup& library);

}  // namespace wudel
