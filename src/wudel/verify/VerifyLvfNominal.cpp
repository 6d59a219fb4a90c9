// The Monte Carlo's nominal sample against the written NLDM tables (LvfNominal.h).
#include <cstdio>
#include <filesystem>

#include "wudel/mc/McPlan.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"
#include "wudel/util/Text.h"
#include "wudel/verify/GateRows.h"
#include "wudel/verify/LvfNominal.h"
#include "wudel/verify/VerifyChecks.h"

namespace wudel {

void verifyLvfNominal(RunContext& ctx, const std::string& summary) {
  McPlan plan = mcPlan(ctx.config);
  if (plan.cells.empty() || plan.corners.empty()) return;
  std::vector<SummaryRow> rows;
  std::string detail = lvfNominalCsvHeader();
  const std::string csvPath = ctx.outDir + "/mc/nominal.csv";
  std::vector<LvfNominalPoint> points;
  std::string why;
  try {
    if (!std::filesystem::exists(csvPath)) throw Error("no " + csvPath + ": run wudel mc first");
    points = parseLvfNominal(readFile(csvPath), csvPath);
  } catch (const Error& e) {
    why = e.what();
  }
  for (auto& c : plan.corners)
    for (auto& cell : plan.cells) {
      const std::string name = shortCellName(cell);
      try {
        if (!why.empty()) throw Error(why);
        auto lib = independent::readLibraryCell(ctx.outDir + "/lib/" + c.name() + "/" + cell + ".lib", cell);
        auto r = judgeLvfNominal(points, lib, c.name(), name, &detail);
        for (auto& row : r)
          std::printf("lvf nominal %s %s: %s %.4g\n", c.name().c_str(), name.c_str(), row.name.c_str(), row.figure);
        rows.insert(rows.end(), r.begin(), r.end());
      } catch (const std::exception& e) {
        std::fprintf(stderr, "verify: lvf nominal %s %s: %s\n", c.name().c_str(), name.c_str(), e.what());
        rows.push_back(countRow("lvf_nominal_" + c.name() + "_" + name + "_not_judged", 1));
      }
    }
  writeFileAtomic(ctx.outDir + "/verify/lvf_nominal.csv", detail);
  upsertSummary(summary, rows);
}

}  // namespace wudel
