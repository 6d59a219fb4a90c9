// The spec test: configs/spec.yaml, the kit's shipped header and the Tcl scripts against the values
// the project promised (the design notes, section "The proof we owe"), written here as literals of
// the test's own. A bound changes only with this file in the same commit: a spec edited alone fails.
#include <gtest/gtest.h>

#include <yaml-cpp/yaml.h>

#include <filesystem>
#include <regex>
#include <string>
#include <vector>

#include "TestPaths.h"
#include "wudel/config/Spec.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

using namespace wudel;

namespace {

std::string source(const std::string& rel) { return std::string(WUDEL_SOURCE_DIR) + "/" + rel; }

}  // namespace

TEST(Spec, TheFileTheBinaryReadsIsTheTreesOwn) {
  EXPECT_EQ(std::filesystem::weakly_canonical(specPath()), std::filesystem::weakly_canonical(source("configs/spec.yaml")));
}

TEST(Spec, BoundsAreThePromisedOnes) {
  const Spec s = readSpec(source("configs/spec.yaml"));
  EXPECT_EQ(s.bounds.shippedMedianPlain, 0.25);
  EXPECT_EQ(s.bounds.shippedMedianExtracted, 0.10);
  EXPECT_EQ(s.bounds.heldOutWorst, 0.05);
  EXPECT_EQ(s.bounds.pathWorst, 0.10);
  EXPECT_EQ(s.bounds.pocv, 0.10);
  EXPECT_EQ(s.bounds.sideInputExcursion, 0.10);
  EXPECT_EQ(s.bounds.stepAccuracy, 0.005);
  EXPECT_EQ(s.bounds.lvfNominal, 0.005);
  EXPECT_EQ(s.bounds.problems, 0);
  EXPECT_EQ(s.bounds.netlistWidthDifferenceUm, 0);
  EXPECT_EQ(s.bounds.yosysMapCellsMin, 1);
  EXPECT_EQ(s.bounds.tableLoadSlack, 0);
  EXPECT_EQ(s.bounds.faultBand, 0);
  EXPECT_EQ(s.bounds.nldmCpuPerPointS, 0.061);
}

// The independent check's bound per entry type: timing as the held-out bound; pin capacitance
// below the 15 % that inv_1's rise and fall differ by, so that a swap shows; leakage at the
// solver's tolerance; internal power of the larger of |run| and C VDD^2 / 2.
TEST(Spec, IndependentBoundsAreThePromisedOnes) {
  const Spec s = readSpec(source("configs/spec.yaml"));
  EXPECT_EQ(s.independent.timingRelError, 0.05);
  EXPECT_EQ(s.independent.timingRelError, s.bounds.heldOutWorst);
  EXPECT_EQ(s.independent.pinCapRelError, 0.07);
  EXPECT_EQ(s.independent.leakageRelError, 0.02);
  EXPECT_EQ(s.independent.internalPowerRelError, 0.08);
  EXPECT_EQ(s.independent.internalPowerSignFloor, 0.1);
  // The law playback: a device is its law to 1e-3; a played-back chain within 0.25 of its formula
  // (the subthreshold law's own drain-bias term, 0.205 on the CI grid, rounded up); signs judged
  // past 5 %.
  EXPECT_EQ(s.playback.currentFactor, 0.001);
  EXPECT_EQ(s.playback.delayFactor, 0.25);
  EXPECT_EQ(s.playback.signFloor, 0.05);
  // The report's figures: energies within 3 % (below the 5.7 % of xor2_1's misread internal power),
  // the energy point's delay and slew as timing, the minimum-energy VDD exactly, a path's SPICE
  // delay within 2 % of a deck of its own.
  EXPECT_EQ(s.independent.figureEnergyRelError, 0.03);
  EXPECT_EQ(s.independent.figureDelayRelError, s.independent.timingRelError);
  EXPECT_EQ(s.independent.minEnergyVddDifferenceV, 0);
  EXPECT_EQ(s.independent.pathDelayRelError, 0.02);
}

TEST(Spec, MonteCarloAndTemperaturesAreThePromisedOnes) {
  const Spec s = readSpec(source("configs/spec.yaml"));
  EXPECT_EQ(s.mcCiSamples, 100);
  EXPECT_TRUE(s.mcCiSeedFixed);
  EXPECT_EQ(s.tempMinC, -40);
  EXPECT_EQ(s.tempMaxC, 125);
  EXPECT_EQ(s.run.maxTablePoints, 1000000);
  // CI runs what the spec states: configs/ci.yaml's Monte Carlo, its sample count and a seed of its own.
  auto ci = YAML::LoadFile(source("configs/ci.yaml"));
  ASSERT_TRUE(ci["monte_carlo"]) << "configs/ci.yaml runs no Monte Carlo";
  EXPECT_EQ(ci["monte_carlo"]["samples"].as<int>(), 100);
  EXPECT_EQ(ci["monte_carlo"]["samples"].as<int>(), s.mcCiSamples);
  ASSERT_TRUE(ci["monte_carlo"]["seed"]) << "configs/ci.yaml leaves the Monte Carlo seed to a default";
  EXPECT_GE(ci["monte_carlo"]["seed"].as<long>(), 1);
  for (auto t : ci["temperatures"]) {
    EXPECT_GE(t.as<double>(), -40);
    EXPECT_LE(t.as<double>(), 125);
  }
}

TEST(Spec, StaConstraintsAreThePromisedOnes) {
  const Spec s = readSpec(source("configs/spec.yaml"));
  EXPECT_EQ(s.sta.pathDelay, "max");
  EXPECT_EQ(s.sta.pocvMode, "skew_normal");
  EXPECT_EQ(s.sta.pocvCheckedZ, 1.6448536269514722);
  EXPECT_EQ(s.sta.pocvQuantilesZ, (std::vector<double>{1.6448536269514722, 2.3263478740408408, 3}));
  EXPECT_EQ(s.sta.betweenIndexPoints, (std::vector<int>{3, 4}));
  EXPECT_EQ(s.sta.chainOutputLoadPf, 0.020);
  EXPECT_EQ(s.sta.clockPeriodFactor, 1.25);
  EXPECT_EQ(s.sta.powerPeriodLargestSlews, 10);
  EXPECT_EQ(s.sta.activity, 0.1);
  EXPECT_EQ(s.sta.duty, 0.5);
}

// The shipped header's thresholds, derate and default limit, read from the kit's file: the spec
// states what the libraries carry, and the kit is where they come from.
TEST(Spec, HeaderIsTheKitsShippedHeader) {
  const Spec s = readSpec(source("configs/spec.yaml"));
  EXPECT_EQ(s.header.slewDerate, 1.0);
  EXPECT_EQ(s.header.timingDerate, "none");
  EXPECT_EQ(s.header.inputThresholdPct, 50);
  EXPECT_EQ(s.header.outputThresholdPct, 50);
  EXPECT_EQ(s.header.slewLowerPct, 20);
  EXPECT_EQ(s.header.slewUpperPct, 80);
  EXPECT_EQ(s.header.defaultMaxTransitionShippedNs, 1.5);
  auto kit = test::kit();
  auto h = readLibertyHeader(kit.shippedLiberty("tt_025C_1v80"));
  EXPECT_EQ(h.slewDerate, s.header.slewDerate);
  for (double v : {h.inputThresholdPctRise, h.inputThresholdPctFall}) EXPECT_EQ(v, s.header.inputThresholdPct);
  for (double v : {h.outputThresholdPctRise, h.outputThresholdPctFall}) EXPECT_EQ(v, s.header.outputThresholdPct);
  for (double v : {h.slewLowerPctRise, h.slewLowerPctFall}) EXPECT_EQ(v, s.header.slewLowerPct);
  for (double v : {h.slewUpperPctRise, h.slewUpperPctFall}) EXPECT_EQ(v, s.header.slewUpperPct);
  bool found = false;
  for (auto& st : h.statements)
    if (st.name == "default_max_transition") {
      found = true;
      EXPECT_EQ(std::stod(st.rawValue), s.header.defaultMaxTransitionShippedNs);
    }
  EXPECT_TRUE(found) << "the kit's header states no default_max_transition";
}

TEST(Spec, LimitsAndWireCornersAreThePromisedOnes) {
  const Spec s = readSpec(source("configs/spec.yaml"));
  EXPECT_EQ(s.limits.defaultMaxTransition, "largest_grid_slew");
  EXPECT_EQ(s.limits.maxTransition, "largest_grid_slew");
  EXPECT_EQ(s.limits.maxCapacitance, "load_at_max_transition");
  EXPECT_EQ(s.limits.searchTolerance, 0.005);
  EXPECT_EQ(s.limits.searchPasses, 4);
  EXPECT_EQ(s.limits.buf8OverInv1Min, 10);
  EXPECT_EQ(s.independent.maxCapacitanceTransitionRelError, 0.03);
  EXPECT_EQ(s.rcCorner, (std::map<std::string, std::string>{{"ff", "min"}, {"tt", "nom"}, {"ss", "max"}}));
  // Each RC rule the spec pairs is one the kit ships.
  auto kit = test::kit();
  for (auto& [process, rc] : s.rcCorner)
    EXPECT_TRUE(std::filesystem::exists(kit.pdkRoot() + "/sky130A/libs.tech/openlane/rules.openrcx.sky130A." + rc +
                                        ".spef_extractor"))
        << process << " -> " << rc;
  EXPECT_EQ(s.wires.ladderConvergence, 0.002);
  EXPECT_EQ(s.wires.ladderMaxSegments, 256);
  EXPECT_EQ(s.wires.pathLayer, "met1");
  EXPECT_EQ(s.wires.pathLengthUm, 1000);
  // Each corner pair names a tech LEF the wire domain reads its layers from.
  for (auto& [process, rc] : s.rcCorner)
    EXPECT_TRUE(std::filesystem::exists(kit.pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__" + rc +
                                        ".tlef"))
        << process << " -> " << rc;
}

// Every constraint reaches the scripts by environment from the spec: none has a default of its own
// (a second copy could drift), no script derates timing, and every report asks for the spec's path
// delay and echoes OpenSTA's path type, which the C++ side checks (pathTypeProblem).
TEST(Spec, TclScriptsTakeEveryConstraintFromTheSpec) {
  const std::vector<std::string> constraints = {"WUDEL_PATH_DELAY", "WUDEL_ACTIVITY", "WUDEL_DUTY",
                                                "WUDEL_PERIOD_FACTOR", "WUDEL_QUANTILES", "WUDEL_POCV_MODE",
                                                "WUDEL_SLEW", "WUDEL_SLEW_RISE", "WUDEL_SLEW_FALL", "WUDEL_LOAD"};
  int timing = 0;
  for (auto& e : std::filesystem::directory_iterator(source("sta"))) {
    if (e.path().extension() != ".tcl") continue;
    const std::string name = e.path().filename().string(), text = readFile(e.path().string());
    for (auto& v : constraints) EXPECT_EQ(text.find("info exists ::env(" + v + ")"), std::string::npos) << name << " gives " << v << " a default";
    EXPECT_EQ(text.find("set_timing_derate"), std::string::npos) << name;
    EXPECT_FALSE(std::regex_search(text, std::regex("-duty [0-9]"))) << name;
    EXPECT_FALSE(std::regex_search(text, std::regex("sta_pocv_mode [a-z]"))) << name;
    EXPECT_FALSE(std::regex_search(text, std::regex("sta_pocv_quantile [0-9]"))) << name;
    std::istringstream in(text);
    bool reports = false;
    for (std::string line; std::getline(in, line);) {
      if (line.find("report_checks") == std::string::npos || line.find('#') < line.find("report_checks")) continue;
      reports = true;
      EXPECT_NE(line.find("-path_delay $"), std::string::npos) << name << ": " << line;
    }
    if (reports) {
      ++timing;
      EXPECT_NE(text.find("Path Type:"), std::string::npos) << name << " does not echo OpenSTA's path type";
      EXPECT_NE(text.find("$::env(WUDEL_PATH_DELAY)"), std::string::npos) << name;
    }
  }
  EXPECT_EQ(timing, 6) << "path_delay, path_net, pocv_path, mult, mult_path and wire_path time paths";
}

// A spec that lacks a key, names one unknown, or holds an impossible value is refused, naming it:
// a typo never leaves a bound unread.
TEST(Spec, AFileThatCannotBeTheSpecIsRefused) {
  const std::string good = readFile(source("configs/spec.yaml"));
  const std::string dir = test::freshDir("spec");
  auto refused = [&](const std::string& text, const std::string& says) {
    writeFileAtomic(dir + "/spec.yaml", text);
    try {
      readSpec(dir + "/spec.yaml");
    } catch (const Error& e) {
      EXPECT_NE(std::string(e.what()).find(says), std::string::npos) << e.what();
      return;
    }
    ADD_FAILURE() << "accepted a spec that should say " << says;
  };
  auto replaced = [&](const std::string& from, const std::string& to) {
    std::string t = good;
    size_t at = t.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    return at == std::string::npos ? t : t.replace(at, from.size(), to);
  };
  writeFileAtomic(dir + "/spec.yaml", good);
  EXPECT_NO_THROW(readSpec(dir + "/spec.yaml"));
  refused(replaced("  heldout_worst: 0.05", "  heldout_worst: 0.05\n  held_out_worst: 0.04"), "held_out_worst: unknown key");
  refused(replaced("  heldout_worst: 0.05", "  held_out_worst: 0.05"), "heldout_worst: missing");
  refused(replaced("  pocv: 0.10", "  pocv: -0.10"), "bounds.pocv");
  refused(replaced("  path_delay: max", "  path_delay: late"), "sta.path_delay");
  refused(replaced("  pocv_checked_quantile_z: 1.6448536269514722", "  pocv_checked_quantile_z: 1.5"), "pocv_checked_quantile_z");
  refused(replaced("temperatures_c: {min: -40, max: 125}", "temperatures_c: {min: 125, max: -40}"), "temperatures_c");
  refused(replaced("  duty: 0.5\n", ""), "sta.duty: missing");
  EXPECT_THROW(readSpec(dir + "/none.yaml"), Error);
  std::filesystem::remove_all(dir);
}
