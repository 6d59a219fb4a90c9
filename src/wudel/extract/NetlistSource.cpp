#include "wudel/extract/NetlistSource.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>

#include "wudel/compare/CompareRun.h"
#include "wudel/extract/MagicExtraction.h"
#include "wudel/extract/PortOrder.h"
#include "wudel/kit/CdlToSpice.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/util/Csv.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/Text.h"
#include "wudel/verify/GateRows.h"

namespace wudel {

std::vector<std::string> simulatedCells(const Config& cfg) {
  std::vector<std::string> out = cfg.cells;
  for (auto& c : inverterChainCells())
    if (std::find(out.begin(), out.end(), c) == out.end()) out.push_back(c);
  return out;
}

std::vector<SummaryRow> signOffRows(const std::vector<CellSignOff>& cells) {
  std::vector<SummaryRow> rows;
  for (auto& c : cells) {
    const std::string base = "lvs_" + shortCellName(c.cell);
    rows.push_back(countRow(base + "_port_order_differences", static_cast<double>(c.portDifferences.size())));
    rows.push_back(countRow(base + "_netgen_mismatch", c.lvs.ran && c.lvs.match ? 0 : 1));
  }
  return rows;
}

std::string signOffCsv(const std::vector<CellSignOff>& cells) {
  std::string s = "cell,extraction_key,port_order_differences,netgen_ran,netgen_match,layout_devices,schematic_devices,detail\n";
  for (auto& c : cells) {
    std::string ports;
    for (auto& d : c.portDifferences) ports += (ports.empty() ? "" : "; ") + d;
    s += shortCellName(c.cell) + "," + c.extractionKey.substr(0, 16) + "," + std::to_string(c.portDifferences.size()) + "," +
         (c.lvs.ran ? "true" : "false") + "," + (c.lvs.match ? "true" : "false") + "," + std::to_string(c.lvs.layoutDevices) +
         "," + std::to_string(c.lvs.schematicDevices) + "," + csvField(ports.empty() ? c.lvs.detail : ports + "; " + c.lvs.detail) +
         "\n";
  }
  return s;
}

std::vector<CellSignOff> signOff(const Kit& kit, const std::vector<std::string>& cells,
                                 const std::vector<std::string>& netlists, const std::string& workDir) {
  if (cells.size() != netlists.size()) throw Error("sign-off: " + std::to_string(cells.size()) + " cells, " +
                                                   std::to_string(netlists.size()) + " netlists");
  const CellNetlist schematic = CellNetlist::readFile(kit.schematicCellNetlist());
  std::vector<CellSignOff> out;
  for (size_t i = 0; i < cells.size(); ++i) {
    CellSignOff s;
    s.cell = cells[i];
    const CellNetlist extracted = CellNetlist::readFile(netlists[i]);
    if (!extracted.has(cells[i])) s.portDifferences.push_back("no subckt " + cells[i] + " in " + netlists[i]);
    else if (!schematic.has(cells[i])) s.portDifferences.push_back("no subckt " + cells[i] + " in the kit's schematic netlist");
    else s.portDifferences = portOrderDifferences(extracted.cell(cells[i]), schematic.cell(cells[i]));
    s.lvs = runLvs(kit, cells[i], netlists[i], workDir + "/" + shortCellName(cells[i]));
    out.push_back(std::move(s));
  }
  return out;
}

namespace {

// Extracts `cells` from their layout and signs each off against the kit's schematic: verdicts in
// OUT/extract/lvs.csv and rows of OUT/verify/summary.csv; throws naming every cell that fails.
// Returns the extracted subckts, one after another, with their extraction keys.
std::string extractAndSignOff(const Kit& kit, const std::vector<std::string>& cells, const std::string& outDir,
                              const std::string& cacheDir, size_t& cached) {
  std::vector<std::string> netlists, keys;
  std::string combined;
  for (auto& cell : cells) {
    ExtractedCell e = extractCell(kit, cell, outDir + "/work/extract/" + shortCellName(cell) + "/magic", cacheDir + "/extract");
    cached += e.fromCache ? 1 : 0;
    netlists.push_back(e.netlist);
    keys.push_back(e.key);
    combined += "\n* " + cell + ": extraction key " + e.key + "\n" + CellNetlist::readFile(e.netlist).cell(cell).text;
  }
  std::vector<CellSignOff> verdicts = signOff(kit, cells, netlists, outDir + "/work/extract/lvs");
  for (size_t i = 0; i < verdicts.size(); ++i) verdicts[i].extractionKey = keys[i];
  makeDirs(outDir + "/extract");
  writeFileAtomic(outDir + "/extract/lvs.csv", signOffCsv(verdicts));
  makeDirs(outDir + "/verify");
  upsertSummary(outDir + "/verify/summary.csv", signOffRows(verdicts));
  std::string failed;
  for (auto& v : verdicts) {
    std::string why;
    for (auto& d : v.portDifferences) why += (why.empty() ? "" : "; ") + d;
    if (!(v.lvs.ran && v.lvs.match)) why += (why.empty() ? "" : "; ") + std::string("LVS: ") + v.lvs.detail;
    if (!why.empty()) failed += (failed.empty() ? "" : " | ") + shortCellName(v.cell) + ": " + why;
  }
  if (!failed.empty()) throw Error("extracted netlists fail their sign-off (extract/lvs.csv): " + failed);
  return combined;
}

}  // namespace

Kit convertedSchematic(const Kit& kit, const std::vector<std::string>& cells, const std::string& outDir) {
  const CellLibrary hd = cellLibrary(kit.pdkRoot(), "sky130_fd_sc_hd");
  std::string text = "* The run's schematic netlist: " + hd.spice + " as shipped, then the cells of " + kit.library().name +
                     "\n* converted from " + kit.library().cdl + " (src/wudel/kit/CdlToSpice.h).\n" + readFile(hd.spice) +
                     "\n* " + kit.library().name + ", from its CDL\n" +
                     cdlCellsAsSpice(readFile(kit.library().cdl), cells, kit.library().cdl);
  makeDirs(outDir + "/netlist");
  const std::string path = std::filesystem::absolute(outDir + "/netlist/schematic.spice").string();
  writeFileAtomic(path, text);
  return kit.withSchematicNetlist(path);
}

Kit netlistSource(const Kit& shippedKit, const Config& cfg, const std::string& outDir, const std::string& cacheDir) {
  if (cfg.netlist != "plain" && cfg.netlist != "extracted") throw Error("netlist: unknown source '" + cfg.netlist + "'");
  Kit kit = shippedKit;
  size_t cached = 0;
  if (kit.library().spice.empty()) {
    // A library that ships its schematic only as CDL: the configured cells converted, and each
    // signed off (port order, Netgen LVS) against the extraction of the library's layout before a
    // deck includes it, whichever netlist the decks then get.
    kit = convertedSchematic(kit, cfg.cells, outDir);
    if (cfg.netlist == "plain") {
      extractAndSignOff(kit, cfg.cells, outDir, cacheDir, cached);
      std::fprintf(stderr, "netlist: plain, %zu cells of %s from its CDL, port order and Netgen LVS against its layout clean: %s\n",
                   cfg.cells.size(), kit.library().name.c_str(), kit.schematicCellNetlist().c_str());
      return kit;
    }
  }
  if (cfg.netlist == "plain") return kit;
  const std::vector<std::string> cells = simulatedCells(cfg);
  std::string combined = "* The run's cell netlists, extracted by Magic from the kit's layout (templates/extract/magic_extract.tcl),\n"
                         "* each port order checked and LVS'd by Netgen against the kit's schematic (extract/lvs.csv).\n" +
                         extractAndSignOff(kit, cells, outDir, cacheDir, cached);
  const std::string path = outDir + "/extract/cells.spice";
  writeFileAtomic(path, combined);
  std::fprintf(stderr, "netlist: extracted, %zu cells (%zu from the cache), port order and Netgen LVS clean: %s\n",
               cells.size(), cached, path.c_str());
  return kit.withCellNetlist(std::filesystem::absolute(path).string());
}

}  // namespace wudel
