// The path gates of wudel verify: src/wudel/verify/PathGates.h.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <sstream>

#include "PathGateEdges.h"
#include "TestPaths.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/mult/GateNetlist.h"
#include "wudel/mult/MultPathCheck.h"
#include "wudel/spice/Engine.h"
#include "wudel/util/Error.h"
#include "wudel/config/Spec.h"
#include "wudel/verify/PathGates.h"
#include "wudel/verify/PreDriver.h"
#include "wudel/verify/ToolProcess.h"
#include "wudel/verify/VerifyChecks.h"

using namespace wudel;

namespace {

const std::string P = "sky130_fd_sc_hd__";

// An X line read back by the kit subckt's port order: instance -> (cell, port -> node).
struct SpiceInstance {
  std::string cell;
  std::map<std::string, std::string> nodes;
};

std::map<std::string, SpiceInstance> readXLines(const std::string& text, const CellNetlist& cells) {
  std::map<std::string, SpiceInstance> out;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    std::istringstream ls(line);
    std::vector<std::string> f;
    for (std::string w; ls >> w;) f.push_back(w);
    if (f.empty()) continue;
    EXPECT_EQ(f[0][0], 'X') << line;
    SpiceInstance s;
    s.cell = f.back();
    auto& ports = cells.cell(s.cell).ports;
    EXPECT_EQ(ports.size() + 2, f.size()) << line;
    for (size_t i = 0; i < ports.size() && i + 1 < f.size(); ++i) s.nodes[ports[i]] = f[i + 1];
    out[f[0].substr(1)] = s;
  }
  return out;
}

bool isOutputPin(const std::string& pin) { return pin == "Y" || pin == "X"; }


}  // namespace

// (1) One description, two netlists: the Verilog OpenSTA reads (parsed back) and the X lines the
// deck holds name the same instances, cells, nets and supplies, and every node drives F inv_1-or-
// next-stage inputs; the kit's Liberty functions say the held side pins sensitise each stage in
// the sense the description states.
TEST(PathGates, VerilogAndSpiceTwinAgreeAtFanouts124) {
  auto kit = test::kit();
  auto cells = CellNetlist::readFile(kit.cellNetlist());
  auto fns = CellFunctions::fromLiberty(kit.shippedLiberty("tt_025C_1v80"));
  for (auto& path : {chainPath(), inv5Path()}) {
    for (int F : {1, 2, 4}) {
      SCOPED_TRACE(path.name + " fo" + std::to_string(F));
      auto nl = pathNetlist(path, F);
      auto verilog = GateNetlist::parse(pathVerilog(nl), nl.module);
      auto spice = readXLines(multInstances(nl, cells), cells);
      EXPECT_EQ(verilog.module, path.name + "_fo" + std::to_string(F));
      EXPECT_EQ(verilog.outputs, std::vector<std::string>{"y"});
      ASSERT_EQ(verilog.instances.size(), spice.size());
      size_t internal = path.stages.size() - 1;
      size_t extra = internal * (F - 1) + (path.outputDrivesFanout ? F : 0);
      EXPECT_EQ(verilog.instances.size(), path.stages.size() + extra);
      std::map<std::string, int> receivers;   // net -> input pins on it (Verilog side)
      for (auto& g : verilog.instances) {
        auto it = spice.find(g.name);
        ASSERT_NE(it, spice.end()) << g.name << " is in the Verilog only";
        EXPECT_EQ(it->second.cell, g.cell) << g.name;
        auto& sub = cells.cell(g.cell);
        for (auto& port : sub.ports) {
          auto& node = it->second.nodes.at(port);
          if (sub.isSupply(port)) {
            EXPECT_EQ(node, port == "VPWR" || port == "VPB" ? "vpwr" : "vgnd") << g.name << "." << port;
            continue;
          }
          ASSERT_TRUE(g.pins.count(port)) << g.name << "." << port << " is unconnected in the Verilog";
          EXPECT_EQ(node, spiceNode(g.pins.at(port))) << g.name << "." << port;
          if (!isOutputPin(port)) ++receivers[g.pins.at(port)];
        }
      }
      for (size_t k = 1; k <= internal; ++k) EXPECT_EQ(receivers["n" + std::to_string(k)], F) << "n" << k;
      EXPECT_EQ(receivers["y"], path.outputDrivesFanout ? F : 0);
      EXPECT_EQ(receivers["a"], 1);
      // The path is sensitised: a's edge toggles every stage output, y in the stated sense.
      GateEvaluator ev(verilog, fns);
      std::map<std::string, bool> in = {{"tie1", true}, {"tie0", false}};
      in["a"] = false;
      for (auto& p : verilog.inputs) ASSERT_TRUE(in.count(p)) << p;
      auto v0 = ev.eval(in);
      in["a"] = true;
      auto v1 = ev.eval(in);
      EXPECT_NE(v1.at("y"), path.inverts());
      EXPECT_NE(v0.at("y"), v1.at("y"));
      for (size_t k = 1; k <= internal; ++k) EXPECT_NE(v0.at("n" + std::to_string(k)), v1.at("n" + std::to_string(k)));
    }
  }
  EXPECT_TRUE(chainPath().inverts());
  EXPECT_TRUE(inv5Path().inverts());
}

// (2) A real small run: inv5 at fanout 2, tt, 25 C, 1.80 V, timed by OpenSTA with an inv_1
// library this test writes with `wudel char` on configs/ci.yaml's grid (tests/cases/configs/
// paths_inv1.yaml), against ngspice of the same netlist. The issue measured the same path at
// +7.9 / +7.6 % (fanout 1) and +6.2 / +5.8 % (fanout 4) with ramp-measured tables at 1.80 V: the
// lumped pin capacitance against real receiving gates. Measured here: +5.4 / +6.0 % (STA 0.2145 /
// 0.2445 ns, ngspice 0.2035 / 0.2307 ns) with the ramp-charge pin capacitance of de65b5d, and
// -0.8 / -0.1 % once char writes the delay-equivalent pin capacitance (the tree after 94e937d). The 10 % path bound holds either way, so the test asserts it. The same ramp
// given as three explicit points must reproduce the deck's delay: the InputEdge parameter reaches
// the PWL unchanged.
TEST(PathGates, Inv5Fanout2At1v80AgainstAWrittenLibrary) {
  auto kit = test::kit();
  auto cells = CellNetlist::readFile(kit.cellNetlist());
  auto h = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  auto dir = test::freshDir("paths");
  // runTool names its log after argv[0], so the binary goes by name with its folder first on PATH.
  std::string bin = std::filesystem::path(WUDEL_BINARY).parent_path().string();
  auto run = runTool({"wudel", "char", "--config", test::casePath("configs/paths_inv1.yaml"), "--out", dir + "/out"},
                     dir, {{"PATH", bin + ":" + std::getenv("PATH")}});
  ASSERT_EQ(run.exitCode, 0) << run.output;
  std::string lib = dir + "/out/lib/tt_025C_1v80.lib";
  std::vector<double> s1, s2;
  libraryIndex(lib, P + "inv_1", s1, s2);
  double slew = pathGateInputSlew(s1);
  EXPECT_NEAR(slew, std::sqrt(0.0230506 * 0.03499636), 1e-9);
  Corner c{"tt", 25, 1.8};
  auto ramp = InputEdge::ramp(slew, h);
  InputEdge threePoints;
  for (auto* e : {&ramp.rise, &ramp.fall}) {
    double T = e->back().first;
    (e == &ramp.rise ? threePoints.rise : threePoints.fall) = {{0, 0}, {T / 4, 0.25}, {T, 1}};
  }
  Engine engine(kit, dir + "/cache", dir + "/work", 2);
  auto res = timePathGates(engine, kit, cells, h, {{c, lib, slew, {}}, {c, lib, slew, threePoints}},
                           {{inv5Path(), 2}}, dir + "/paths");
  ASSERT_EQ(res.size(), 4u);
  for (size_t i = 0; i < 2; ++i) {
    auto& r = res[i];
    ASSERT_TRUE(r.measured) << r.edge << ": " << r.flag;
    std::printf("inv5 fo2 %s: sta %.5f ns spice %.5f ns (%+.2f %%), out slew sta %.5f spice %.5f ns\n", r.edge.c_str(),
                r.staNs, r.spiceNs, 100 * r.relError(), r.staSlewNs, r.spiceSlewNs);
    EXPECT_GT(r.staNs, 0) << r.edge;
    EXPECT_GT(r.spiceNs, 0) << r.edge;
    EXPECT_GT(r.spiceSlewNs, 0) << r.edge;
    EXPECT_LT(std::fabs(r.relError()), spec().bounds.pathWorst) << r.edge;
    // Five stages of tens of picoseconds each: a unit slip (x1000) or a missed stage is far out.
    EXPECT_GT(r.spiceNs, 0.05) << r.edge;
    EXPECT_LT(r.spiceNs, 0.5) << r.edge;
    auto& same = res[i + 2];
    ASSERT_TRUE(same.measured) << same.flag;
    EXPECT_NEAR(same.spiceNs, r.spiceNs, 1e-4 * r.spiceNs) << r.edge << ": the explicit ramp is the same edge";
  }
  auto row = pathGateRow({res[0], res[1]});
  EXPECT_EQ(row.name, "paths_tt_025C_1v80_inv5_fo2_worst_abs_rel_error");
  EXPECT_TRUE(row.pass) << row.figure;
  // The same path with its own real pre-driver (inv_1 at fanout 2, driven by its like): the ramp
  // search lands a's slew on the target, or keeps the pre-driver's fastest edge, slower than it;
  // OpenSTA is given the slew measured at a. With a library that is not there, the row fails.
  PathGateCase pc{inv5Path(), 2};
  double half = 4 * std::max(res[0].spiceNs, res[1].spiceNs) * h.timeScale;
  auto pre = timePreDriverPathGates(engine, kit, cells, h,
                                    {{{c, lib, slew, {}}, pc, ownPreDriver(pc), half},
                                     {{c, dir + "/none.lib", slew, {}}, pc, ownPreDriver(pc), half}},
                                    dir + "/paths_predriver");
  ASSERT_EQ(pre.size(), 4u);
  for (size_t i = 0; i < 2; ++i) {
    auto& r = pre[i];
    ASSERT_TRUE(r.measured) << r.edge << ": " << r.flag;
    std::printf("inv5 fo2 pre-driver %s %s: slew at a %.5f ns (target %.5f, reached %d): sta %.5f ns spice %.5f ns (%+.2f %%)\n",
                r.driver.c_str(), r.edge.c_str(), r.slewNs, r.targetSlewNs, r.reached, r.staNs, r.spiceNs, 100 * r.relError());
    EXPECT_EQ(r.driver, "inv_1_fo2");
    if (r.reached) EXPECT_NEAR(r.slewNs / slew, 1, 0.02) << r.edge;
    else EXPECT_GT(r.slewNs, slew) << r.edge;
    EXPECT_GT(r.spiceNs, 0.05) << r.edge;
    EXPECT_LT(r.spiceNs, 0.5) << r.edge;
    EXPECT_LT(std::fabs(r.relError()), spec().bounds.pathWorst) << r.edge;
  }
  EXPECT_TRUE(preDriverGateRow({pre[0], pre[1]}).pass);
  auto gone = preDriverGateRow({pre[2], pre[3]});
  EXPECT_EQ(gone.name, "paths_predriver_tt_025C_1v80_inv5_fo2_sta_failed");
  EXPECT_FALSE(gone.pass);
  // The chain needs cells this library lacks: no deck, a failing row naming them.
  auto missing = timePathGates(engine, kit, cells, h, {{c, lib, slew, {}}}, {{chainPath(), 1}}, dir + "/paths");
  ASSERT_EQ(missing.size(), 2u);
  EXPECT_FALSE(missing[0].measured);
  auto mrow = pathGateRow(missing);
  EXPECT_EQ(mrow.name, "paths_tt_025C_1v80_chain_fo1_missing_nand3_2_nor4_1_buf_8");
  EXPECT_FALSE(mrow.pass);
  std::filesystem::remove_all(dir);
}

// (3) The gate from given numbers: the worst of the two edges decides, on either edge and either
// sign, and a figure just past the bound fails.
TEST(PathGates, RowFailsJustPastTheBoundOnEitherEdge) {
  // 10.01 % past the spec's 10 % and 9.99 % inside it, STA slower and faster than SPICE.
  double past = 0.1001, under = 0.0999;
  auto row = pathGateRow({test::pathEdge("rise", 1 + 0.5 * under, 1), test::pathEdge("fall", 1 + past, 1)});
  EXPECT_EQ(row.name, "paths_tt_025C_0v35_chain_fo2_worst_abs_rel_error");
  EXPECT_NEAR(row.figure, past, 1e-12);
  EXPECT_EQ(row.bound, spec().bounds.pathWorst);
  EXPECT_FALSE(row.pass);
  row = pathGateRow({test::pathEdge("rise", 1 - past, 1), test::pathEdge("fall", 1 + 0.5 * under, 1)});
  EXPECT_NEAR(row.figure, past, 1e-12);
  EXPECT_FALSE(row.pass);
  row = pathGateRow({test::pathEdge("rise", 1 - under, 1), test::pathEdge("fall", 1 + under, 1)});
  EXPECT_NEAR(row.figure, under, 1e-12);
  EXPECT_TRUE(row.pass);
  // A flagged ngspice run is a failing row that says so, whatever the other edge measured.
  auto flagged = test::pathEdge("fall", 1, 1);
  flagged.measured = false;
  flagged.flag = "output not settled after 8 doublings";
  row = pathGateRow({test::pathEdge("rise", 1, 1), flagged});
  EXPECT_EQ(row.name, "paths_tt_025C_0v35_chain_fo2_flagged");
  EXPECT_FALSE(row.pass);
  // A zero SPICE delay gives no figure, and no pass.
  EXPECT_FALSE(pathGateRow({test::pathEdge("rise", 1, 0), test::pathEdge("fall", 1, 1)}).pass);
}

// The input edge is plain data checked in one line: the ramp follows the Liberty slew definition,
// and a list that cannot be a PWL edge is refused naming the point.
TEST(PathGates, InputEdgeRampAndItsChecks) {
  auto h = readLibertyHeader(test::kit().shippedLiberty("tt_025C_1v80"));
  auto r = InputEdge::ramp(0.06, h);
  ASSERT_EQ(r.rise.size(), 2u);
  // 20-80 % thresholds, derate 1: the full swing is 0.06 ns / 0.6.
  EXPECT_NEAR(r.rise.back().first, 0.1e-9 * h.slewDerate, 1e-18);
  EXPECT_NEAR(edgeSlewSeconds(r.rise, h, true), 0.06e-9 * h.slewDerate, 1e-18);
  EXPECT_NEAR(edgeSlewSeconds(r.fall, h, false), 0.06e-9 * h.slewDerate, 1e-18);
  EXPECT_NO_THROW(checkInputEdge(r));
  auto bad = r;
  bad.rise = {{0, 0}, {1e-10, 0.5}, {1e-10, 1}};
  try {
    checkInputEdge(bad);
    FAIL() << "equal times accepted";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("rise"), std::string::npos) << e.what();
    EXPECT_EQ(std::string(e.what()).find('\n'), std::string::npos) << e.what();
  }
  bad = r;
  bad.fall = {{0, 0}, {1e-10, 0.9}};
  EXPECT_THROW(checkInputEdge(bad), Error);
  bad = r;
  bad.fall = {{0, 0}, {1e-10, 0.6}, {2e-10, 0.5}, {3e-10, 1}};
  EXPECT_THROW(checkInputEdge(bad), Error);
  bad = r;
  bad.rise = {{1e-12, 0}, {1e-10, 1}};
  EXPECT_THROW(checkInputEdge(bad), Error);
}
