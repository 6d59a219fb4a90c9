// The proof's planted faults in the test suite: the rise/fall swap and the doubled-L netlist fault,
// planted by the same functions `wudel verify` uses, each push the a21oi_2 figure beyond the off-grid
// check's 5 % bound, while the unfaulted comparison on the same points stays far inside it. The
// points here are not held out at all: they sit on the table's own grid, so the unfaulted error is
// the simulator's repeatability alone and any excess is the fault's.
#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>

#include "TestPaths.h"
#include "wudel/char/CellArcs.h"
#include "wudel/char/NldmCharacteriser.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Files.h"
#include "wudel/verify/HeldOut.h"
#include "wudel/verify/PlantedFaults.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

const std::string kA21oi = "sky130_fd_sc_hd__a21oi_2";
const Corner kLow{"tt", 25, 0.35};
const double kBound = 0.05;  // the off-grid check's bound, which each fault must leave

struct FaultRig {
  Kit kit = test::kit();
  LibertyHeader header = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  CellNetlist netlist = CellNetlist::readFile(kit.cellNetlist());
  std::string dir;
  FaultRig() {
    auto d = fs::temp_directory_path() / ("wudel-faults-" + std::to_string(::getpid()));
    fs::remove_all(d);
    fs::create_directories(d);
    dir = d.string();
  }
  ~FaultRig() { fs::remove_all(dir); }

  // Every a21oi_2 arc at 0.35 V at one slew and two loads inside the subthreshold table range.
  std::vector<ArcTables> characterise(const Kit& k, const CellNetlist& n, const std::string& tag) {
    Engine engine(k, dir + "/cache-" + tag, dir + "/work-" + tag, 2);
    std::vector<NldmRequest> req;
    for (auto& a : cellArcs(n.cell(kA21oi)).arcs) req.push_back({a, kLow, {3.0}, {0.002, 0.02}});
    return characteriseNldm(engine, k, n, header, req, "faults " + tag);
  }
};

}  // namespace

TEST(PlantedFaults, SwapAndDoubledLengthOnA21oi2LeaveTheHeldOutBound) {
  FaultRig r;
  auto tables = r.characterise(r.kit, r.netlist, "nominal");
  ASSERT_EQ(tables.size(), 3u);  // A1, A2, B1 -> Y
  for (auto& t : tables)
    for (auto& [name, table] : t.tables) ASSERT_TRUE(table.complete()) << t.arc.relatedPin << " " << name;

  // Unfaulted: a fresh engine (no shared cache) re-measures the same points.
  auto direct = r.characterise(r.kit, r.netlist, "direct");
  double clean = worstHeldOutError(compareHeldOut(direct, tables, kLow), kA21oi, "");
  EXPECT_LT(clean, 0.001);

  auto swapped = tables;
  const Arc& arc = plantRiseFallSwap(swapped);
  double swapErr = worstHeldOutError(compareHeldOut(direct, swapped, kLow), kA21oi, arc.relatedPin);
  EXPECT_GT(swapErr, kBound) << "swap on " << arc.relatedPin;

  std::string faultyPath = r.dir + "/a21oi_2_a1_double_l.spice";
  writeFileAtomic(faultyPath, plantA21oiA1DoubleLength(readFile(r.kit.cellNetlist())));
  Kit faultyKit = r.kit.withCellNetlist(faultyPath);
  CellNetlist faultyNetlist = CellNetlist::readFile(faultyPath);
  auto faulty = r.characterise(faultyKit, faultyNetlist, "double-l");
  double lengthErr = worstHeldOutError(compareHeldOut(faulty, tables, kLow), kA21oi, "A1");
  EXPECT_GT(lengthErr, kBound);
  std::printf("a21oi_2 at 0.35 V: unfaulted %.3g %%, swap on %s %.1f %%, doubled L on A1 %.1f %%\n", 100 * clean,
              arc.relatedPin.c_str(), 100 * swapErr, 100 * lengthErr);
}

TEST(PlantedFaults, LengthFaultDoublesOnlyTheA1Nfets) {
  Kit kit = test::kit();
  std::string text = readFile(kit.cellNetlist());
  auto nominal = CellNetlist::parse(text, "kit");
  auto faulty = CellNetlist::parse(plantA21oiA1DoubleLength(text), "faulty");
  auto& a = nominal.cell(kA21oi).transistors;
  auto& b = faulty.cell(kA21oi).transistors;
  ASSERT_EQ(a.size(), b.size());
  int doubled = 0;
  for (size_t i = 0; i < a.size(); ++i) {
    bool target = a[i].isNmos() && a[i].gate == "A1";
    EXPECT_DOUBLE_EQ(b[i].lUm, target ? 2 * a[i].lUm : a[i].lUm) << a[i].name;
    EXPECT_DOUBLE_EQ(b[i].wUm, a[i].wUm) << a[i].name;
    doubled += target;
  }
  EXPECT_EQ(doubled, 2);  // a21oi_2: two A1 nfets, one per pull-down stack
  // Every other cell is untouched.
  EXPECT_EQ(faulty.cell("sky130_fd_sc_hd__a21oi_1").text, nominal.cell("sky130_fd_sc_hd__a21oi_1").text);
}
