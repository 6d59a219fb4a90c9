#include <cstdio>

#include "wudel/cli/Command.h"
#include "wudel/device/DeviceCsv.h"
#include "wudel/device/DeviceRun.h"
#include "wudel/util/Files.h"

namespace wudel {

namespace {
int runDevice(RunContext& ctx) {
  auto results = characteriseDevices(ctx.config, *ctx.kit, *ctx.engine);
  makeDirs(ctx.outDir + "/device");
  writeFileAtomic(ctx.outDir + "/device/params.csv", deviceParamsCsv(results));
  writeFileAtomic(ctx.outDir + "/device/fits.csv", deviceFitsCsv(results));
  int failed = 0;
  std::string first;
  for (auto& r : results)
    if (!r.ok && failed++ == 0) first = r.sweep.model + " " + r.sweep.process + " " + std::to_string(r.sweep.tempC) + ": " + r.reason;
  if (failed) {
    std::fprintf(stderr, "wudel device: %d of %zu sweeps failed extraction or fit; first: %s\n", failed, results.size(),
                 first.c_str());
    return 1;
  }
  return 0;
}

const CommandRegistrar reg({"device", "I-V sweeps of the cells' devices: Vth, m, DIBL, and model fits",
                            "Writes DIR/device/params.csv (vth_v, the one threshold: constant current on the Vgs = Vds "
                            "sweep; beside it Vth by constant current at two drain biases and by max gm, swing, m, DIBL "
                            "per device/process/temperature/width) and DIR/device/fits.csv (Shockley, alpha-power and "
                            "subthreshold fits, each on the data it describes, with its window, point count and residual, "
                            "and median and worst relative current error per region of Vgs = Vds).",
                            runDevice, 10});
}  // namespace

}  // namespace wudel
