#pragma once
#include <chrono>
#include <functional>
#include <string>
#include <vector>

#include "wudel/config/Config.h"

namespace wudel {

class Engine;
class Kit;

// What every subcommand gets: the validated configuration, the output folder (created only
// after the configuration was accepted), and the shared deck engine.
struct RunContext {
  Config config;
  std::string outDir;
  const Kit* kit = nullptr;
  Engine* engine = nullptr;
  // When this wudel process began: the report states the main job's wall time from it.
  std::chrono::steady_clock::time_point started = std::chrono::steady_clock::now();
};

struct Command {
  std::string name;
  std::string summary;    // one line for --help
  std::string help;       // what it writes
  std::function<int(RunContext&)> run;
  int order = 0;          // place in `wudel all`: check 0, device 10, logic 20, char 30,
                          // compare 40, mc 50, energy 55, verify 60, mult 67, report 70
  bool inAll = true;      // false: a study run by hand (edges), never part of the main job
};

// Exit status 3: the step ran to its end and some of its proof checks failed (they are rows of
// verify/summary.csv, judged against UNMET.md by scripts/unmet_check.sh). Only verify and mult
// may end so; any other non-zero status is a step that failed to run.
constexpr int kChecksFailedExit = 3;

// One step of `wudel all` and how it ended.
struct StepExit {
  std::string step;
  int code = 0;
};

// The exit status of `wudel all` from every step's: the first failure to run (a code other than 0,
// or 3 from a step that has no checks), else 3 when a step's checks failed, else 0. A step that fails
// after another's checks failed must not hide behind that 3.
int allExitCode(const std::vector<StepExit>& steps);

// All registered subcommands in the order `wudel all` runs them.
const std::vector<Command>& commands();

// Each part registers its subcommand from its own file:
//   static const CommandRegistrar reg({"logic", "...", "...", runLogic, 20});
struct CommandRegistrar {
  explicit CommandRegistrar(Command c);
};

}  // namespace wudel
