// Internal power against how OpenSTA adds switching power: per input cycle, OpenSTA's internal power
// of the driving inv_1 plus its switching power (C V^2 per cycle, C the net's load as OpenSTA takes
// it) against the driver's own supply energy in ngspice (templates/verify/net_energy.sp, the same
// input edge the library declares), for a net of gate pins (four kit inv_1, each into four inv_1)
// and a capacitor net (set_load, a capacitor), at both CI corners.
//
// A library states what its load index holds (load_model): internal power measured into real
// receivers holds their Miller charge, measured into a capacitor it holds none, and OpenSTA adds
// the same C V^2 to both. So each library agrees with the kind of net its tables were measured
// into: asserted within 2 % here. Across kinds the figures are printed (UNMET.md, the row on
// internal power for the other kind of net).
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <regex>
#include <sstream>

#include "TestPaths.h"
#include "wudel/config/Spec.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/CellInstance.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/DeckTemplate.h"
#include "wudel/spice/Engine.h"
#include "wudel/spice/StepControl.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/ToolChecks.h"
#include "wudel/verify/ToolProcess.h"
#include "wudel/verify/independent/LibraryCell.h"

using namespace wudel;
namespace fs = std::filesystem;

namespace {

const std::string kInv1 = "sky130_fd_sc_hd__inv_1";
constexpr double kTolerance = 0.02;
constexpr int kReceivers = 4;   // inv_1 pins on the gate net, each driving four inv_1
// A clock of 50 input slews: long enough for each edge to settle; the energy per cycle does not
// depend on it, nor on the spec's activity and duty, which OpenSTA's power is run with.
constexpr double kPeriodSlews = 50;

std::string num(double v) { return deckNumber(v); }

std::string instance(const Subckt& cell, const std::string& name, std::map<std::string, std::string> nets,
                     const std::string& supply) {
  nets["VPWR"] = nets["VPB"] = supply;
  nets["VGND"] = nets["VNB"] = "0";
  return cellInstance(cell, name, nets);
}

// The declared edge of the library for slew `slew` (s), from its normalized_driver_waveform.
std::vector<std::pair<double, double>> edge(const independent::LibraryCell& lib, double slew, bool rises) {
  auto it = lib.waveforms.find(rises ? lib.riseWaveform : lib.fallWaveform);
  if (it == lib.waveforms.end()) throw Error(lib.name + " declares no driver waveform");
  return independent::declaredEdge(it->second, slew, lib);
}

struct NetFigures {
  double spiceJ = 0, staJ = 0;
  double rel() const { return (staJ - spiceJ) / spiceJ; }
};

class NetEnergy : public ::testing::Test {
protected:
  std::string dir = test::freshDir("net-energy");
  Kit kit = test::kit();
  CellNetlist nl = CellNetlist::readFile(kit.cellNetlist());
  void TearDown() override { fs::remove_all(dir); }

  // One library, one kind of net ("gates" or "capacitor"): both figures per input cycle.
  NetFigures figures(const std::string& libPath, const std::string& net) {
    auto lib = independent::readLibraryCell(libPath, kInv1);
    const auto& cr = lib.timing.at(0).cellRise;
    // Between the third and fourth slew index points (as the path gates' input), off the grid.
    const double slew = std::sqrt(cr.index1.at(2) * cr.index1.at(3));
    const double vdd = lib.vdd;
    const Subckt& inv = nl.cell(kInv1);
    const auto* a = lib.pin("A");
    // The capacitor: the load OpenSTA gives the gate net (the larger of its rise and fall sums).
    const double cap = kReceivers * std::max(a->riseCapacitance, a->fallCapacitance);

    // ngspice: the driver's supply energy over each edge's window, rising then falling input.
    std::string netText;
    if (net == "gates") {
      for (int k = 1; k <= kReceivers; ++k) {
        std::string q = "q" + std::to_string(k);
        netText += instance(inv, "r" + std::to_string(k), {{"A", "w"}, {"Y", q}}, "vrcv") + "\n";
        for (int j = 1; j <= 4; ++j)
          netText += instance(inv, "l" + std::to_string(k) + "_" + std::to_string(j), {{"A", q}, {"Y", q + "_" + std::to_string(j)}}, "vrcv") + "\n";
      }
    } else {
      netText = "CW w 0 " + num(cap);
    }
    auto runTpl = DeckTemplate::load("verify/net_energy_run.inc");
    std::string runs;
    const auto& fall = lib.timing.at(0).cellFall;
    const auto& rt = lib.timing.at(0).riseTransition;
    const auto& ft = lib.timing.at(0).fallTransition;
    for (int k = 0; k < 2; ++k) {
      const bool inRises = k == 0, outRises = !inRises;
      auto e = edge(lib, slew, inRises);
      const double tedge = e.back().first, td = 0.05 * tedge;
      double libTime = (outRises ? cr.at(slew, cap) + rt.at(slew, cap) : fall.at(slew, cap) + ft.at(slew, cap));
      std::string pwl = "0 " + num(inRises ? 0 : vdd);
      for (auto& [t, share] : e) pwl += " " + num(td + t) + " " + num(vdd * (inRises ? share : 1 - share));
      runs += runTpl.render({{"K", std::to_string(k)}, {"IN_EDGE", inRises ? "rise" : "fall"}, {"OUT_EDGE", outRises ? "rise" : "fall"},
                             {"V_BEFORE", num(inRises ? 0 : vdd)}, {"V_AFTER", num(inRises ? vdd : 0)}, {"EDGE", pwl},
                             {"TD", num(td)}, {"TEDGE", num(tedge)}, {"WINDOW", num(td + 2 * tedge + 10 * std::fabs(libTime))},
                             {"OUT_V", num(vdd * lib.outputThreshold)}, {"OUT_DIR", outRises ? "rise" : "fall"},
                             {"MAXSTEP_DIVISOR", "{{MAXSTEP_DIVISOR}}"}}) + "\n";
    }
    DeckVars v = {{"COMBINED_LIB", kit.combinedLib()}, {"PROCESS", "tt"}, {"CELL_NETLIST", kit.cellNetlist()},
                  {"TEMP", num(lib.tempC)}, {"VDD", num(vdd)}, {"DRIVER", kInv1}, {"SLEW", num(slew)},
                  {"NET_KIND", net == "gates" ? "four kit inv_1, each into four inv_1" : "a capacitor of " + num(cap) + " F"},
                  {"STEP_CONTROL", stepControlOptions(vdd, stepControlCurrentScale(inv))},
                  {"DRIVER_INSTANCE", instance(inv, "drv", {{"A", "a"}, {"Y", "w"}}, "vdrv")}, {"NET", netText},
                  {"RUNS", runs}, {"OPTIONS", "{{OPTIONS}}"}, {"MAX_TIMEPOINTS", "{{MAX_TIMEPOINTS}}"}};
    DeckJob job;
    job.label = "net energy " + net;
    job.deck = DeckTemplate::fromText(DeckTemplate::load("verify/net_energy.sp").render(v), "verify/net_energy.sp");
    job.points = 2;
    job.measures = {"energy", "settled"};
    Engine engine(kit, dir + "/cache", dir + "/work", 1);
    auto r = engine.run(job);
    NetFigures f;
    for (int k = 0; k < 2; ++k) {
      auto& p = r.points.at(k);
      if (!p.ok) throw Error("net energy run " + std::to_string(k) + " flagged: " + p.reason);
      if (p.values.at("settled") != 1) throw Error("net energy run " + std::to_string(k) + ": output not settled");
      f.spiceJ += p.values.at("energy");
    }

    // OpenSTA: u1's internal and switching power at activity kActivity per period, as energy per cycle.
    std::string verilog = "module " + net + "_net (a, y);\n  input a;\n  output y;\n";
    if (net == "gates") {
      verilog += "  wire w;\n";
      for (int k = 1; k <= kReceivers; ++k) {
        verilog += "  wire q" + std::to_string(k) + ";\n";
        for (int j = 1; j <= 4; ++j) verilog += "  wire o" + std::to_string(k) + "_" + std::to_string(j) + ";\n";
      }
      verilog += "  " + kInv1 + " u1 (.A(a), .Y(w));\n";
      for (int k = 1; k <= kReceivers; ++k) {
        std::string q = "q" + std::to_string(k);
        verilog += "  " + kInv1 + " r" + std::to_string(k) + " (.A(w), .Y(" + q + "));\n";
        for (int j = 1; j <= 4; ++j)
          verilog += "  " + kInv1 + " l" + std::to_string(k) + "_" + std::to_string(j) + " (.A(" + q + "), .Y(o" +
                     std::to_string(k) + "_" + std::to_string(j) + "));\n";
      }
      verilog += "  " + kInv1 + " out (.A(q1), .Y(y));\n";
    } else {
      verilog += "  " + kInv1 + " u1 (.A(a), .Y(y));\n";
    }
    verilog += "endmodule\n";
    const std::string vpath = dir + "/" + net + "_net.v";
    writeFileAtomic(vpath, verilog);
    const double period = kPeriodSlews * slew / lib.timeUnit;
    auto out = runTool({"sta", "-no_init", "-no_splash", "-exit", toolScriptPath("sta/net_power.tcl")}, dir,
                       {{"WUDEL_LIB", fs::absolute(libPath).string()}, {"WUDEL_NETLIST", vpath}, {"WUDEL_TOP", net + "_net"},
                        {"WUDEL_SLEW", num(slew / lib.timeUnit)}, {"WUDEL_LOAD", net == "gates" ? "0" : num(cap / lib.capUnit)},
                        {"WUDEL_PERIOD", num(period)}, {"WUDEL_ACTIVITY", num(spec().sta.activity)}, {"WUDEL_DUTY", num(spec().sta.duty)},
                        {"TMPDIR", "/tmp"}});
    std::smatch m;
    if (!std::regex_search(out.output, m, std::regex(R"(@@ power ([-0-9.eE+]+) ([-0-9.eE+]+))")))
      throw Error("OpenSTA printed no power: " + out.output.substr(0, 400));
    const double density = spec().sta.activity / (period * lib.timeUnit);   // transitions per second
    f.staJ = (std::stod(m[1].str()) + std::stod(m[2].str())) * 2 / density;
    std::printf("net energy %s, load_model %s, %s net: ngspice %.6g J, OpenSTA %.6g J per cycle (%+.2f %%)\n",
                fs::path(libPath).filename().c_str(), lib.loadModel.c_str(), net.c_str(), f.spiceJ, f.staJ, 100 * f.rel());
    return f;
  }
};

std::string capLib(const std::string& corner) {
  return test::casePath("load_model/sky130_fd_sc_hd__inv_1__" + corner + ".lib");
}
std::string gatesLib(const std::string& corner) {
  return corner == "tt_025C_0v35" ? std::string(WUDEL_SOURCE_DIR) + "/samples/sky130_fd_sc_hd__inv_1__tt_025C_0v35.lib"
                                  : test::casePath("independent/sky130_fd_sc_hd__inv_1__tt_025C_1v80.lib");
}

}  // namespace

// Each library against the kind of net its tables were measured into, within 2 %; the other kind
// printed. The fixtures state their load model, checked first.
TEST_F(NetEnergy, EachLibraryAgreesWithTheNetItsTablesWereMeasuredInto) {
  for (const char* corner : {"tt_025C_1v80", "tt_025C_0v35"}) {
    auto c = independent::readLibraryCell(capLib(corner), kInv1);
    auto g = independent::readLibraryCell(gatesLib(corner), kInv1);
    ASSERT_EQ(c.loadModel, "capacitor") << corner;
    ASSERT_EQ(g.loadModel, "gates") << corner;
    auto capOnCap = figures(capLib(corner), "capacitor");
    auto gatesOnGates = figures(gatesLib(corner), "gates");
    EXPECT_LT(std::fabs(capOnCap.rel()), kTolerance) << corner << " capacitor library, capacitor net";
    EXPECT_LT(std::fabs(gatesOnGates.rel()), kTolerance) << corner << " gates library, gate net";
    // Across kinds: printed, the row of UNMET.md.
    figures(capLib(corner), "gates");
    figures(gatesLib(corner), "capacitor");
  }
}

// The check can fail: the capacitor library's internal power doubled misses its own net by more
// than the tolerance (a planted fault), and a library without a driver waveform cannot run.
TEST_F(NetEnergy, ADoubledInternalPowerAndAMissingEdgeFail) {
  const std::string corner = "tt_025C_1v80";
  std::string text = readFile(capLib(corner));
  // Every rise_power and fall_power value x 2: the values lines inside the internal_power group.
  std::string out;
  std::istringstream in(text);
  bool inPower = false;
  for (std::string line; std::getline(in, line);) {
    if (line.find("rise_power (") != std::string::npos || line.find("fall_power (") != std::string::npos) inPower = true;
    if (inPower && (line.find("values(") != std::string::npos || line.find("\"") == line.find_first_not_of(" "))) {
      std::string scaled;
      std::regex numRe(R"(-?[0-9.]+(e[-+]?[0-9]+)?)");
      size_t last = 0;
      std::string head = line.substr(0, line.find('"'));
      std::string body = line.substr(head.size());
      for (auto it = std::sregex_iterator(body.begin(), body.end(), numRe); it != std::sregex_iterator(); ++it) {
        scaled += body.substr(last, it->position() - last) + num(2 * std::stod(it->str()));
        last = it->position() + it->length();
      }
      line = head + scaled + body.substr(last);
    }
    if (inPower && line.find('}') != std::string::npos) inPower = false;
    out += line + "\n";
  }
  ASSERT_NE(out, text + "\n");
  makeDirs(dir + "/x2");
  writeFileAtomic(dir + "/x2/lib.lib", out);
  auto doubled = figures(dir + "/x2/lib.lib", "capacitor");
  EXPECT_GT(std::fabs(doubled.rel()), kTolerance);
  std::string noEdge = std::regex_replace(text, std::regex(R"(driver_waveform_rise : "[^"]*";)"), "");
  writeFileAtomic(dir + "/noedge.lib", noEdge);
  EXPECT_THROW(figures(dir + "/noedge.lib", "capacitor"), Error);
}
