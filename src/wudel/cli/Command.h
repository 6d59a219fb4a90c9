#pragma once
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
};

struct Command {
  std::string name;
  std::string summary;    // one line for --help
  std::string help;       // what it writes
  std::function<int(RunContext&)> run;
};

// All subcommands in the order `wudel all` runs them.
const std::vector<Command>& commands();

}  // namespace wudel
