#include "wudel/device/DeviceRun.h"

#include "wudel/config/Config.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"

namespace wudel {

DeviceResult analyseSweep(DeviceSweep sweep) {
  DeviceResult r;
  r.sweep = std::move(sweep);
  try {
    r.params = extractDeviceParams(r.sweep);
    r.fits = fitDeviceModels(r.sweep, r.params);
    r.ok = true;
  } catch (const Error& e) {
    r.reason = e.what();
    r.params = {};
    r.fits = {};
  }
  if (r.sweep.flaggedPoints > 0) {
    // A sweep with holes still extracts from the points it has; say so beside the numbers.
    std::string note = std::to_string(r.sweep.flaggedPoints) + " flagged points: " + r.sweep.flagReason;
    r.reason = r.reason.empty() ? note : r.reason + "; " + note;
  }
  return r;
}

std::vector<DeviceResult> characteriseDevices(const Config& config, const Kit& kit, Engine& engine) {
  auto netlist = CellNetlist::readFile(kit.cellNetlist());
  auto plans = devicePlans(netlist, config.cells);
  struct Key {
    size_t plan;
    std::string process;
    double tempC;
  };
  std::vector<Key> keys;
  std::vector<DeckJob> jobs;
  for (size_t k = 0; k < plans.size(); ++k)
    for (auto& proc : config.processes)
      for (double t : config.deviceTemps()) {
        keys.push_back({k, proc, t});
        jobs.push_back(ivSweepJob(plans[k], kit.combinedLib(), proc, t));
      }
  auto decks = engine.runAll(jobs, "device I-V");
  std::vector<DeviceResult> out;
  for (size_t i = 0; i < jobs.size(); ++i)
    for (auto& s : ivSweepResult(plans[keys[i].plan], keys[i].process, keys[i].tempC, decks[i]))
      out.push_back(analyseSweep(std::move(s)));
  return out;
}

}  // namespace wudel
