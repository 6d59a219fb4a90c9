#!/usr/bin/env bash
# The family of real drivers and the shapes of their edges at equal 20-80 % slew: `wudel edges` on
# an output folder that holds merged libraries (by default the one bench/predriver_study.sh
# characterised: bench/predriver_study.yaml, 1.80 ... 0.45 V), then the spread per VDD as markdown.
# Usage: bash bench/edge_shapes.sh  (WUDEL=..., BENCH_OUT=..., CONFIG=..., JOBS=2)
set -euo pipefail
cd "$(dirname "$0")/.."
wudel=${WUDEL:-./build/wudel}
out=${BENCH_OUT:-out/predriver-study}
config=${CONFIG:-bench/predriver_study.yaml}
jobs=${JOBS:-2}
[ -x "$wudel" ] || { echo "edge shapes: $wudel not built (bash scripts/setup.sh)" >&2; exit 1; }
[ -d "$out/lib" ] || { echo "edge shapes: no $out/lib (run bench/predriver_study.sh or wudel char first)" >&2; exit 1; }
export WUDEL_PROGRESS=0
"$wudel" edges --config "$config" --out "$out" --jobs "$jobs" > "$out/edges.log" 2>&1 ||
  { echo "edge shapes: wudel edges failed or flagged edges, see $out/edges.log" >&2; exit 1; }
/usr/bin/python3 bench/edge_shapes_table.py "$out/edges/shapes.csv"
