#include <cstdio>

#include "wudel/cli/Command.h"
#include "wudel/spice/Engine.h"

namespace wudel {

// Each part registers its subcommand here, in the order `wudel all` runs them.
const std::vector<Command>& commands() {
  static const std::vector<Command> list = {
      {"check", "validate the configuration and the kit, then print the corners",
       "Writes nothing; prints one line per corner.",
       [](RunContext& ctx) {
         for (auto& c : ctx.config.corners()) std::printf("%s\n", c.name().c_str());
         return 0;
       }},
  };
  return list;
}

}  // namespace wudel
