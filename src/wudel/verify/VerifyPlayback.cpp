// The device laws played back in ngspice against their formulas: errors/playback.csv (wudel
// compare) judged point by point against errors/points.csv (src/wudel/verify/PlaybackGate.h).
#include <cstdio>

#include "wudel/util/Files.h"
#include "wudel/verify/PlaybackGate.h"
#include "wudel/verify/VerifyChecks.h"

namespace wudel {

void verifyPlayback(RunContext& ctx, const std::string& summary) {
  std::vector<PlaybackJudgement> judged;
  std::string why;
  auto rows = playbackGateRows(ctx.outDir + "/errors", judged, why);
  if (!why.empty()) std::fprintf(stderr, "wudel verify: law playback: %s\n", why.c_str());
  writeFileAtomic(ctx.outDir + "/verify/playback.csv", playbackJudgementsCsv(judged));
  upsertSummary(summary, rows);
}

}  // namespace wudel
