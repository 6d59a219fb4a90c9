#include <algorithm>
#include <cstdio>

#include "wudel/cli/Command.h"

namespace wudel {

namespace {
std::vector<Command>& registry() {
  static std::vector<Command> list;
  return list;
}

int runCheck(RunContext& ctx) {
  for (auto& c : ctx.config.corners()) std::printf("%s\n", c.name().c_str());
  // cells: all_combinational names the cells it leaves out, on stderr beside the corners.
  for (auto& l : ctx.config.leftOut) std::fprintf(stderr, "left out: %s: %s\n", l.cell.c_str(), l.reason.c_str());
  if (!ctx.config.leftOut.empty())
    std::fprintf(stderr, "cells: %zu taken, %zu left out\n", ctx.config.cells.size(), ctx.config.leftOut.size());
  return 0;
}

const CommandRegistrar regCheck({"check", "validate the configuration and the kit, then print the corners",
                                 "Writes nothing; prints one line per corner (and on stderr each cell all_combinational leaves out).", runCheck, 0});
}  // namespace

CommandRegistrar::CommandRegistrar(Command c) {
  auto& r = registry();
  r.push_back(std::move(c));
  std::stable_sort(r.begin(), r.end(), [](const Command& a, const Command& b) { return a.order < b.order; });
}

const std::vector<Command>& commands() { return registry(); }

int allExitCode(const std::vector<StepExit>& steps) {
  auto judgesChecks = [](const std::string& step) { return step == "verify" || step == "mult"; };
  bool checksFailed = false;
  for (auto& s : steps) {
    if (s.code == 0) continue;
    if (s.code == kChecksFailedExit && judgesChecks(s.step)) checksFailed = true;
    else return s.code == kChecksFailedExit ? 1 : s.code;
  }
  return checksFailed ? kChecksFailedExit : 0;
}

}  // namespace wudel
