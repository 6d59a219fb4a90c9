// wudel verify: the proof (the design notes, section "The proof we owe"). Each check appends rows to
// DIR/verify/summary.csv (name, figure, bound, comparison, pass), and DIR/verify/families.csv lists
// the families the configuration's summary must hold; the command fails when any row fails.
#include <cmath>
#include <cstdio>
#include <filesystem>

#include "wudel/cli/Command.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/liberty/LoadModelNote.h"
#include "wudel/liberty/OurLibrary.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/Families.h"
#include "wudel/verify/PathCheck.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/ToolChecks.h"
#include "wudel/verify/VerifyChecks.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

int runVerify(RunContext& ctx) {
  const std::string summary = ctx.outDir + "/verify/summary.csv";
  auto corners = ctx.config.corners();
  // Every configured corner's merged library, ours and whole, before any check: a missing, damaged or
  // foreign one stops the proof with its name rather than thinning it.
  std::vector<Corner> withLib;
  for (auto& c : corners) {
    requireOurLibrary(ctx.outDir + "/lib/" + c.name() + ".lib", c, ctx.config.library);
    withLib.push_back(c);
  }
  // The off-grid runs follow the configuration's load model: its libraries must hold that one.
  for (auto& c : corners) requireLoadModel(ctx.outDir + "/lib/" + c.name() + ".lib", ctx.config.loadModel);
  // What the configuration's proof must hold, written before any check runs, so that CI fails a
  // summary that lacks a family whichever check stopped short of it.
  makeDirs(ctx.outDir + "/verify");
  writeFileAtomic(ctx.outDir + "/verify/families.csv",
                  familiesCsv(expectedFamilies(ctx.config, [&](const std::string& c) { return ctx.kit->hasShippedLiberty(c); })));

  verifyToolChecks(ctx, withLib, summary);
  verifyPower(ctx, withLib, summary);
  verifyPath(ctx, withLib, summary);
  verifyPaths(ctx, withLib, summary);
  verifyWirePaths(ctx, withLib, summary);
  verifyPocvPath(ctx, withLib, summary);
  verifyHeldOut(ctx, withLib, summary);
  verifySenses(ctx, withLib, summary);
  verifyNetlists(ctx, summary);
  verifyIndependent(ctx, withLib, summary);
  verifyIndependentLvf(ctx, summary);
  verifyLvfNominal(ctx, summary);
  verifyPlayback(ctx, summary);
  verifyFigures(ctx, withLib, summary);

  auto rows = readSummary(summary);
  int failed = 0;
  for (auto& r : rows) {
    std::printf("%-60s %12.5g %10.5g  %s\n", r.name.c_str(), r.figure, r.bound, r.pass ? "pass" : "FAIL");
    failed += r.pass ? 0 : 1;
  }
  std::printf("verify: %zu checks, %d failed (%s)\n", rows.size(), failed, summary.c_str());
  if (failed) {
    std::fprintf(stderr, "wudel verify: %d of %zu checks failed, see %s\n", failed, rows.size(), summary.c_str());
    return kChecksFailedExit;
  }
  return 0;
}

// One family of verify's checks alone, on the corners whose merged library char wrote, into a
// summary of its own (verify's is left alone): `paths` and `wires`.
template <class Check>
int runAlone(RunContext& ctx, const std::string& name, Check check) {
  const std::string summary = ctx.outDir + "/verify/" + name + "_summary.csv";
  std::vector<Corner> withLib;
  for (auto& c : ctx.config.corners())
    if (fs::exists(ctx.outDir + "/lib/" + c.name() + ".lib")) withLib.push_back(c);
  if (withLib.empty()) throw Error("no merged library under " + ctx.outDir + "/lib: run wudel char first");
  makeDirs(ctx.outDir + "/verify");
  std::filesystem::remove(summary);
  check(ctx, withLib, summary);
  int failed = 0;
  for (auto& r : readSummary(summary)) failed += r.pass ? 0 : 1;
  std::printf("%s: %d rows failed (%s)\n", name.c_str(), failed, summary.c_str());
  return failed ? kChecksFailedExit : 0;
}

// The path gates alone, for studies of many corners (bench/predriver_study.sh) where the rest of
// the proof is not wanted; the same rows and files as verify's.
int runPaths(RunContext& ctx) { return runAlone(ctx, "paths", verifyPaths); }

const CommandRegistrar pathsReg({"paths",
                                 "study: the path gates alone, declared edge and real pre-drivers (not in all)",
                                 "Writes DIR/verify/paths.csv, DIR/verify/paths_predriver.csv and their rows in\n"
                                 "DIR/verify/paths_summary.csv (verify's summary is left alone). Needs DIR/lib.",
                                 runPaths, 61, false});

// The wire paths alone: the same rows and file as verify's, for a run of the wire check on its own.
int runWires(RunContext& ctx) { return runAlone(ctx, "wires", verifyWirePaths); }

const CommandRegistrar wiresReg({"wires",
                                 "study: the wire paths alone, SPEF and SDF through OpenSTA against ngspice (not in all)",
                                 "Writes DIR/verify/wire_paths.csv and its rows in DIR/verify/wires_summary.csv\n"
                                 "(verify's summary is left alone). Needs DIR/lib.",
                                 runWires, 63, false});

const CommandRegistrar reg({"verify",
                            "the proof: tool reads, shipped-corner medians, held-out runs, the path checks (nominal, statistical), the written senses and the simulated netlists against the kit's, the independent check, the report's figures against decks of their own",
                            "Writes DIR/verify/summary.csv (name,figure,bound,comparison,pass) and DIR/verify/families.csv\n"
                            "(family,corner,prefix: the rows the configuration's proof must hold); exit 3 when a check fails, 1 when the run fails.",
                            runVerify, 60});

}  // namespace

}  // namespace wudel
