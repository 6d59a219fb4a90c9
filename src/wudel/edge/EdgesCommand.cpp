// wudel edges: the family of real drivers and the shapes of their edges at equal 20-80 % slew
// (EdgeFamily.h), beside the edge each written library declares. A study run by hand
// (bench/edge_shapes.sh), not part of `wudel all`.
#include <cstdio>
#include <filesystem>

#include "wudel/cli/Command.h"
#include "wudel/edge/EdgeFamily.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/Kit.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/verify/VerifyChecks.h"

namespace fs = std::filesystem;

namespace wudel {

namespace {

int runEdges(RunContext& ctx) {
  auto cells = CellNetlist::readFile(ctx.kit->cellNetlist());
  auto header = readLibertyHeader(ctx.kit->shippedLiberty("tt_025C_1v80"));
  std::vector<EdgeFamilyResult> rows;
  int corners = 0;
  for (auto& c : ctx.config.corners()) {
    std::string lib = ctx.outDir + "/lib/" + c.name() + ".lib";
    if (!fs::exists(lib)) continue;
    ++corners;
    // Every fourth point of the library's own inv_1 slew index, the first and the last among them
    // (1, 5, 9, 13 of 13): the range its tables and its declared edge cover, at a cost a study can
    // take (20 members, each edge a search of up to 16 transients).
    std::vector<double> s1, s2, slews;
    libraryIndex(lib, "sky130_fd_sc_hd__inv_1", s1, s2);
    for (size_t i = 0; i < s1.size(); i += 4) slews.push_back(s1[i]);
    if ((s1.size() - 1) % 4 != 0) slews.push_back(s1.back());
    auto declared = declaredEdgeShapes(lib, header, c, slews);
    rows.insert(rows.end(), declared.begin(), declared.end());
    auto family = measureEdgeFamily(*ctx.engine, *ctx.kit, cells, header, c, edgeFamily(), slews);
    rows.insert(rows.end(), family.begin(), family.end());
    // Written after every corner: a study stopped early keeps the corners it finished.
    makeDirs(ctx.outDir + "/edges");
    writeFileAtomic(ctx.outDir + "/edges/shapes.csv", edgeFamilyCsv(rows));
  }
  if (corners == 0) throw Error("no merged library under " + ctx.outDir + "/lib: run wudel char first");
  int flagged = 0;
  for (auto& r : rows) flagged += r.flag.empty() ? 0 : 1;
  std::printf("edges: %zu edges at %d corners, %d flagged: %s/edges/shapes.csv\n", rows.size(), corners, flagged,
              ctx.outDir.c_str());
  return flagged ? 1 : 0;
}

const CommandRegistrar reg({"edges",
                            "study: real drivers' edge shapes at equal slew beside the declared edge (not in all)",
                            "Writes DIR/edges/shapes.csv: per corner, member (cell_foF or declared), edge and slew, the\n"
                            "times 1->20 %, 80->99 % and 99->99.9 % of the swing over the 20-80 % slew. Needs DIR/lib.",
                            runEdges, 62, false});

}  // namespace

}  // namespace wudel
