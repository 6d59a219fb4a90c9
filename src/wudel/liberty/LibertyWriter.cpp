#include "wudel/liberty/LibertyWriter.h"

#include <algorithm>
#include <filesystem>
#include <map>

#include "wudel/kit/CellLibrary.h"
#include "wudel/liberty/CellFootprint.h"
#include "wudel/liberty/LibertyCellWriter.h"
#include "wudel/liberty/LibertyHeaderWriter.h"
#include "wudel/liberty/LibertyText.h"
#include "wudel/liberty/LoadModelNote.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

std::string writeLibrary(const LibertyHeader& shipped, const Corner& corner, const std::vector<CellData>& cells,
                         const std::string& libraryName) {
  std::vector<std::pair<size_t, size_t>> sizes;
  double maxTransition = 0;
  for (auto& c : cells) {
    if (c.corner.name() != corner.name())
      throw Error("liberty: " + c.cell + " was measured at " + c.corner.name() + ", not " + corner.name());
    for (auto& s : cellTableSizes(c)) sizes.push_back(s);
    for (auto& a : c.arcs)
      for (auto& [name, t] : a.tables)
        if (!t.index1.empty()) maxTransition = std::max(maxTransition, t.index1.back());
  }
  std::string out = "/* Written by WUDEL from its own ngspice runs at " + corner.name() +
                    "; conventions (units, thresholds, derate) from " +
                    libCommentSafe(std::filesystem::path(shipped.sourcePath).filename().string()) + ". */\n";
  // The cells of one corner were measured with the same input edges; one group per name.
  std::vector<DriverWaveformTable> waveforms;
  for (auto& c : cells)
    for (auto& w : c.driverWaveforms) {
      auto same = std::find_if(waveforms.begin(), waveforms.end(), [&](const DriverWaveformTable& x) { return x.name == w.name; });
      if (same == waveforms.end()) waveforms.push_back(w);
      else if (!(*same == w)) throw Error("liberty: two different driver waveforms named " + w.name + " at " + corner.name());
    }
  // The cells of one library were measured into one load model, which the library states.
  std::string model;
  for (auto& c : cells) {
    if (c.loadModel.empty()) continue;
    if (!model.empty() && model != c.loadModel)
      throw Error("liberty: cells measured into load models " + model + " and " + c.loadModel + " at " + corner.name());
    model = c.loadModel;
  }
  if (!model.empty()) out += loadModelComment(model) + pinCapacitanceComment();
  // In-place swapping (match_footprint) may put any cell of a footprint where another stood: cells
  // sharing one must have the same output pins and functions.
  std::map<std::string, const CellData*> byFootprint;
  for (auto& c : cells) {
    auto [it, fresh] = byFootprint.emplace(cellFootprint(c.cell), &c);
    if (fresh) continue;
    auto pinsAndFunctions = [](const CellData& d) {
      std::map<std::string, std::string> m;
      for (auto& f : d.functions) m[f.pin] = f.function;
      return m;
    };
    if (pinsAndFunctions(*it->second) != pinsAndFunctions(c))
      throw Error("liberty: cell_footprint " + it->first + " of " + it->second->cell + " and " + c.cell +
                  ", whose functions differ");
  }
  out += writeLibertyHeader(shipped, corner, libraryName, sizes, maxTransition, waveforms);
  for (auto& c : cells) out += writeLibertyCell(c, nullptr);
  out += "}\n";
  return out;
}

std::string mergedLibraryName(const Corner& corner, const std::string& cellLibrary) {
  return cellLibrary + "__wudel_" + corner.name();
}

std::string headerLibrary(const LibertyHeader& shipped) {
  // The kit names each file's library <cell library>__<corner>.
  const std::string lib = libraryOfCell(shipped.libraryName);
  if (lib.empty()) throw Error("liberty: header of " + shipped.sourcePath + " names library " + shipped.libraryName +
                               ", of no cell library WUDEL knows");
  return lib;
}

std::string cellLibraryName(const std::string& cell, const Corner& corner) {
  return cell + "__wudel_" + corner.name();
}

void writeCornerLibraries(const std::string& outDir, const LibertyHeader& shipped, const Corner& corner,
                          const std::vector<CellData>& cells, std::vector<std::string>* leftOut) {
  std::string cornerDir = outDir + "/lib/" + corner.name();
  makeDirs(cornerDir);
  std::vector<CellData> merged;
  for (auto& c : cells) {
    if (!c.withheld.empty()) {
      // A model its check found wrong ships in no library, per-cell or merged.
      std::error_code ec;
      std::filesystem::remove(cornerDir + "/" + c.cell + ".lib", ec);
      if (leftOut) leftOut->push_back(c.cell + " " + corner.name() + ": " + c.withheld);
      continue;
    }
    std::vector<std::string> omissions;
    writeLibertyCell(c, &omissions);  // collects what the cell group would leave out
    std::string path = cornerDir + "/" + c.cell + ".lib";
    if (c.belowFloor.empty()) {
      writeFileAtomic(path, writeLibrary(shipped, corner, {c}, cellLibraryName(c.cell, corner)));
    } else {
      // A stale file from an earlier run must not pass for this run's result.
      std::error_code ec;
      std::filesystem::remove(path, ec);
    }
    if (omissions.empty()) {
      merged.push_back(c);
    } else if (leftOut) {
      std::string why;
      for (auto& o : omissions) why += (why.empty() ? "" : "; ") + o;
      leftOut->push_back(c.cell + " " + corner.name() + ": " + why);
    }
  }
  writeFileAtomic(outDir + "/lib/" + corner.name() + ".lib",
                  writeLibrary(shipped, corner, merged, mergedLibraryName(corner, headerLibrary(shipped))));
}

}  // namespace wudel
