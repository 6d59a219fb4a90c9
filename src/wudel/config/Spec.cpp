#include "wudel/config/Spec.h"

#include <yaml-cpp/yaml.h>

#include <cmath>
#include <filesystem>
#include <mutex>
#include <set>

#include "wudel/util/Error.h"
#include "wudel/util/SourceDir.h"

namespace wudel {

namespace {

// One mapping of the file, each key read once: a key left over is a typo that would otherwise
// leave its bound unread.
class Section {
 public:
  Section(const std::string& path, const YAML::Node& parent, const std::string& key) : path_(path), name_(key) {
    node_ = parent[key];
    if (!node_ || !node_.IsMap()) fail(key, "missing, or not a mapping");
  }
  // Every key of the mapping was read.
  void done() const {
    for (auto it = node_.begin(); it != node_.end(); ++it) {
      std::string k = it->first.as<std::string>();
      if (!used_.count(k)) fail(name_ + "." + k, "unknown key");
    }
  }
  YAML::Node get(const std::string& key) {
    used_.insert(key);
    auto n = node_[key];
    if (!n) fail(name_ + "." + key, "missing");
    return n;
  }
  double number(const std::string& key, double lo = 0) {
    auto n = get(key);
    double v = NAN;
    try {
      v = n.as<double>();
    } catch (const YAML::Exception&) {
      fail(name_ + "." + key, "not a number");
    }
    if (!std::isfinite(v) || v < lo) fail(name_ + "." + key, "must be a number >= " + std::to_string(lo));
    return v;
  }
  std::string text(const std::string& key) {
    auto n = get(key);
    if (!n.IsScalar() || n.Scalar().empty()) fail(name_ + "." + key, "not a word");
    return n.Scalar();
  }
  std::map<std::string, std::string> words(const std::string& key) {
    auto n = get(key);
    if (!n.IsMap() || n.size() == 0) fail(name_ + "." + key, "not a mapping");
    std::map<std::string, std::string> out;
    for (auto it = n.begin(); it != n.end(); ++it) out[it->first.as<std::string>()] = it->second.as<std::string>();
    return out;
  }
  template <class T>
  std::vector<T> list(const std::string& key) {
    auto n = get(key);
    if (!n.IsSequence() || n.size() == 0) fail(name_ + "." + key, "not a list");
    try {
      return n.as<std::vector<T>>();
    } catch (const YAML::Exception&) {
      fail(name_ + "." + key, "not a list of numbers");
    }
  }
  [[noreturn]] void fail(const std::string& key, const std::string& why) const {
    throw Error("spec " + path_ + ": " + key + ": " + why);
  }

 private:
  std::string path_, name_;
  YAML::Node node_;
  std::set<std::string> used_;
};

}  // namespace

std::string specPath() { return sourceDir() + "/configs/spec.yaml"; }

Spec readSpec(const std::string& path) {
  if (!std::filesystem::is_regular_file(path)) throw Error("spec " + path + ": no such file");
  YAML::Node root;
  try {
    root = YAML::LoadFile(path);
  } catch (const YAML::Exception& e) {
    throw Error("spec " + path + ": " + e.what());
  }
  if (!root.IsMap()) throw Error("spec " + path + ": not a mapping");
  static const std::set<std::string> top = {"bounds", "independent", "playback", "monte_carlo", "temperatures_c", "run", "sta", "header", "limits", "wires"};
  for (auto it = root.begin(); it != root.end(); ++it)
    if (!top.count(it->first.as<std::string>())) throw Error("spec " + path + ": " + it->first.as<std::string>() + ": unknown key");
  Spec s;
  {
    Section b(path, root, "bounds");
    s.bounds.shippedMedianPlain = b.number("shipped_median_plain");
    s.bounds.shippedMedianExtracted = b.number("shipped_median_extracted");
    s.bounds.heldOutWorst = b.number("heldout_worst");
    s.bounds.pathWorst = b.number("path_worst");
    s.bounds.pocv = b.number("pocv");
    s.bounds.sideInputExcursion = b.number("side_input_excursion");
    s.bounds.stepAccuracy = b.number("step_accuracy");
    s.bounds.lvfNominal = b.number("lvf_nominal");
    s.bounds.problems = b.number("problems");
    s.bounds.netlistWidthDifferenceUm = b.number("netlist_width_difference_um");
    s.bounds.yosysMapCellsMin = b.number("yosys_map_cells_min");
    s.bounds.tableLoadSlack = b.number("table_load_slack");
    s.bounds.faultBand = b.number("fault_band");
    s.bounds.nldmCpuPerPointS = b.number("nldm_cpu_per_point_s");
    b.done();
  }
  {
    Section i(path, root, "independent");
    s.independent.timingRelError = i.number("timing_rel_error");
    s.independent.pinCapRelError = i.number("pin_cap_rel_error");
    s.independent.leakageRelError = i.number("leakage_rel_error");
    s.independent.internalPowerRelError = i.number("internal_power_rel_error");
    s.independent.internalPowerSignFloor = i.number("internal_power_sign_floor");
    s.independent.figureEnergyRelError = i.number("figure_energy_rel_error");
    s.independent.figureDelayRelError = i.number("figure_delay_rel_error");
    s.independent.minEnergyVddDifferenceV = i.number("min_energy_vdd_difference_v");
    s.independent.pathDelayRelError = i.number("path_delay_rel_error");
    s.independent.maxCapacitanceTransitionRelError = i.number("max_capacitance_transition_rel_error");
    i.done();
  }
  {
    Section p(path, root, "playback");
    s.playback.delayFactor = p.number("delay_factor");
    s.playback.currentFactor = p.number("current_factor");
    s.playback.signFloor = p.number("sign_floor");
    p.done();
  }
  {
    Section m(path, root, "monte_carlo");
    double n = m.number("ci_samples", 2);
    if (n != std::floor(n)) m.fail("monte_carlo.ci_samples", "not an integer");
    s.mcCiSamples = static_cast<int>(n);
    auto fixed = m.get("ci_seed_fixed");
    s.mcCiSeedFixed = fixed.IsScalar() && fixed.Scalar() == "true";
    m.done();
  }
  {
    Section t(path, root, "temperatures_c");
    s.tempMinC = t.number("min", -273.15);
    s.tempMaxC = t.number("max", -273.15);
    if (!(s.tempMinC < s.tempMaxC)) t.fail("temperatures_c", "min must lie below max");
    t.done();
  }
  {
    Section r(path, root, "run");
    s.run.maxTablePoints = r.number("max_table_points", 1);
    if (s.run.maxTablePoints != std::floor(s.run.maxTablePoints)) r.fail("run.max_table_points", "not an integer");
    r.done();
  }
  {
    Section a(path, root, "sta");
    s.sta.pathDelay = a.text("path_delay");
    if (s.sta.pathDelay != "max" && s.sta.pathDelay != "min") a.fail("sta.path_delay", "neither max nor min");
    s.sta.pocvMode = a.text("pocv_mode");
    s.sta.pocvCheckedZ = a.number("pocv_checked_quantile_z");
    s.sta.pocvQuantilesZ = a.list<double>("pocv_quantiles_z");
    bool listed = false;
    for (double z : s.sta.pocvQuantilesZ) listed = listed || z == s.sta.pocvCheckedZ;
    if (!listed) a.fail("sta.pocv_checked_quantile_z", "not one of pocv_quantiles_z: the gate would judge a quantile never reported");
    s.sta.betweenIndexPoints = a.list<int>("between_index_points");
    auto& p = s.sta.betweenIndexPoints;
    if (p.size() != 2 || p[0] < 1 || p[1] <= p[0]) a.fail("sta.between_index_points", "needs two increasing 1-based points");
    s.sta.chainOutputLoadPf = a.number("chain_output_load_pf");
    s.sta.clockPeriodFactor = a.number("clock_period_factor");
    s.sta.powerPeriodLargestSlews = a.number("power_period_largest_slews");
    s.sta.activity = a.number("activity");
    s.sta.duty = a.number("duty");
    a.done();
  }
  {
    Section h(path, root, "header");
    s.header.slewDerate = h.number("slew_derate_from_library");
    s.header.timingDerate = h.text("timing_derate");
    s.header.inputThresholdPct = h.number("input_threshold_pct");
    s.header.outputThresholdPct = h.number("output_threshold_pct");
    s.header.slewLowerPct = h.number("slew_lower_threshold_pct");
    s.header.slewUpperPct = h.number("slew_upper_threshold_pct");
    s.header.defaultMaxTransitionShippedNs = h.number("default_max_transition_shipped_ns");
    h.done();
  }
  {
    Section l(path, root, "limits");
    s.limits.defaultMaxTransition = l.text("default_max_transition");
    s.limits.maxTransition = l.text("max_transition");
    s.limits.maxCapacitance = l.text("max_capacitance");
    // The rules the writer and the independent check implement; another name is another rule.
    if (s.limits.defaultMaxTransition != "largest_grid_slew") l.fail("limits.default_max_transition", "not largest_grid_slew");
    if (s.limits.maxTransition != "largest_grid_slew") l.fail("limits.max_transition", "not largest_grid_slew");
    if (s.limits.maxCapacitance != "load_at_max_transition") l.fail("limits.max_capacitance", "not load_at_max_transition");
    s.limits.searchTolerance = l.number("max_capacitance_search_tolerance");
    if (!(s.limits.searchTolerance > 0)) l.fail("limits.max_capacitance_search_tolerance", "not positive");
    double passes = l.number("max_capacitance_search_passes", 1);
    if (passes != std::floor(passes)) l.fail("limits.max_capacitance_search_passes", "not an integer");
    s.limits.searchPasses = static_cast<int>(passes);
    s.limits.buf8OverInv1Min = l.number("max_capacitance_buf_8_over_inv_1_min");
    l.done();
  }
  {
    Section w(path, root, "wires");
    s.rcCorner = w.words("rc_corner");
    s.wires.ladderConvergence = w.number("ladder_convergence");
    s.wires.ladderMaxSegments = static_cast<int>(w.number("ladder_max_segments", 1));
    s.wires.pathLayer = w.text("path_layer");
    s.wires.pathLengthUm = w.number("path_length_um");
    w.done();
  }
  return s;
}

const Spec& spec() {
  static std::once_flag once;
  static Spec s;
  std::call_once(once, [] { s = readSpec(specPath()); });
  return s;
}

double betweenIndexPoints(const std::vector<double>& index) {
  if (index.empty()) throw Error("betweenIndexPoints: empty index");
  size_t a = spec().sta.betweenIndexPoints[0] - 1, b = spec().sta.betweenIndexPoints[1] - 1;
  if (b < index.size()) return std::sqrt(index[a] * index[b]);
  return std::sqrt(index.front() * index.back());
}

}  // namespace wudel
