#include <algorithm>
#include <cmath>
#include <regex>
#include <sstream>
#include <cstdio>
#include <filesystem>

#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyAst.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/PathCheck.h"
#include "wudel/verify/ToolProcess.h"
#include "wudel/verify/Summary.h"
#include "wudel/verify/ToolChecks.h"
#include "wudel/verify/VerifyChecks.h"
#include "wudel/verify/GateRows.h"
#include "wudel/config/Spec.h"

namespace fs = std::filesystem;

namespace wudel {

void libraryIndex(const std::string& libPath, const std::string& cell, std::vector<double>& i1,
                  std::vector<double>& i2) {
  auto lib = parseLibertyFile(libPath);
  auto* c = lib->child("cell", cell);
  if (!c) throw Error(libPath + " has no cell " + cell);
  for (auto* pin : c->children("pin"))
    for (auto* t : pin->children("timing"))
      if (auto* rise = t->child("cell_rise")) {
        auto* a = rise->find("index_1");
        auto* b = rise->find("index_2");
        if (!a || !b || a->values.empty() || b->values.empty()) continue;
        i1 = parseLibertyList(a->values[0]);
        i2 = parseLibertyList(b->values[0]);
        return;
      }
  throw Error(libPath + ": cell " + cell + " has no cell_rise table");
}

std::vector<std::string> staPocvModeProblems(const std::string& lib, double slewNs, double loadPf, const std::string& workDir) {
  std::vector<std::string> problems;
  if (!fs::exists(lib)) return {"no " + lib};
  char zs[64];
  std::snprintf(zs, sizeof zs, "%.17g", spec().sta.pocvCheckedZ);
  for (const char* mode : {"scalar", "normal", "skew_normal"})
    for (const char* pathDelay : {"max", "min"}) {
      auto r = runTool({"sta", "-no_init", "-no_splash", "-exit", toolScriptPath("sta/pocv_path.tcl")}, workDir,
                       {{"WUDEL_LIB", fs::absolute(lib).string()}, {"WUDEL_SLEW", std::to_string(slewNs)},
                        {"WUDEL_LOAD", std::to_string(loadPf)}, {"WUDEL_QUANTILES", zs},
                        {"WUDEL_PATH_DELAY", pathDelay}, {"WUDEL_POCV_MODE", mode}, {"TMPDIR", "/tmp"}});
      const std::string where = std::string(mode) + " " + pathDelay + ": ";
      if (r.exitCode != 0) problems.push_back(where + "exit status " + std::to_string(r.exitCode));
      std::istringstream in(r.output);
      for (std::string line; std::getline(in, line);)
        if (std::regex_search(line, std::regex("^(Warning|Error)"))) problems.push_back(where + line);
      if (r.output.find("@@ path_type rise " + std::string(pathDelay)) == std::string::npos)
        problems.push_back(where + "no path timed");
    }
  return problems;
}

void verifyToolChecks(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary) {
  std::string work = ctx.outDir + "/work/tools";
  std::vector<SummaryRow> rows;
  for (auto& c : corners) {
    std::vector<std::string> libs = {ctx.outDir + "/lib/" + c.name() + ".lib"};
    std::string dir = ctx.outDir + "/lib/" + c.name();
    if (fs::is_directory(dir))
      for (auto& e : fs::directory_iterator(dir))
        if (e.path().extension() == ".lib") libs.push_back(e.path().string());
    size_t problems = 0;
    for (auto& l : libs) {
      auto r = staReadLiberty(l, work);
      if (!r.clean()) {
        problems += r.problems.empty() ? 1 : r.problems.size();
        for (auto& p : r.problems) std::fprintf(stderr, "verify: sta on %s: %s\n", l.c_str(), p.c_str());
        if (!r.ran) std::fprintf(stderr, "verify: sta did not finish on %s\n", l.c_str());
      }
    }
    rows.push_back(countRow("sta_reads_" + c.name() + "_" + std::to_string(libs.size()) + "_libs_problems", static_cast<double>(problems)));
    auto y = yosysMapAdder(libs[0], work);
    if (!y.mapped)
      for (auto& p : y.problems) std::fprintf(stderr, "verify: yosys on %s: %s\n", libs[0].c_str(), p.c_str());
    // Two rows: the cells mapped (at least one) and every problem of the map (none), each judged alone.
    rows.push_back(yosysCellsRow(c.name(), y.cellCount));
    rows.push_back(countRow("yosys_maps_adder4_" + c.name() + "_problems", static_cast<double>(y.problems.size())));
    // The merged library with its LVF timed in each of OpenSTA's modes (five inv_1, late and early):
    // no warning, no error, no failed run.
    if (std::find(ctx.config.cells.begin(), ctx.config.cells.end(), "sky130_fd_sc_hd__inv_1") != ctx.config.cells.end()) {
      std::vector<std::string> problems;
      std::vector<double> s, l;
      try {
        libraryIndex(libs[0], "sky130_fd_sc_hd__inv_1", s, l);
        const size_t need = spec().sta.betweenIndexPoints[1];
        if (s.size() < need || l.size() < need) throw Error("inv_1's index has too few points");
        problems = staPocvModeProblems(libs[0], betweenIndexPoints(s), betweenIndexPoints(l), work);
      } catch (const Error& e) {
        problems.push_back(e.what());
      }
      for (auto& p : problems) std::fprintf(stderr, "verify: sta POCV modes on %s: %s\n", libs[0].c_str(), p.c_str());
      rows.push_back(countRow("sta_pocv_modes_" + c.name() + "_problems", static_cast<double>(problems.size())));
    }
  }
  upsertSummary(summary, rows);
}

void verifyPath(RunContext& ctx, const std::vector<Corner>& corners, const std::string& summary) {
  auto nl = CellNetlist::readFile(ctx.kit->cellNetlist());
  auto header = readLibertyHeader(ctx.kit->shippedLiberty("tt_025C_1v80"));
  std::vector<SummaryRow> rows;
  // What the report's path4 rows are made of, for the figures' own deck (src/wudel/verify/figures/).
  std::string csv = "corner,edge,slew_ns,load_pf,sta_ns,spice_ns,flag\n";
  for (auto& c : corners) {
    std::string lib = ctx.outDir + "/lib/" + c.name() + ".lib";
    // An input slew and an output load between the grid points of this corner's own tables.
    std::vector<double> s1, s2, l1, l2;
    try {
      libraryIndex(lib, "sky130_fd_sc_hd__nand3_2", s1, s2);
      libraryIndex(lib, "sky130_fd_sc_hd__buf_8", l1, l2);
    } catch (const Error& e) {
      std::fprintf(stderr, "verify: path4 at %s not checked: %s\n", c.name().c_str(), e.what());
      rows.push_back(countRow("path4_" + c.name() + "_missing_cells", 1));
      continue;
    }
    double slew = betweenIndexPoints(s1);
    double load = betweenIndexPoints(l2);
    std::vector<PathResult> res;
    try {
      res = checkPath(*ctx.engine, *ctx.kit, nl, header, {c}, [&](const Corner&) { return lib; }, slew, load);
    } catch (const Error& e) {
      // OpenSTA timed no arrival (a cell of sta/path4.v missing): a failing row, and verify goes on.
      std::fprintf(stderr, "verify: path4 at %s not timed: %s\n", c.name().c_str(), e.what());
      rows.push_back(countRow("path4_" + c.name() + "_sta_failed", 1));
      continue;
    }
    for (auto& r : res) {
      csv += c.name() + "," + r.edge + "," + csvNumber(slew) + "," + csvNumber(load) + "," + (r.measured ? csvNumber(r.staNs) : "") +
             "," + (r.measured ? csvNumber(r.spiceNs) : "") + "," + csvField(r.flag) + "\n";
      if (!r.measured) {
        std::fprintf(stderr, "verify: path4 %s %s flagged: %s\n", c.name().c_str(), r.edge.c_str(), r.flag.c_str());
        rows.push_back(countRow("path4_" + c.name() + "_" + r.edge + "_flagged", 1));
        continue;
      }
      std::printf("path4 %s %s: slew %.4g ns load %.4g pF: sta %.5g ns, spice %.5g ns (%+.2f %%)\n", c.name().c_str(),
                  r.edge.c_str(), slew, load, r.staNs, r.spiceNs, 100 * r.relError());
      rows.push_back(path4Row(c.name(), r.edge, r.relError()));
    }
  }
  makeDirs(ctx.outDir + "/verify");
  writeFileAtomic(ctx.outDir + "/verify/path4.csv", csv);
  upsertSummary(summary, rows);
}

}  // namespace wudel
