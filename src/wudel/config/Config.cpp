#include "wudel/config/Config.h"

#include <yaml-cpp/yaml.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>

#include "wudel/kit/CdlNetlist.h"
#include "wudel/kit/CellLibrary.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/ShippedCells.h"
#include "wudel/logic/CellSupport.h"
#include "wudel/logic/SwitchLevel.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/config/Spec.h"

namespace wudel {

std::vector<Corner> Config::corners() const {
  std::vector<Corner> out;
  for (auto& p : processes)
    for (double t : temperatures)
      for (double v : vdd) out.push_back(Corner{p, t, v});
  out.insert(out.end(), namedCorners.begin(), namedCorners.end());
  return out;
}

std::vector<double> Config::compareTemps() const {
  return compareTemperatures.empty() ? temperatures : compareTemperatures;
}

std::vector<double> Config::deviceTemps() const {
  std::vector<double> out = temperatures;
  for (double t : compareTemperatures)
    if (std::none_of(out.begin(), out.end(), [&](double x) { return std::fabs(x - t) < 1e-9; })) out.push_back(t);
  return out;
}

namespace {

const char* kCellPrefix = "sky130_fd_sc_hd__";

std::string tempRange() {
  std::ostringstream s;
  s << spec().tempMinC << ".." << spec().tempMaxC << " C";
  return s.str();
}

[[noreturn]] void reject(const std::string& src, const std::string& key, const std::string& value,
                         const std::string& why) {
  throw Error("config " + src + ": " + key + ": " + value + ": " + why);
}

std::string show(const YAML::Node& n) {
  YAML::Emitter e;
  e.SetMapFormat(YAML::Flow);
  e.SetSeqFormat(YAML::Flow);
  e << n;
  return e.c_str();
}

double number(const std::string& src, const std::string& key, const YAML::Node& n) {
  if (!n.IsScalar()) reject(src, key, show(n), "not a number");
  double v = 0;
  try {
    v = n.as<double>();
  } catch (const YAML::Exception&) {
    reject(src, key, n.Scalar(), "not a number");
  }
  // YAML reads .nan and .inf as numbers; no bound below can judge them.
  if (!std::isfinite(v)) reject(src, key, n.Scalar(), "not a finite number");
  return v;
}

// A list that names one value twice would run (and report) it twice.
void rejectRepeats(const std::string& src, const std::string& key, const std::vector<double>& v) {
  for (size_t i = 0; i < v.size(); ++i)
    for (size_t j = 0; j < i; ++j)
      if (std::fabs(v[i] - v[j]) < 1e-9) {
        std::ostringstream s;
        s << v[i];
        reject(src, key, s.str(), "listed twice");
      }
}

// yaml-cpp keeps the first of two equal keys without a word; a user who wrote the second meant it.
void rejectDuplicateKeys(const std::string& src, const YAML::Node& n, const std::string& path) {
  if (n.IsMap()) {
    std::set<std::string> seen;
    for (auto&& kv : n) {
      std::string k = kv.first.IsScalar() ? kv.first.Scalar() : show(kv.first);
      std::string full = path.empty() ? k : path + "." + k;
      if (!seen.insert(k).second) reject(src, full, show(kv.second), "key given twice (the file would silently keep one)");
      rejectDuplicateKeys(src, kv.second, full);
    }
  } else if (n.IsSequence()) {
    for (auto&& e : n) rejectDuplicateKeys(src, e, path);
  }
}

std::vector<double> numberList(const std::string& src, const std::string& key, const YAML::Node& n) {
  if (!n || !n.IsSequence() || n.size() == 0) reject(src, key, n ? show(n) : "(missing)", "needs a non-empty list");
  std::vector<double> out;
  for (auto&& e : n) out.push_back(number(src, key, e));
  return out;
}

std::string fmt(double v) {
  std::ostringstream s;
  s << v;
  return s.str();
}

// Index grids: positive and strictly increasing, as Liberty's index_1/index_2 must be.
void checkIndexGrid(const std::string& src, const std::string& key, const std::vector<double>& g) {
  for (size_t i = 0; i < g.size(); ++i) {
    if (!(g[i] > 0)) reject(src, key, fmt(g[i]), "must be positive");
    if (i && !(g[i] > g[i - 1])) reject(src, key, fmt(g[i]), "grid must be strictly increasing");
  }
}

// `cells: all_combinational`: the kit's shipped typical library names the cells it times without
// state (ShippedCells.h); the netlist says which of them the characteriser takes (CellSupport.h).
// The others are kept with their reason in Config::leftOut, so that one cell the project cannot
// take yet never stops the run for the rest and none is dropped without its name.
void resolveAllCombinational(const std::string& src, const Kit& kit, const CellNetlist& netlist, Config& c) {
  const std::string reference = "tt_025C_1v80";
  if (!kit.hasShippedLiberty(reference))
    reject(src, "cells", kAllCombinational, "the kit ships no " + kit.shippedLiberty(reference) + " to name the cells");
  auto library = parseLibertyFile(kit.shippedLiberty(reference));
  for (auto& full : shippedCombinationalCells(*library)) {
    if (!netlist.has(full)) {
      c.leftOut.push_back({full, "not in the kit's netlist"});
      continue;
    }
    CellSupport support = combinationalSupport(netlist.cell(full));
    if (support.supported) c.cells.push_back(full);
    else c.leftOut.push_back({full, support.reason});
  }
  if (c.cells.empty()) reject(src, "cells", kAllCombinational, "the kit's library names no cell the characteriser takes");
}

}  // namespace

Config parseConfig(const std::string& text, const std::string& src) {
  YAML::Node root;
  try {
    root = YAML::Load(text);
  } catch (const YAML::Exception& e) {
    throw Error("config " + src + ": malformed YAML at line " + std::to_string(e.mark.line + 1) + ": " + e.msg);
  }
  if (!root.IsMap()) throw Error("config " + src + ": malformed YAML: top level must be a mapping");
  rejectDuplicateKeys(src, root, "");

  static const std::set<std::string> known = {"cells", "processes", "vdd", "temperatures", "slews", "loads",
                                              "index_scaling", "monte_carlo", "compare_vdd", "compare_temperatures", "jobs", "pdk_root", "cache_dir", "input_waveform", "declared_edge",
                                              "netlist", "corners", "shipped_corners", "load_model"};
  for (auto&& kv : root) {
    auto k = kv.first.as<std::string>();
    if (!known.count(k)) reject(src, k, show(kv.second), "unknown key");
  }

  Config c;
  c.sourcePath = src;

  c.pdkRoot = root["pdk_root"] ? root["pdk_root"].as<std::string>() : defaultPdkRoot();
  // The library first: the kit's files to check and the shipped corners depend on it.
  if (auto cells = root["cells"]; cells && cells.IsSequence()) {
    std::string firstCell;
    for (auto&& n : cells) {
      if (!n.IsScalar()) continue;
      const std::string name = n.Scalar();
      std::string lib = libraryOfCell(name);
      if (lib.empty()) lib = "sky130_fd_sc_hd";  // a short name is an hd cell's
      if (firstCell.empty()) {
        firstCell = name;
        c.library = lib;
      } else if (lib != c.library) {
        reject(src, "cells", name, "of " + lib + " beside " + firstCell + " of " + c.library +
                                       " (one configuration characterises one library)");
      }
    }
  }
  Kit kit = Kit(c.pdkRoot).withLibrary(c.library);
  try {
    kit.check();
  } catch (const Error& e) {
    reject(src, "pdk_root", c.pdkRoot, e.what());
  }

  // Processes: sections of the combined model library.
  auto sections = kit.processSections();
  if (!root["processes"] || !root["processes"].IsSequence() || root["processes"].size() == 0)
    reject(src, "processes", root["processes"] ? show(root["processes"]) : "(missing)", "needs a non-empty list");
  for (auto&& p : root["processes"]) {
    auto s = p.as<std::string>();
    if (std::find(sections.begin(), sections.end(), s) == sections.end())
      reject(src, "processes", s, "unknown corner (combined/sky130.lib.spice has no such section)");
    if (std::find(c.processes.begin(), c.processes.end(), s) != c.processes.end()) reject(src, "processes", s, "listed twice");
    c.processes.push_back(s);
  }

  c.vdd = numberList(src, "vdd", root["vdd"]);
  for (size_t i = 0; i < c.vdd.size(); ++i) {
    double v = c.vdd[i];
    if (!(v > 0)) reject(src, "vdd", fmt(v), "must be above 0 V");
    if (v > 1.95) reject(src, "vdd", fmt(v), "above 1.95 V, the highest supply the kit characterises");
  }
  if (c.vdd.size() > 1) {
    bool dec = c.vdd[1] < c.vdd[0];
    for (size_t i = 1; i < c.vdd.size(); ++i)
      if (dec ? !(c.vdd[i] < c.vdd[i - 1]) : !(c.vdd[i] > c.vdd[i - 1]))
        reject(src, "vdd", fmt(c.vdd[i]), "grid must be strictly decreasing or strictly increasing");
  }

  if (root["compare_vdd"]) {
    c.compareVdd = numberList(src, "compare_vdd", root["compare_vdd"]);
    for (size_t i = 0; i < c.compareVdd.size(); ++i) {
      double v = c.compareVdd[i];
      if (!(v > 0) || v > 1.95) reject(src, "compare_vdd", fmt(v), "must be in (0, 1.95] V");
      if (i && !(v < c.compareVdd[i - 1])) reject(src, "compare_vdd", fmt(v), "grid must be strictly decreasing");
    }
  }

  c.temperatures = numberList(src, "temperatures", root["temperatures"]);
  for (double t : c.temperatures)
    if (t < spec().tempMinC || t > spec().tempMaxC) reject(src, "temperatures", fmt(t), "outside the spec's " + tempRange());
  rejectRepeats(src, "temperatures", c.temperatures);
  if (root["compare_temperatures"]) {
    c.compareTemperatures = numberList(src, "compare_temperatures", root["compare_temperatures"]);
    for (size_t i = 0; i < c.compareTemperatures.size(); ++i) {
      double t = c.compareTemperatures[i];
      if (t < spec().tempMinC || t > spec().tempMaxC)
        reject(src, "compare_temperatures", fmt(t), "outside the spec's " + tempRange());
      for (size_t j = 0; j < i; ++j)
        if (std::fabs(c.compareTemperatures[j] - t) < 1e-9) reject(src, "compare_temperatures", fmt(t), "listed twice");
    }
  }

  // Named corners: each one a section of the model library, in the spec's temperatures and the kit's
  // supply range, and none twice (in either list, or as a point of the product).
  auto addNamed = [&](const std::string& key, const std::string& name) {
    Corner k;
    try {
      k = parseCornerName(name);
    } catch (const Error&) {
      reject(src, key, name, "not a corner name (process_temperature_vdd, as tt_025C_1v80 or ss_n40C_1v28)");
    }
    if (std::find(sections.begin(), sections.end(), k.process) == sections.end())
      reject(src, key, name, "unknown process " + k.process + " (combined/sky130.lib.spice has no such section)");
    if (k.tempC < spec().tempMinC || k.tempC > spec().tempMaxC) reject(src, key, name, "temperature outside the spec's " + tempRange());
    if (!(k.vdd > 0) || k.vdd > 1.95) reject(src, key, name, "VDD outside (0, 1.95] V");
    for (auto& o : c.corners())
      if (o.name() == k.name()) reject(src, key, name, "listed twice (as a named corner or a point of processes x temperatures x vdd)");
    c.namedCorners.push_back(k);
  };
  if (auto n = root["corners"]) {
    if (!n.IsSequence() || n.size() == 0) reject(src, "corners", show(n), "needs a non-empty list of corner names");
    for (auto&& e : n) {
      if (!e.IsScalar()) reject(src, "corners", show(e), "a corner is a name");
      addNamed("corners", e.Scalar());
    }
  }
  if (auto n = root["shipped_corners"]) {
    if (!n.IsScalar() || n.Scalar() != "all") reject(src, "shipped_corners", show(n), "must be all (every corner the kit ships a Liberty file for)");
    auto shipped = kit.shippedCorners();
    if (shipped.empty()) reject(src, "shipped_corners", "all", "the kit ships no " + c.library + " Liberty file in " + kit.libertyDir());
    for (auto& name : shipped) {
      bool have = false;
      for (auto& o : c.corners()) have |= o.name() == name;
      if (!have) addNamed("shipped_corners", name);  // the product may hold some of them already
    }
  }

  c.slews = numberList(src, "slews", root["slews"]);
  checkIndexGrid(src, "slews", c.slews);
  c.loads = numberList(src, "loads", root["loads"]);
  checkIndexGrid(src, "loads", c.loads);

  if (auto iw = root["input_waveform"]) {
    if (!iw.IsScalar()) reject(src, "input_waveform", show(iw), "must be driver or ramp");
    c.inputWaveform = iw.as<std::string>();
    if (c.inputWaveform != "driver" && c.inputWaveform != "ramp")
      reject(src, "input_waveform", c.inputWaveform, "must be driver or ramp");
  }
  if (auto de = root["declared_edge"]) {
    if (!de.IsScalar()) reject(src, "declared_edge", show(de), "must be chain or rule");
    c.declaredEdge = de.as<std::string>();
    if (c.declaredEdge != "chain" && c.declaredEdge != "rule") reject(src, "declared_edge", c.declaredEdge, "must be chain or rule");
  }
  if (auto nl = root["netlist"]) {
    if (!nl.IsScalar()) reject(src, "netlist", show(nl), "must be plain or extracted");
    c.netlist = nl.as<std::string>();
    if (c.netlist != "plain" && c.netlist != "extracted") reject(src, "netlist", c.netlist, "must be plain or extracted");
  }
  if (auto lm = root["load_model"]) {
    if (!lm.IsScalar()) reject(src, "load_model", show(lm), "must be gates or capacitor");
    c.loadModel = lm.as<std::string>();
    if (c.loadModel != "gates" && c.loadModel != "capacitor")
      reject(src, "load_model", c.loadModel, "must be gates or capacitor");
  }
  if (auto is = root["index_scaling"]) {
    if (!is.IsMap()) reject(src, "index_scaling", show(is), "needs mode and reference_vdd");
    if (is["mode"]) c.indexScaling.mode = is["mode"].as<std::string>();
    if (c.indexScaling.mode != "fixed" && c.indexScaling.mode != "delay")
      reject(src, "index_scaling.mode", c.indexScaling.mode, "must be fixed or delay");
    if (is["reference_vdd"]) c.indexScaling.referenceVdd = number(src, "index_scaling.reference_vdd", is["reference_vdd"]);
    if (!(c.indexScaling.referenceVdd > 0) || c.indexScaling.referenceVdd > 1.95)
      reject(src, "index_scaling.reference_vdd", fmt(c.indexScaling.referenceVdd), "must be in (0, 1.95] V");
  }

  YAML::Node mcNode = root["monte_carlo"];
  if (auto mc = mcNode) {
    if (!mc.IsMap()) reject(src, "monte_carlo", show(mc), "needs a mapping (samples, seed, cells, vdd)");
    static const std::set<std::string> mcKnown = {"samples", "seed", "cells", "vdd"};
    for (auto&& kv : mc) {
      auto k = kv.first.as<std::string>();
      if (!mcKnown.count(k)) reject(src, "monte_carlo." + k, show(kv.second), "unknown key");
    }
    if (mc["vdd"]) {
      c.mc.vdd = numberList(src, "monte_carlo.vdd", mc["vdd"]);
      for (double v : c.mc.vdd) {
        bool found = false;
        for (double g : c.vdd) found |= std::fabs(g - v) < 1e-9;
        if (!found) reject(src, "monte_carlo.vdd", fmt(v), "not one of the configured vdd");
      }
      rejectRepeats(src, "monte_carlo.vdd", c.mc.vdd);
    }
    if (mc["samples"]) {
      double s = number(src, "monte_carlo.samples", mc["samples"]);
      if (s < 2 || s != std::floor(s)) reject(src, "monte_carlo.samples", fmt(s), "must be an integer >= 2");
      c.mc.samples = static_cast<int>(s);
    }
    if (mc["seed"]) {
      double s = number(src, "monte_carlo.seed", mc["seed"]);
      if (s < 1 || s != std::floor(s)) reject(src, "monte_carlo.seed", fmt(s), "must be a positive integer");
      c.mc.seed = static_cast<long>(s);
    }
  }

  if (root["jobs"]) {
    double j = number(src, "jobs", root["jobs"]);
    if (j < 1 || j != std::floor(j)) reject(src, "jobs", fmt(j), "must be a positive integer");
    c.jobs = static_cast<int>(j);
  }
  if (root["cache_dir"]) c.cacheDir = root["cache_dir"].as<std::string>();

  // Cells last: reading the netlist costs a few hundred ms, and the cheaper checks come first.
  // A library without a SPICE netlist is judged from its CDL (CdlNetlist.h), as the decks will get it.
  const bool fromCdl = kit.library().spice.empty();
  auto netlist = fromCdl ? CellNetlist::fromCells(readCdlFile(kit.cellCdl())) : CellNetlist::readFile(kit.cellNetlist());
  if (root["cells"] && root["cells"].IsScalar()) {
    if (root["cells"].Scalar() != kAllCombinational)
      reject(src, "cells", show(root["cells"]), std::string("a list of cell names, or ") + kAllCombinational);
    resolveAllCombinational(src, kit, netlist, c);
  } else if (!root["cells"] || !root["cells"].IsSequence() || root["cells"].size() == 0) {
    reject(src, "cells", root["cells"] ? show(root["cells"]) : "(missing)", "needs a non-empty list");
  }
  std::map<std::string, std::string> spelled;  // full name -> as the file wrote it
  for (auto&& n : root["cells"]) {
    if (!root["cells"].IsSequence()) break;  // all_combinational, resolved above
    if (!n.IsScalar()) reject(src, "cells", show(n), "a cell is a name");
    auto name = n.as<std::string>();
    std::string full = !libraryOfCell(name).empty() ? name : kCellPrefix + name;
    if (!netlist.has(full))
      reject(src, "cells", name, "unknown cell (not in the kit's " + c.library + (fromCdl ? " CDL)" : " netlist)"));
    auto [it, fresh] = spelled.emplace(full, name);
    if (!fresh) reject(src, "cells", name, "listed twice (also as " + it->second + ")");
    CellSupport support = combinationalSupport(netlist.cell(full));
    if (!support.supported) reject(src, "cells", name, "not a cell the characteriser takes yet: " + support.reason);
    c.cells.push_back(full);
  }
  // The run's size by count: every arc (input x output) on the grid at every corner.
  double points = 0;
  for (auto& cell : c.cells) {
    CellPins pins = cellPins(netlist.cell(cell));
    points += double(pins.inputs.size() * pins.outputs.size()) * c.slews.size() * c.loads.size() * c.corners().size();
  }
  if (points > spec().run.maxTablePoints)
    reject(src, "slews x loads", fmt(c.slews.size()) + " x " + fmt(c.loads.size()),
           "the run would measure " + std::to_string((long long)points) + " table points, above the spec's " + std::to_string((long long)spec().run.maxTablePoints));
  if (mcNode && mcNode["cells"]) {
    auto mcCells = mcNode["cells"];
    if (!mcCells.IsSequence() || mcCells.size() == 0) reject(src, "monte_carlo.cells", show(mcCells), "needs a non-empty list");
    for (auto&& n : mcCells) {
      auto name = n.as<std::string>();
      std::string full = !libraryOfCell(name).empty() ? name : kCellPrefix + name;
      if (std::find(c.cells.begin(), c.cells.end(), full) == c.cells.end())
        reject(src, "monte_carlo.cells", name, "not one of the configured cells");
      if (std::find(c.mc.cells.begin(), c.mc.cells.end(), full) != c.mc.cells.end())
        reject(src, "monte_carlo.cells", name, "listed twice");
      c.mc.cells.push_back(full);
    }
  }
  return c;
}

void requireForStep(const Config& c, const std::string& step) {
  const std::string& src = c.sourcePath;
  const bool all = step == "all" || step == "check";
  if (all || step == "char") {
    // A table of one point per axis has nothing to interpolate between.
    if (c.slews.size() < 2) reject(src, "slews", fmt(c.slews.at(0)), "a table index needs two points at least");
    if (c.loads.size() < 2) reject(src, "loads", fmt(c.loads.at(0)), "a table index needs two points at least");
  }
  if (all || step == "compare") {
    // The chain study calibrates each law at one VDD and judges it at the others.
    const std::vector<double>& study = c.compareVdd.empty() ? c.vdd : c.compareVdd;
    if (study.size() < 2)
      reject(src, c.compareVdd.empty() ? "vdd" : "compare_vdd", fmt(study.at(0)),
             "the chain study needs two VDDs at least (compare_vdd, else vdd)");
  }
}

Config loadConfig(const std::string& path) {
  std::string text;
  // A folder reads as empty on some systems: say what it is rather than "top level must be a mapping".
  if (std::filesystem::is_directory(path)) throw Error("config " + path + ": is a folder, not a file");
  try {
    text = readFile(path);
  } catch (const Error&) {
    throw Error("config " + path + ": cannot read the file");
  }
  return parseConfig(text, path);
}

}  // namespace wudel
