#include <gtest/gtest.h>

#include "TestPaths.h"
#include "wudel/config/Config.h"
#include "wudel/util/Error.h"

using namespace wudel;
using wudel::test::casePath;

TEST(Config, GoodFileLoadsWithFullCellNamesAndCorners) {
  Config c = loadConfig(casePath("configs/good.yaml"));
  ASSERT_EQ(c.cells.size(), 2u);
  EXPECT_EQ(c.cells[0], "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(c.cells[1], "sky130_fd_sc_hd__nand3_2");
  EXPECT_EQ(c.jobs, 3);
  EXPECT_EQ(c.mc.samples, 100);
  EXPECT_EQ(c.mc.seed, 7);
  auto corners = c.corners();
  ASSERT_EQ(corners.size(), 8u);
  EXPECT_EQ(corners.front().name(), "tt_n40C_1v80");
  EXPECT_EQ(corners.back().name(), "ss_025C_0v40");
  EXPECT_EQ(c.compareTemps(), c.temperatures) << "without compare_temperatures the chains use the corners' temperatures";
  EXPECT_EQ(c.deviceTemps(), c.temperatures);
}

TEST(Config, MonteCarloSubsetOfCellsAndVdd) {
  Config c = loadConfig(casePath("configs/good_mc_subset.yaml"));
  EXPECT_EQ(c.mc.cells, std::vector<std::string>{"sky130_fd_sc_hd__nand3_2"});
  ASSERT_EQ(c.mc.vdd.size(), 1u);
  EXPECT_DOUBLE_EQ(c.mc.vdd[0], 0.4);
  Config d = loadConfig(casePath("configs/good.yaml"));
  EXPECT_TRUE(d.mc.cells.empty() && d.mc.vdd.empty()) << "absent keys leave the automatic plan";
}

TEST(Config, DefaultConfigurationIsValid) {
  Config c = loadConfig(std::string(WUDEL_SOURCE_DIR) + "/configs/first_set.yaml");
  EXPECT_EQ(c.cells.size(), 11u);  // the ten of the mission + nand2_1 for mapping
  EXPECT_DOUBLE_EQ(c.vdd.front(), 1.80);
  EXPECT_LE(c.vdd.back(), 0.25);
  EXPECT_EQ(c.jobs, 2);
  // The chain study's temperature perturbation without char corners there.
  EXPECT_EQ(c.temperatures, std::vector<double>{25});
  EXPECT_EQ(c.compareTemps(), (std::vector<double>{-40, 25, 125}));
  EXPECT_EQ(c.deviceTemps(), (std::vector<double>{25, -40, 125}));
}

struct BadCase {
  const char* file;
  const char* mustMention;  // the key and the value the one-line error names
  const char* mustMention2;
};

void PrintTo(const BadCase& c, std::ostream* os) { *os << c.file; }

class ConfigRejects : public ::testing::TestWithParam<BadCase> {};

TEST_P(ConfigRejects, WithOneLineNamingKeyAndValue) {
  auto bc = GetParam();
  try {
    loadConfig(casePath(std::string("configs/") + bc.file));
    FAIL() << bc.file << " was accepted";
  } catch (const Error& e) {
    std::string msg = e.what();
    EXPECT_EQ(msg.find('\n'), std::string::npos) << msg;
    EXPECT_NE(msg.find(bc.mustMention), std::string::npos) << msg;
    EXPECT_NE(msg.find(bc.mustMention2), std::string::npos) << msg;
  }
}

INSTANTIATE_TEST_SUITE_P(
    AllBadInputs, ConfigRejects,
    ::testing::Values(BadCase{"bad_temp.yaml", "temperatures", "150"},
                      BadCase{"bad_temp_low.yaml", "temperatures", "-55"},
                      BadCase{"bad_cell.yaml", "cells", "nand7_1"},
                      BadCase{"bad_slew_unsorted.yaml", "slews", "0.01"},
                      BadCase{"bad_load_nonpositive.yaml", "loads", ": 0:"},
                      BadCase{"bad_vdd_zero.yaml", "vdd", ": 0:"},
                      BadCase{"bad_vdd_high.yaml", "vdd", "2"},
                      BadCase{"bad_vdd_unsorted.yaml", "vdd", "0.6"},
                      BadCase{"bad_corner.yaml", "processes", "nokit"},
                      BadCase{"bad_kit.yaml", "pdk_root", "/opt/nokit"},
                      BadCase{"bad_unknown_key.yaml", "vdd_grid", "unknown key"},
                      BadCase{"bad_yaml.yaml", "malformed YAML", "line"},
                      BadCase{"bad_compare_vdd.yaml", "compare_vdd", "0.45"},
                      BadCase{"bad_compare_temp.yaml", "compare_temperatures", "150"},
                      BadCase{"bad_mc_cell.yaml", "monte_carlo.cells", "a21oi_2"},
                      BadCase{"bad_mc_vdd.yaml", "monte_carlo.vdd", "0.55"},
                      BadCase{"bad_mc_key.yaml", "monte_carlo.voltages", "unknown key"},
                      BadCase{"bad_netlist.yaml", "netlist", "schematic"},
                      BadCase{"does_not_exist.yaml", "does_not_exist.yaml", "cannot read"}),
    [](const ::testing::TestParamInfo<BadCase>& i) {
      std::string n = i.param.file;
      return n.substr(0, n.find('.'));
    });

TEST(Corner, NamesAsTheKitDoes) {
  EXPECT_EQ((Corner{"tt", 25, 1.8}).name(), "tt_025C_1v80");
  EXPECT_EQ((Corner{"ss", -40, 1.6}).name(), "ss_n40C_1v60");
  EXPECT_EQ((Corner{"ff", 100, 1.95}).name(), "ff_100C_1v95");
  EXPECT_EQ((Corner{"tt", 125, 0.275}).name(), "tt_125C_0v275");
  Corner c = parseCornerName("ss_n40C_0v45");
  EXPECT_EQ(c.process, "ss");
  EXPECT_DOUBLE_EQ(c.tempC, -40);
  EXPECT_DOUBLE_EQ(c.vdd, 0.45);
  EXPECT_THROW(parseCornerName("tt_25C"), Error);
}
