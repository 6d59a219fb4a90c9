#include "wudel/verify/Families.h"

#include <algorithm>
#include <filesystem>

#include "wudel/extract/NetlistSource.h"
#include "wudel/config/Corner.h"
#include "wudel/kit/CellLibrary.h"
#include "wudel/mc/McPlan.h"
#include "wudel/playback/DeviceLaw.h"
#include "wudel/verify/PathGates.h"
#include "wudel/config/Spec.h"
#include "wudel/wire/WirePathGate.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/Text.h"

namespace fs = std::filesystem;

namespace wudel {

std::vector<ExpectedFamily> expectedFamilies(const Config& cfg, const std::function<bool(const std::string&)>& shipped) {
  std::vector<ExpectedFamily> out;
  auto add = [&](const std::string& family, const std::string& corner, const std::string& prefix) {
    out.push_back({family, corner, prefix});
  };
  add("table_checks", "", "char_delay_rises_with_load_violations");
  add("table_checks", "", "char_transition_rises_with_load_violations");
  const auto corners = cfg.corners();
  for (auto& c : corners) {
    const std::string n = c.name();
    for (auto& cell : cfg.cells) {
      add("senses", n, "senses_" + n + "_" + shortCellName(cell));
      if (shipped(n))
        for (const char* t : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
          add("char_shipped", n, "char_shipped_" + n + "_" + shortCellName(cell) + "_" + t);
      add("heldout", n, "heldout_" + n + "_" + shortCellName(cell));
    }
    // The independent check: a row per entry type of every cell (src/wudel/verify/independent/).
    for (auto& cell : cfg.cells)
      for (const char* e : {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
                            "internal_power_wrong_sign", "internal_power_when_differences", "rise_capacitance", "fall_capacitance", "capacitance",
                            "leakage_power", "cell_leakage_power", "timing_groups_without_sensitising_vector",
                            "function_differences", "timing_sense_differences", "max_capacitance",
                            "max_transition_rule_differences", "limits_not_written"})
        add("independent", n, "independent_" + n + "_" + shortCellName(cell) + "_" + e);
    for (const char* e : {"missing", "rule_differences", "function_differences", "truth_not_measured"})
      add("independent", n, "independent_" + n + "_cell_footprint_" + e);
    auto has = [&](const char* cell) { return std::find(cfg.cells.begin(), cfg.cells.end(), cell) != cfg.cells.end(); };
    if (has("sky130_fd_sc_hd__inv_1") && has("sky130_fd_sc_hd__buf_8"))
      add("limits", n, "limits_" + n + "_max_capacitance_buf_8_over_inv_1");
    // The report's figures against decks of their own (src/wudel/verify/figures/).
    for (auto& cell : cfg.cells)
      for (const char* f : {"energy_per_edge", "energy_per_op", "delay", "slew"})
        add("independent_figure", n, "independent_figure_" + n + "_" + shortCellName(cell) + "_" + f);
    for (auto& p : {chainPath(), inv5Path()})
      for (int f : pathGateFanouts())
        for (const char* what : {"spice_delay_worst", "error_figure_difference"})
          add("independent_figure", n, "independent_figure_" + n + "_paths_" + p.name + "_fo" + std::to_string(f) + "_" + what);
    for (const char* what : {"spice_delay_worst", "rise_error_figure_difference", "fall_error_figure_difference"})
      add("independent_figure", n, "independent_figure_" + n + "_path4_" + what);
    add("sta_reads", n, "sta_reads_" + n);
    if (std::find(cfg.cells.begin(), cfg.cells.end(), "sky130_fd_sc_hd__inv_1") != cfg.cells.end())
      add("sta_pocv_modes", n, "sta_pocv_modes_" + n);
    add("yosys_maps", n, "yosys_maps_adder4_" + n);
    add("sta_report_power", n, "sta_report_power_path4_" + n);
    add("path4", n, "path4_" + n);
    for (auto& p : {chainPath(), inv5Path()})
      for (int f : pathGateFanouts()) {
        add("paths", n, "paths_" + n + "_" + p.name + "_fo" + std::to_string(f));
        add("paths_predriver", n, "paths_predriver_" + n + "_" + p.name + "_fo" + std::to_string(f));
      }
    // The wire path, at a corner whose process the spec pairs with an RC corner.
    if (spec().rcCorner.count(c.process)) {
      WireSpec w;
      w.layer = spec().wires.pathLayer;
      w.lengthUm = spec().wires.pathLengthUm;
      const std::string wp = wirePathDescription(kWirePathDriver, w).name;
      add("wire_paths", n, "wire_paths_" + n + "_" + wp + "_fo1");
      add("wire_spef", n, "wire_spef_" + n + "_" + wp + "_read_problems");
      add("wire_sdf", n, "wire_sdf_" + n + "_" + wp + "_write_problems");
      add("wire_sdf", n, "wire_sdf_" + n + "_" + wp + "_read_problems");
    }
    for (const char* design : {"mult16", "mult4"}) add("mult_yosys_sta", n, "mult_yosys_sta_" + std::string(design) + "_" + n);
    add("openroad_repair_design", n, "openroad_repair_design_" + n + "_mult16_limit_problems");
  }
  // wudel mult checks the 4x4 path at the highest and the lowest VDD of each process and temperature.
  for (auto& c : corners) {
    bool hi = true, lo = true;
    for (auto& o : corners)
      if (o.process == c.process && o.tempC == c.tempC) {
        hi = hi && o.vdd <= c.vdd;
        lo = lo && o.vdd >= c.vdd;
      }
    if (hi || lo) add("mult4_path", c.name(), "mult4_path_" + c.name());
  }
  for (auto& cell : cfg.cells) add("netlist", "", "netlist_" + shortCellName(cell) + "_devices");
  for (auto& f : signOffFamilies(cfg)) out.push_back(f);
  // The device laws played back on the inv_1 chain (wudel compare, which `wudel all` runs before verify).
  for (DelayModel law : playedLaws())
    for (const char* edge : {"fall", "rise", "nfet_01v8_iv", "pfet_01v8_hvt_iv"})
      add("playback", "", "playback_" + delayModelName(law) + "_" + edge);
  // The minimum-energy VDD per cell, process and temperature, over the configured VDDs.
  std::vector<std::string> processTemps;
  for (auto& c : corners) {
    std::string pt = c.process + "_" + tempName(c.tempC);
    if (std::find(processTemps.begin(), processTemps.end(), pt) == processTemps.end()) processTemps.push_back(pt);
  }
  for (auto& pt : processTemps)
    for (auto& cell : cfg.cells)
      for (const char* f : {"min_energy_vdd_difference_v", "min_energy_per_op", "ref_energy_per_op"})
        add("independent_figure", pt, "independent_figure_" + pt + "_" + shortCellName(cell) + "_" + f);
  McPlan mc = mcPlan(cfg);
  for (auto& c : mc.corners)
    for (auto& cell : mc.cells) add("lvf_nominal", c.name(), "lvf_nominal_" + c.name() + "_" + shortCellName(cell));
  if (std::find(mc.cells.begin(), mc.cells.end(), "sky130_fd_sc_hd__inv_1") != mc.cells.end() && !mc.corners.empty()) {
    for (auto& c : mc.corners) add("pocv", c.name(), "pocv_inv5_" + c.name());
    for (auto& c : mc.corners)
      for (const char* s : {"ocv_sigma_early", "ocv_sigma_late", "ocv_std_dev", "ocv_mean_shift", "ocv_skewness"})
        add("independent_lvf", c.name(), "independent_lvf_" + c.name() + "_inv_1_" + s);
  }
  return out;
}

std::vector<ExpectedFamily> signOffFamilies(const Config& cfg) {
  std::vector<ExpectedFamily> out;
  // A library whose schematic is its CDL: the configured cells are signed off against their layout
  // on plain netlists too (NetlistSource.h).
  const bool fromCdl = cellLibrary(cfg.pdkRoot, cfg.library).spice.empty();
  if (cfg.netlist != "extracted" && !fromCdl) return out;
  // Every cell the decks simulate: its port order and Netgen's verdict.
  for (auto& cell : cfg.netlist == "extracted" ? simulatedCells(cfg) : cfg.cells) {
    out.push_back({"lvs", "", "lvs_" + shortCellName(cell) + "_port_order_differences"});
    out.push_back({"lvs", "", "lvs_" + shortCellName(cell) + "_netgen_mismatch"});
  }
  return out;
}

void mergeFamilies(const std::string& path, const std::vector<ExpectedFamily>& families) {
  std::string text = fs::exists(path) ? readFile(path) : familiesCsv({});
  if (text.rfind("family,corner,prefix\n", 0) != 0) throw Error(path + ": not a families list");
  for (auto& f : families)
    if (text.find("," + f.prefix + "\n") == std::string::npos) text += f.family + "," + f.corner + "," + f.prefix + "\n";
  writeFileAtomic(path, text);
}

std::string familiesCsv(const std::vector<ExpectedFamily>& families) {
  std::string s = "family,corner,prefix\n";
  for (auto& f : families) s += f.family + "," + f.corner + "," + f.prefix + "\n";
  return s;
}

}  // namespace wudel
