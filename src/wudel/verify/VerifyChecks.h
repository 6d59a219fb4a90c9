#pragma once
#include <string>
#include <vector>

#include "wudel/cli/Command.h"
#include "wudel/config/Corner.h"

namespace wudel {

// Each check of `wudel verify` upserts its rows into the summary file.
// Proof 4: OpenSTA reads every written Liberty with no error and no warning; Yosys maps a 4-bit adder.
void verifyToolChecks(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);
// Proof 3: sta/path4.v timed by OpenSTA against the transistor-level chain, within 10 %.
void verifyPath(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary);

// index_1 and index_2 of the first cell_rise table of `cell` in a Liberty file.
void libraryIndex(const std::string& libPath, const std::string& cell, std::vector<double>& index1,
                  std::vector<double>& index2);

}  // namespace wudel
