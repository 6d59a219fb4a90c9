#pragma once
#include <cstdlib>
#include <filesystem>
#include <string>

#include "TestPaths.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/logic/Arc.h"
#include "wudel/spice/Engine.h"

namespace wudel::test {

// What a test that runs decks needs: the kit, its tt_025C_1v80 header (the measurement
// conventions), its cell netlist, and an engine with cache and work folders in a fresh folder of
// the test's own (freshDir(name)), removed at the end; WUDEL_KEEP_WORK=1 keeps it, where each deck
// runs alone with `ngspice -b`.
struct Rig {
  Kit kit = test::kit();
  LibertyHeader header = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  CellNetlist netlist = CellNetlist::readFile(kit.cellNetlist());
  std::string dir;
  Engine engine;
  explicit Rig(const std::string& name, int workers = 2)
      : dir(freshDir(name)), engine(kit, dir + "/cache", dir + "/work", workers) {}
  ~Rig() {
    if (!std::getenv("WUDEL_KEEP_WORK")) std::filesystem::remove_all(dir);
  }
  Rig(const Rig&) = delete;
  Rig& operator=(const Rig&) = delete;
};

// inv_1's one arc, A -> Y, negative_unate: the arc most tests characterise.
inline Arc inv1Arc() {
  Arc a;
  a.cell = "sky130_fd_sc_hd__inv_1";
  a.relatedPin = "A";
  a.pin = "Y";
  a.timingSense = "negative_unate";
  return a;
}

}  // namespace wudel::test
