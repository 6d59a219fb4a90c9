// wudel <subcommand> --config FILE --out DIR [--jobs N]
#include <chrono>
#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <filesystem>
#include <string>

#include "wudel/cli/Command.h"
#include "wudel/config/Config.h"
#include "wudel/extract/NetlistSource.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/Engine.h"
#include "wudel/spice/NgspiceProcess.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

using namespace wudel;

namespace {

void onInterrupt(int) { cancelAllNgspice(); }

void usage(FILE* f) {
  std::fprintf(f, "usage: wudel <subcommand> [--config FILE] [--out DIR] [--jobs N]\n\nsubcommands:\n");
  for (auto& c : commands()) std::fprintf(f, "  %-9s %s\n", c.name.c_str(), c.summary.c_str());
  std::fprintf(f, "  %-9s %s\n", "all", "every subcommand above in order but the studies (the main job)");
  std::fprintf(f, "\ndefaults: --config configs/first_set.yaml --out out --jobs from the config (2)\n");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2 || !std::strcmp(argv[1], "--help") || !std::strcmp(argv[1], "-h")) {
    usage(argc < 2 ? stderr : stdout);
    return argc < 2 ? 2 : 0;
  }
  std::string sub = argv[1];
  const Command* cmd = nullptr;
  for (auto& c : commands())
    if (c.name == sub) cmd = &c;
  if (!cmd && sub != "all") {
    std::fprintf(stderr, "wudel: unknown subcommand '%s' (try wudel --help)\n", sub.c_str());
    return 2;
  }
  std::string configPath = "configs/first_set.yaml", outDir = "out";
  int jobs = 0;
  for (int i = 2; i < argc; ++i) {
    std::string a = argv[i];
    auto value = [&](const char* opt) -> std::string {
      if (i + 1 >= argc) {
        std::fprintf(stderr, "wudel %s: %s needs a value\n", sub.c_str(), opt);
        std::exit(2);
      }
      return argv[++i];
    };
    if (a == "--help" || a == "-h") {
      std::printf("usage: wudel %s [--config FILE] [--out DIR] [--jobs N]\n%s\n", sub.c_str(),
                  cmd ? (cmd->summary + "\n" + cmd->help).c_str()
                      : "Runs every subcommand in order; a rerun resumes from the cache.");
      return 0;
    } else if (a == "--config") configPath = value("--config");
    else if (a == "--out") outDir = value("--out");
    else if (a == "--jobs") {
      std::string v = value("--jobs");
      char* end = nullptr;
      long j = std::strtol(v.c_str(), &end, 10);
      if (*end || j < 1 || j > 256) {
        std::fprintf(stderr, "wudel %s: --jobs: %s: must be an integer from 1 to 256\n", sub.c_str(), v.c_str());
        return 2;
      }
      jobs = static_cast<int>(j);
    } else {
      std::fprintf(stderr, "wudel %s: unknown option '%s'\n", sub.c_str(), a.c_str());
      return 2;
    }
  }

  try {
    RunContext ctx;
    ctx.config = loadConfig(configPath);
    if (jobs) ctx.config.jobs = jobs;
    requireForStep(ctx.config, sub);
    Kit kit = Kit(ctx.config.pdkRoot).withLibrary(ctx.config.library);
    ctx.kit = &kit;
    ctx.outDir = outDir;
    std::unique_ptr<Engine> engine;
    if (sub != "check") {
      if (std::filesystem::exists(outDir) && !std::filesystem::is_directory(outDir))
        throw Error("--out: " + outDir + ": exists and is not a folder (nothing was written)");
      ngspiceVersion();  // fails early, before any output, when ngspice is missing
      makeDirs(outDir);
      std::string cacheDir = ctx.config.cacheDir.empty() ? outDir + "/cache" : ctx.config.cacheDir;
      makeDirs(cacheDir);
      // Probe that the output folder takes a write now rather than after an hour of simulation.
      writeFileAtomic(outDir + "/.wudel-write-probe", "ok\n");
      std::filesystem::remove(outDir + "/.wudel-write-probe");
      // The cells' netlist as the configuration chooses it: decks include kit.cellNetlist() alone.
      kit = netlistSource(kit, ctx.config, outDir, cacheDir);
      engine = std::make_unique<Engine>(kit, cacheDir, outDir + "/work", ctx.config.jobs);
      ctx.engine = engine.get();
      std::signal(SIGINT, onInterrupt);
      std::signal(SIGTERM, onInterrupt);
    }
    auto t0 = std::chrono::steady_clock::now();
    // What the run cost, for bench/run.sh and for seeing that a rerun resumed from the cache.
    auto printStats = [&](const char* name) {
      if (!ctx.engine) return;
      const EngineStats& s = ctx.engine->stats();
      std::fprintf(stderr, "wudel %s: %.0f s, %ld ngspice calls, %ld cache hits, %ld points simulated, %.1f s ngspice CPU\n",
                   name,
                   std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(),
                   s.ngspiceCalls.load(), s.cacheHits.load(), s.pointsSimulated.load(), s.cpuMillis.load() / 1000.0);
    };
    if (cmd) {
      int rc = cmd->run(ctx);
      printStats(sub.c_str());
      return rc;
    }
    // A step that fails does not stop the job: the report after it lists what is missing. Every
    // step's status counts (allExitCode): a report that fails after a failing verify fails the job.
    std::vector<StepExit> steps;
    for (auto& c : commands()) {
      if (c.name == "check" || !c.inAll) continue;
      std::fprintf(stderr, "wudel all: %s\n", c.name.c_str());
      steps.push_back({c.name, c.run(ctx)});
      if (steps.back().code != 0)
        std::fprintf(stderr, "wudel all: %s ended with exit status %d\n", c.name.c_str(), steps.back().code);
    }
    const int rc = allExitCode(steps);
    printStats("all");
    return rc;
  } catch (const Error& e) {
    std::fprintf(stderr, "wudel %s: %s\n", sub.c_str(), e.what());
    return 1;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "wudel %s: internal error: %s\n", sub.c_str(), e.what());
    return 1;
  }
}
