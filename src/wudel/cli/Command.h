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
                          // compare 40, mc 50, verify 60, energy 65, mult 67, report 70
};

// All registered subcommands in the order `wudel all` runs them.
const std::vector<Command>& commands();

// Each part registers its subcommand from its own file:
//   static const CommandRegistrar reg({"logic", "...", "...", runLogic, 20});
struct CommandRegistrar {
  explicit CommandRegistrar(Command c);
};

}  // namespace wudel
