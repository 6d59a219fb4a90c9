#include "wudel/extract/MagicExtraction.h"

#include <unistd.h>

#include <filesystem>
#include <map>
#include <mutex>
#include <vector>

#include "wudel/kit/CellLibrary.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/spice/DeckTemplate.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/Hash.h"
#include "wudel/verify/ToolProcess.h"

namespace fs = std::filesystem;

namespace wudel {

MagicInputs magicInputs(const Kit& kit, const std::string& cell) {
  const std::string a = kit.pdkRoot() + "/sky130A";
  const std::string name = libraryOfCell(cell);
  const CellLibrary lib = cellLibrary(kit.pdkRoot(), name.empty() ? "sky130_fd_sc_hd" : name);
  MagicInputs in;
  in.tech = a + "/libs.tech/magic/sky130A.tech";
  in.magicrc = a + "/libs.tech/magic/sky130A.magicrc";
  if (lib.magDir.empty()) {
    in.gds = lib.gds;
    in.cdl = lib.cdl;
  } else {
    in.mag = lib.magDir + "/" + cell + ".mag";
  }
  return in;
}

const std::string& magicVersion() {
  static std::string version;
  static std::mutex m;
  std::lock_guard<std::mutex> lock(m);
  if (!version.empty()) return version;
  // A folder of this process's own: runs that ask at once must not share the tool's log file.
  const std::string dir = fs::temp_directory_path().string() + "/wudel-magic-version-" + std::to_string(::getpid());
  ToolRun r = runTool({"magic", "--version"}, dir, {});
  std::string first = r.output.substr(0, r.output.find('\n'));
  if (r.exitCode != 0 || first.empty()) throw Error("magic --version failed (exit " + std::to_string(r.exitCode) + ")");
  version = first;
  return version;
}

std::string extractionKey(const MagicInputs& in, const std::string& scriptText, const std::string& version) {
  const std::string layout = in.gds.empty() ? "mag " + sha256File(in.mag)
                                             : "gds " + sha256File(in.gds) + "\ncdl " + sha256File(in.cdl);
  return sha256Hex(layout + "\ntech " + sha256File(in.tech) + "\nmagicrc " + sha256File(in.magicrc) +
                   "\nscript " + sha256Hex(scriptText) + "\nmagic " + version);
}

ExtractedCell extractCell(const Kit& kit, const std::string& cell, const std::string& runDir, const std::string& cacheDir) {
  const MagicInputs in = magicInputs(kit, cell);
  const std::vector<std::string> inputs =
      in.gds.empty() ? std::vector<std::string>{in.mag, in.tech, in.magicrc} : std::vector<std::string>{in.gds, in.cdl, in.tech, in.magicrc};
  for (auto& f : inputs)
    if (!fs::is_regular_file(f)) throw Error("extract " + cell + ": missing file " + f);
  const DeckTemplate script = DeckTemplate::load(in.script());
  ExtractedCell out;
  out.cell = cell;
  out.key = extractionKey(in, script.text(), magicVersion());
  out.netlist = cacheDir + "/" + out.key.substr(0, 32) + "/" + cell + ".spice";
  if (fs::is_regular_file(out.netlist)) {
    out.fromCache = true;
    return out;
  }
  // One cell per run folder: Magic writes its .ext files into the folder it runs in.
  fs::remove_all(runDir);
  makeDirs(runDir);
  const std::string spice = cell + ".spice";
  std::map<std::string, std::string> fill = {{"CELL", cell}, {"OUTPUT", spice}};
  if (!in.gds.empty()) fill.insert({{"GDS", in.gds}, {"CDL", in.cdl}});
  writeFileAtomic(runDir + "/magic_extract.tcl", script.render(fill));
  ToolRun r = runTool({"magic", "-dnull", "-noconsole", "-rcfile", in.magicrc, "magic_extract.tcl"}, runDir,
                      {{"PDK_ROOT", kit.pdkRoot()}});
  std::string text;
  if (fs::is_regular_file(runDir + "/" + spice)) text = readFile(runDir + "/" + spice);
  CellNetlist parsed = CellNetlist::parse(text, runDir + "/" + spice);
  if (r.exitCode != 0 || !parsed.has(cell) || parsed.cell(cell).transistors.empty())
    throw Error("extract " + cell + ": magic (exit " + std::to_string(r.exitCode) + ") wrote no subckt with devices; see " +
                runDir + "/magic.log");
  makeDirs(fs::path(out.netlist).parent_path().string());
  writeFileAtomic(out.netlist, text);
  return out;
}

}  // namespace wudel
